`timescale 1ns / 1ps
// Self-checking bench for seq_bbm, RTL or gate level (same ports, default parameters).
module tb_seq_bbm;

  localparam int      WAKE_CLOCKS = 256;
  localparam int      DEAD_CLOCKS = 4;
  localparam int      SYNC_CLOCKS = 2;      // release through the synchroniser and PD
  localparam int      BOOST_CLOCKS = 128;   // the boost's time bound in reset
  localparam realtime TCLK        = 31.25;  // 32 MHz
  localparam realtime T_CLEAR     = 5.0;    // async clear budget, well inside a clock
  localparam int      NPHASE      = 16;     // phase sweep steps per clock
  localparam int      SEED        = 1729;

`ifdef GATE
  localparam string MODE = "gate";
`else
  localparam string MODE = "rtl";
`endif

  // power-up: supply-good unknown until it is powered, then reporting both
  // supplies absent (present and pgood low); PD low, clock stopped
  logic clk = 1'b0, clk_run = 1'b0;
  logic txen = 1'b0, pd = 1'b0, pgood = 1'bx, present = 1'bx;
  wire  tx_on, rx_on, bias_en, boost;

  seq_bbm dut (
    .clk     (clk),
    .txen    (txen),
    .pd      (pd),
    .pgood   (pgood),
    .present (present),
    .tx_on   (tx_on),
    .rx_on   (rx_on),
    .bias_en (bias_en),
    .boost   (boost)
  );

  always begin
    #(TCLK / 2);
    if (clk_run) clk = ~clk;
  end

  int failures = 0;
  logic [3:0] codes_used[5] = '{4'b0000, 4'b0100, 4'b1000, 4'b1010, 4'b1001};  // PD WAKE DEAD TX RX
  int seed     = SEED;

  task automatic fail(input string msg);
    failures++;
    $display("FAIL %s t=%0.3f ns: %s", MODE, $realtime, msg);
  endtask

  // ---- monitors ----

  // Icarus 13 gets $isunknown of a concatenation wrong; a reduction is safe
  function automatic logic unknown(input logic [3:0] v);
    return (^v) === 1'bx;
  endfunction

  wire off   = pd | ~pgood | ~present;
  logic xchk = 1'b0;  // after the first release
  logic mute = 1'b0;  // unused-code injection in progress
  logic pd_settled = 1'b0;

  // in reset both arms are off; bias and boost follow the PD pin and the
  // supplies' presence (on by the first clock after both allow it)
  function automatic logic [3:0] reset_outputs();
    return {2'b00, ~pd & present, ~pd & present};
  endfunction

  always @(posedge off) begin : pd_watch
    #(T_CLEAR);
    if (off) begin
      if ({tx_on, rx_on, bias_en, boost} !== reset_outputs())
        fail($sformatf("not cleared %0.1f ns after pd/~pgood: tx=%b rx=%b bias=%b boost=%b pd=%b",
                       T_CLEAR, tx_on, rx_on, bias_en, boost, pd));
      pd_settled = 1'b1;
    end
  end
  always @(negedge off) pd_settled = 1'b0;

  // PD edges inside a reset held by ~pgood
  always @(pd) begin
    if (!pd) @(posedge clk);
    #(T_CLEAR);
    if (pd_settled && off && {tx_on, rx_on, bias_en, boost} !== reset_outputs())
      fail($sformatf("pd=%b in reset: tx=%b rx=%b bias=%b boost=%b", pd, tx_on, rx_on, bias_en, boost));
  end

  always @(tx_on, rx_on, bias_en, boost) begin
    if (tx_on === 1'b1 && rx_on === 1'b1) fail("tx_on and rx_on both on");
    if (xchk && unknown({tx_on, rx_on, bias_en, boost}))
      fail($sformatf("unknown output tx=%b rx=%b bias=%b boost=%b", tx_on, rx_on, bias_en, boost));
    if (!mute && pd_settled && {tx_on, rx_on, bias_en, boost} !== reset_outputs()) fail("output on in power-down");
  end

  // sampled: boost falls on the same edge that turns an arm on
  always @(posedge clk) begin
    if (xchk && unknown({tx_on, rx_on, bias_en, boost})) fail("unknown output at clock");
    if (!mute && boost === 1'b1 && (tx_on === 1'b1 || rx_on === 1'b1)) fail("boost with an arm on");
  end

  // bias_en stays 1 while PD is low and the supplies are present, through a
  // reset by ~pgood too
  always @(negedge bias_en)
    if (!mute && xchk && !pd && present) fail("bias_en fell with PD low and the supplies present");

  // dead time: clock edges with both arms off, between an arm leaving and an arm arriving
  int   off_clks = 0;
  int   last_dead = -1;
  int   min_dead = 1 << 30;
  int   arm_ons = 0;
  logic armed = 1'b0;
  logic p_tx = 1'b0, p_rx = 1'b0;

  always @(posedge clk)
    if (tx_on !== 1'b1 && rx_on !== 1'b1) off_clks++;

  always @(tx_on, rx_on) begin
    if ((p_tx === 1'b1 && tx_on !== 1'b1) || (p_rx === 1'b1 && rx_on !== 1'b1)) begin
      off_clks = 0;
      armed    = 1'b1;
    end
    if ((p_tx !== 1'b1 && tx_on === 1'b1) || (p_rx !== 1'b1 && rx_on === 1'b1)) begin
      arm_ons++;
      if (armed && !mute) begin
        last_dead = off_clks;
        if (off_clks < min_dead) min_dead = off_clks;
        if (off_clks < DEAD_CLOCKS)
          fail($sformatf("dead time %0d clocks < %0d", off_clks, DEAD_CLOCKS));
      end
      armed = 1'b0;
    end
    p_tx = tx_on;
    p_rx = rx_on;
  end

  // WAKE: boost on by the first clock after the release, then off exactly
  // SYNC_CLOCKS + WAKE_CLOCKS clocks after it, then one arm
  int   boost_clks = 0;
  logic boost_cut  = 1'b0;
  int   wakes      = 0;

  always @(posedge clk)
    if (!off) boost_clks++;

  always @(negedge off) begin
    boost_clks = 0;
    boost_cut  = 1'b0;
    @(posedge clk);
    #(T_CLEAR);
    if (boost !== 1'b1 && !mute && !off) fail("no boost by the first clock after the release");
  end
  always @(posedge boost) begin
    #1;
    if (bias_en !== 1'b1 && !mute) fail("boost without bias_en");
  end
  always @(posedge off) boost_cut = 1'b1;
  always @(negedge boost)
    if (!boost_cut && !mute && xchk) begin
      wakes++;
      if (boost_clks != SYNC_CLOCKS + WAKE_CLOCKS)
        fail($sformatf("boost lasted %0d clocks after the release, expected %0d",
                       boost_clks, SYNC_CLOCKS + WAKE_CLOCKS));
      #(T_CLEAR);
      if ((tx_on ^ rx_on) !== 1'b1 && !off) fail("no single arm after WAKE");
    end

  // ---- helpers ----

  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic expect_arm(input logic want_tx, input string what);
    if (want_tx ? (tx_on !== 1'b1 || rx_on !== 1'b0) : (rx_on !== 1'b1 || tx_on !== 1'b0))
      fail($sformatf("%s: expected %s, tx=%b rx=%b bias=%b boost=%b", what,
                     want_tx ? "TX" : "RX", tx_on, rx_on, bias_en, boost));
    else if (bias_en !== 1'b1 || boost !== 1'b0)
      fail($sformatf("%s: bias=%b boost=%b in %s", what, bias_en, boost, want_tx ? "TX" : "RX"));
  endtask

  // release power-down at a phase, then wake into the arm txen asks for
  task automatic power_up(input realtime phase, input string what);
    int n;
    @(posedge clk);
    #(phase);
    pd      = 1'b0;
    pgood   = 1'b1;
    present = 1'b1;
    xchk    = 1'b1;
    n = 0;
    while (bias_en !== 1'b1 && n < 6) begin
      @(posedge clk);
      n++;
    end
    #(T_CLEAR);
    if (bias_en !== 1'b1 || boost !== 1'b1 || tx_on !== 1'b0 || rx_on !== 1'b0)
      fail($sformatf("%s: no WAKE within 5 clocks of release", what));
    clocks(WAKE_CLOCKS + 2);
    #(T_CLEAR);
    expect_arm(txen, what);
  endtask

  // one TXEN edge at a phase after a clock edge; checks latency and the dead time
  task automatic txen_edge(input logic to_tx, input realtime phase, input string what);
    int n_off, n_on;
    @(posedge clk);
    #(phase);
    txen = to_tx;
    n_off = 0;
    while ((to_tx ? rx_on : tx_on) === 1'b1 && n_off < 8) begin
      @(posedge clk);
      n_off++;
    end
    n_on = 0;
    while ((to_tx ? tx_on : rx_on) !== 1'b1 && n_on < 2 * DEAD_CLOCKS + 8) begin
      @(posedge clk);
      n_on++;
    end
    #(T_CLEAR);
    if (n_off < 1 || n_off > 4) fail($sformatf("%s: arm left %0d clocks after TXEN", what, n_off));
    if (n_on != DEAD_CLOCKS) fail($sformatf("%s: new arm %0d clocks after the old one left", what, n_on));
    if (last_dead != DEAD_CLOCKS)
      fail($sformatf("%s: dead time %0d clocks, expected %0d", what, last_dead, DEAD_CLOCKS));
    expect_arm(to_tx, what);
  endtask

  // async clear at a phase, in whatever state the caller left: src 0 PD,
  // 1 ~pgood (supply-good's hold), 2 a supply lost (present and pgood low)
  task automatic clear_by(input int src);
    case (src)
      0: pd = 1'b1;
      1: pgood = 1'b0;
      default: begin
        present = 1'b0;
        pgood   = 1'b0;
      end
    endcase
  endtask

  task automatic clear_at(input int src, input realtime phase, input string what);
    @(posedge clk);
    #(phase);
    clear_by(src);
    #(T_CLEAR);
    if ({tx_on, rx_on, bias_en, boost} !== reset_outputs())
      fail($sformatf("%s: outputs %b%b%b%b after clear", what, tx_on, rx_on, bias_en, boost));
    clocks(3);
  endtask

`ifdef PROBE
  // nodeset values for the netlister: every flop Q net, steady TX and steady RX
  task automatic snap(input string snap_tag, input int snap_fd);
    @(negedge clk);
    #(TCLK / 4);
`include "probe_flops.vh"
  endtask
`endif

  // ---- tests ----

  initial begin
    string  snapfile;
    int     fd;
    int     k, ph, g, code, ok;
    realtime phase;

    // power-up with CLK held low: the supplies come up with PD low and no
    // clock. Nothing may turn on (the boost leg would draw its current for
    // as long as the clock stays away): no flop has seen a clock, so only the
    // clears can set the outputs.
    txen = 1'b1;
    #(1);
    present = 1'b0;
    pgood   = 1'b0;
    #(100);
    present = 1'b1;
    #(1000);
    pgood = 1'b1;
    for (k = 0; k < 20; k++) begin
      #(100);
      if ({tx_on, rx_on, bias_en, boost} !== 4'b0000)
        fail($sformatf("CLK held low after power-up: tx=%b rx=%b bias=%b boost=%b",
                       tx_on, rx_on, bias_en, boost));
    end
    // the clock arrives: bias and boost by its first edge, WAKE, then TX
    xchk = 1'b1;
    clk_run = 1'b1;
    @(posedge clk);
    #(T_CLEAR);
    if (bias_en !== 1'b1 || boost !== 1'b1 || tx_on !== 1'b0 || rx_on !== 1'b0)
      fail($sformatf("first clock after power-up: tx=%b rx=%b bias=%b boost=%b", tx_on, rx_on, bias_en, boost));
    clocks(SYNC_CLOCKS + WAKE_CLOCKS + 2);
    #(T_CLEAR);
    expect_arm(1'b1, "power-up, clock started late");

    // reset: pd, release at an odd phase, nothing unknown after
    clear_at(0, 0.5 * TCLK, "pd after power-up");
    clocks(5);
    power_up(0.37 * TCLK, "reset release (pd)");

`ifdef PROBE
    if (!$value$plusargs("snap=%s", snapfile)) $fatal(1, "PROBE build needs +snap=FILE");
    fd = $fopen(snapfile, "w");
    if (fd == 0) $fatal(1, "cannot write %s", snapfile);
    clocks(20);
    expect_arm(1'b1, "snapshot TX");
    snap("tx", fd);
    txen_edge(1'b0, 0.5 * TCLK, "to RX for snapshot");
    clocks(20);
    expect_arm(1'b0, "snapshot RX");
    snap("rx", fd);
    $fdisplay(fd, "failures %0d", failures);
    $fclose(fd);
    $display("%s_failures = %0d", MODE, failures);
    $finish;
`endif

    // brown-out above the shifters' working level and below supply-good's
    // trip: pgood low with the supplies present and the clock running. bias
    // stays on; the boost stops BOOST_CLOCKS clocks after it came on, and is
    // back for the whole WAKE after the release. The reset-state monitors,
    // which expect the boost on throughout a reset, are muted meanwhile.
    begin
      int on_clks;
      clear_at(1, 0.3 * TCLK, "pgood low in TX, held");
      mute = 1'b1;
      on_clks = 3;  // clear_at's clocks after the clear, boost on
      while (boost === 1'b1 && on_clks < BOOST_CLOCKS + 10) begin
        @(posedge clk);
        on_clks++;
      end
      #(T_CLEAR);
      if (boost !== 1'b0 || bias_en !== 1'b1)
        fail($sformatf("held brown-out: boost=%b bias=%b after %0d clocks", boost, bias_en, on_clks));
      else if (on_clks < BOOST_CLOCKS - 2 || on_clks > BOOST_CLOCKS + 2)
        fail($sformatf("held brown-out: boost lasted %0d clocks, expected %0d", on_clks, BOOST_CLOCKS));
      clocks(300);
      #(T_CLEAR);
      if (boost !== 1'b0 || bias_en !== 1'b1 || tx_on !== 1'b0 || rx_on !== 1'b0)
        fail($sformatf("held brown-out, 300 clocks on: tx=%b rx=%b bias=%b boost=%b", tx_on, rx_on, bias_en, boost));
      @(posedge clk);
      #(0.23 * TCLK);
      pgood = 1'b1;
      k = 0;
      while (boost !== 1'b1 && k < 6) begin
        @(posedge clk);
        k++;
      end
      #(T_CLEAR);
      if (boost !== 1'b1 || tx_on !== 1'b0 || rx_on !== 1'b0)
        fail($sformatf("release after a held brown-out: no boosted WAKE within 5 clocks (boost=%b)", boost));
      clocks(WAKE_CLOCKS + 2);
      #(T_CLEAR);
      expect_arm(txen, "release after a held brown-out");
      mute = 1'b0;
    end

    // reset through pgood instead of pd
    clear_at(1, 0.61 * TCLK, "pgood low in TX");
    clocks(4);
    power_up(0.11 * TCLK, "reset release (pgood)");

    // TXEN edges at every phase of CLK, both directions
    for (ph = 0; ph < NPHASE; ph++) begin
      phase = TCLK * ph / NPHASE;
      txen_edge(1'b0, phase, $sformatf("TX->RX phase %0d/%0d", ph, NPHASE));
      clocks(3);
      txen_edge(1'b1, phase, $sformatf("RX->TX phase %0d/%0d", ph, NPHASE));
      clocks(3);
    end

    // TXEN glitches shorter than a clock, from TX and from RX, widths and phases swept
    for (g = 0; g < 2; g++) begin
      logic home;
      home = (g == 0);
      if (txen !== home) begin
        txen_edge(home, 0.3 * TCLK, "glitch setup");
        clocks(3);
      end
      for (k = 1; k < 8; k++)
        for (ph = 0; ph < 8; ph++) begin
          int ons0;
          ons0 = arm_ons;
          @(posedge clk);
          #(TCLK * ph / 8);
          txen = ~home;
          #(TCLK * k / 8);
          txen = home;
          clocks(2 * DEAD_CLOCKS + 8);
          #(T_CLEAR);
          expect_arm(home, $sformatf("after glitch %0d/8 clock at phase %0d/8", k, ph));
          // ignored (0), back to the same arm (1), or a clean excursion (2)
          if (arm_ons - ons0 > 2)
            fail($sformatf("glitch %0d/8 at phase %0d/8 gave %0d arm turn-ons", k, ph, arm_ons - ons0));
        end
    end

    // stopped clock: frozen in TX (clock low, then high), TXEN moving, no arm change
    for (g = 0; g < 2; g++) begin
      int ons0;
      if (txen !== 1'b1) begin
        txen_edge(1'b1, 0.2 * TCLK, "stop setup");
        clocks(3);
      end
      if (g == 0) @(negedge clk);
      else        @(posedge clk);
      clk_run = 1'b0;
      ons0 = arm_ons;
      for (k = 0; k < 10; k++) begin
        #(3 * TCLK);
        txen = ~txen;
        #(1);
        expect_arm(1'b1, $sformatf("stopped clock (%s) in TX", g ? "high" : "low"));
      end
      txen = 1'b0;
      #(1000);
      expect_arm(1'b1, "stopped clock in TX, 1 us");
      if (arm_ons != ons0) fail("arm changed with the clock stopped");
      clk_run = 1'b1;
      clocks(3 + DEAD_CLOCKS + 3);
      #(T_CLEAR);
      expect_arm(1'b0, "clock restarted after stop in TX");
      if (last_dead != DEAD_CLOCKS) fail($sformatf("dead %0d after restart", last_dead));
    end

    // stopped clock in the middle of DEAD: both off and frozen, then completes
    @(posedge clk);
    txen = 1'b1;
    while (rx_on === 1'b1) @(posedge clk);
    clocks(2);
    #(1);
    clk_run = 1'b0;
    for (k = 0; k < 10; k++) begin
      #(100);
      if (tx_on !== 1'b0 || rx_on !== 1'b0 || bias_en !== 1'b1)
        fail("stopped clock in DEAD: an arm moved");
    end
    clk_run = 1'b1;
    clocks(DEAD_CLOCKS + 2);
    #(T_CLEAR);
    expect_arm(1'b1, "clock restarted in DEAD");

    // pd, ~pgood and a lost supply at any moment: WAKE, TX, DEAD (both ways),
    // RX, stopped clock; phases swept
    for (g = 0; g < 3; g++)
      for (ph = 0; ph < 8; ph++) begin
        realtime p;
        string   src;
        p   = TCLK * ph / 8 + 0.05;
        src = g == 2 ? "~present" : g ? "~pgood" : "pd";
        // during WAKE
        clear_at(g, p, $sformatf("%s in TX phase %0d/8", src, ph));
        @(posedge clk); pd = 1'b0; pgood = 1'b1; present = 1'b1;
        clocks(3 + (ph * 29) % WAKE_CLOCKS);
        clear_at(g, p, $sformatf("%s in WAKE phase %0d/8", src, ph));
        power_up(p, "wake after clear in WAKE");
        // during DEAD
        @(posedge clk);
        txen = ~txen;
        clocks(2 + ph % 3);  // the clear lands 3..5 clocks after TXEN: in DEAD
        clear_at(g, p, $sformatf("%s in DEAD phase %0d/8", src, ph));
        power_up(p, "wake after clear in DEAD");
        // with the clock stopped (arm on)
        @(negedge clk);
        clk_run = 1'b0;
        #(50);
        clear_by(g);
        #(T_CLEAR);
        if ({tx_on, rx_on, bias_en, boost} !== reset_outputs())
          fail($sformatf("%s with the clock stopped: outputs %b%b%b%b", src, tx_on, rx_on, bias_en, boost));
        #(200);
        clk_run = 1'b1;
        clocks(3);
        power_up(p, "wake after clear with the clock stopped");
      end

    // every code: never both arms on; unused codes go to PD on the next clock, then wake.
    // Forces pass through 0000 so the arms never swap within one time step.
    mute = 1'b1;
    for (code = 0; code < 16; code++) begin
      logic [3:0] saved;
      @(posedge clk);
      #(2);
      saved = dut.state;
      force dut.state = 4'b0000;
      #(0.5);
      force dut.state = code[3:0];
      #(0.5);
      if (tx_on === 1'b1 && rx_on === 1'b1) fail($sformatf("code %b decodes both arms on", code[3:0]));
      ok = 0;
      foreach (codes_used[i]) if (codes_used[i] == code[3:0]) ok = 1;
      if (ok) begin
        force dut.state = 4'b0000;
        #(0.5);
        force dut.state = saved;
        #(0.5);
        release dut.state;
        clocks(2);
        continue;
      end
      @(posedge clk);
      #(2);
      release dut.state;
      #(1);
      k = 0;
      while (dut.state !== 4'b0000 && k < 3) begin
        @(posedge clk);
        #(2);
        k++;
      end
      if (dut.state !== 4'b0000 || {tx_on, rx_on, bias_en, boost} !== 4'b0011)
        fail($sformatf("unused code %b did not go to PD", code[3:0]));
      @(posedge clk);
      #(2);
      if (dut.state !== 4'b0100 || bias_en !== 1'b1 || boost !== 1'b1)
        fail($sformatf("no WAKE after PD from unused code %b", code[3:0]));
      clocks(WAKE_CLOCKS + 2);
      #(2);
      expect_arm(txen, $sformatf("arm after unused code %b", code[3:0]));
    end
    mute = 1'b0;

    // closing sanity: a plain swap each way
    txen_edge(~txen, 0.4 * TCLK, "final swap");
    txen_edge(~txen, 0.4 * TCLK, "final swap back");

    if (wakes < 20) fail($sformatf("only %0d complete WAKE periods seen", wakes));
    $display("%s: %0d wakes, %0d arm turn-ons, least dead time %0d clocks", MODE, wakes, arm_ons, min_dead);
    $display("%s_failures = %0d", MODE, failures);
    $finish;
  end

  // hang guard, by simulated time
  initial begin
    #(20_000_000);
    $display("FAIL %s: bench timed out", MODE);
    $display("%s_failures = %0d", MODE, failures + 1);
    $finish;
  end

endmodule
