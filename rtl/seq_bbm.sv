// Break-before-make T/R sequencer: wake with boost, then the TX or RX arm with a dead time between them.
module seq_bbm #(
  parameter int WAKE_CLOCKS = 256,  // 8 us at 32 MHz
  parameter int DEAD_CLOCKS = 4,
  parameter int BOOST_CLOCKS = 128  // 4 us of boost in reset: supply-good's longest hold (3 us) and the synchroniser
) (
  input  logic clk,
  input  logic txen,
  input  logic pd,
  input  logic pgood,    // supply-good: both supplies up and held
  input  logic present,  // supply-good: both supplies where the logic and shifters work (early, no hold)
  output logic tx_on,
  output logic rx_on,
  output logic bias_en,
  output logic boost
);

  localparam int CW = $clog2(WAKE_CLOCKS > DEAD_CLOCKS ? WAKE_CLOCKS : DEAD_CLOCKS);

  // state = {a, w, t, r}: a = awake (WAKE done), w = waking, tx_on = t & ~r,
  // rx_on = r & ~t. Every taken transition (async clear included) flips at most
  // one of t, r, so each arm output is one flop or a decode with one moving
  // input; t = r = 1 is unused and decodes to both arms off.
  // bias_en and boost follow the PD pin and the supplies' presence, not the
  // reset: the divider and its boost leg charge mid through supply-good's hold
  // and the synchroniser, and PD high or a supply's loss turns both off at
  // once. In reset the boost stops after BOOST_CLOCKS; WAKE bounds it after
  // that. The arms still wait for WAKE.
  localparam logic [3:0] PD   = 4'b0000;
  localparam logic [3:0] WAKE = 4'b0100;
  localparam logic [3:0] DEAD = 4'b1000;
  localparam logic [3:0] TX   = 4'b1010;
  localparam logic [3:0] RX   = 4'b1001;

  logic [3:0]    state;
  logic [CW-1:0] cnt;

  // reset synchroniser: async assert, release through two flops
  logic arst_n, rst_q1, rst_n;
  // present falls with pgood (both from supply-good's down signals), which
  // resets the arms as before
  assign arst_n = pgood & ~pd;

  // D = arst_n (1 whenever it matters) spares a tie cell
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) rst_q1 <= 1'b0;
    else         rst_q1 <= arst_n;

  // second stage on the falling edge: rst_n and txen_s move half a cycle away
  // from the gated clock's edge, so the ICG insertion delay cannot race them
  // (no clock tree is built); 15 ns is ample settling for the first stage
  always_ff @(negedge clk or negedge arst_n)
    if (!arst_n) rst_n <= 1'b0;
    else         rst_n <= rst_q1;

  // bias: on from the first clock with PD low and both supplies present, off
  // with PD or a supply's loss at once, whatever supply-good's hold says.
  // present low at power-up is bias_q's power-on clear, so without a clock
  // neither the divider nor the boost leg turns on. present rises well below
  // supply-good's trip, so the boost charges mid while the supplies ramp. A
  // flop rather than a gate: co-simulated, an output that moves in the same
  // step as its input breaks ngspice's step rejection.
  logic bias_q, bias_clr;
  assign bias_clr = pd | ~present;

  // D = ~bias_clr (1 whenever it matters) shares the clear's gate
  always_ff @(posedge clk or posedge bias_clr)
    if (bias_clr) bias_q <= 1'b0;
    else          bias_q <= ~bias_clr;

  // txen synchroniser, same arrangement
  logic txen_q1, txen_s;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) txen_q1 <= 1'b0;
    else         txen_q1 <= txen;

  always_ff @(negedge clk or negedge arst_n)
    if (!arst_n) txen_s <= 1'b0;
    else         txen_s <= txen_q1;

  // clock gate: off in reset and while an arm is on and txen_s agrees with it
  logic idle, cg_en, gclk;
  assign idle  = (state == TX && txen_s) || (state == RX && !txen_s);
  assign cg_en = rst_n & ~idle;

  sky130_fd_sc_hd__dlclkp_1 u_icg (
    .CLK  (clk),
    .GATE (cg_en),
    .GCLK (gclk)
  );

  logic [3:0] arm;
  assign arm = txen_s ? TX : RX;

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      state <= PD;
      cnt   <= '0;
    end else begin
      case (state)
        PD: begin
          state <= WAKE;
          cnt   <= '0;
        end
        WAKE, DEAD: begin
          if (cnt == CW'(state == WAKE ? WAKE_CLOCKS - 1 : DEAD_CLOCKS - 1)) begin
            state <= arm;
            cnt   <= '0;
          end else begin
            cnt <= cnt + 1'b1;
          end
        end
        TX: begin
          if (!txen_s) state <= DEAD;
          cnt <= '0;
        end
        RX: begin
          if (txen_s) state <= DEAD;
          cnt <= '0;
        end
        default: begin
          state <= PD;
          cnt   <= '0;
        end
      endcase
    end

  // boost's time bound in reset (state PD), where no WAKE count runs: boost_end
  // rises BOOST_CLOCKS clocks after the boost came on. Leaving PD for WAKE, or
  // bias going off, clears it, so each WAKE is boosted whole. In a brown-out
  // that holds supply-good's reset with the supplies present, the boost leg
  // stops after 4 us.
  localparam int BW = $clog2(BOOST_CLOCKS);
  logic [BW-1:0] boost_cnt;
  logic          boost_end;

  // present low clears it too, so at power-up it is clear before bias_q can
  // rise (not PD: its clear would race bias_q's)
  always_ff @(posedge clk or negedge present)
    if (!present) begin
      boost_cnt <= '0;
      boost_end <= 1'b0;
    end else if (!bias_q || state != PD) begin
      boost_cnt <= '0;
      boost_end <= 1'b0;
    end else if (boost_cnt == BW'(BOOST_CLOCKS - 1)) begin
      boost_end <= 1'b1;
    end else begin
      boost_cnt <= boost_cnt + 1'b1;
    end

  // boost = bias_q & ~a & ~boost_end, all flops: PD or a supply's loss clears
  // bias_q one flop ahead of a (two, through rst_n); boost_end clears on the
  // clock after it is already off or WAKE has begun (a = 0 there), so one input
  // moves at a time; boost never starts without a clock
  sky130_fd_sc_hd__buf_2   u_bias_buf  (.A(bias_q), .X(bias_en));
  assign boost = bias_q & ~state[3] & ~boost_end;
  assign tx_on   = state[1] & ~state[0];
  assign rx_on   = state[0] & ~state[1];

endmodule
