`timescale 1ns / 1ps
// Two gate-level seq_bbm for two switches in one deck: one d_cosim instance,
// since a second start of Icarus in one ngspice process fails.
module seq_cosim_pair (
  input  wire [9:0] inputs,   // first {clk, txen, pd, pgood, present}, then second
  output wire [7:0] outputs   // first {tx_on, rx_on, bias_en, boost}, then second
);

  seq_cosim_wrap first  (.inputs(inputs[9:5]), .outputs(outputs[7:4]));
  seq_cosim_wrap second (.inputs(inputs[4:0]), .outputs(outputs[3:0]));

endmodule
