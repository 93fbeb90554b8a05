`timescale 1ns / 1ps
// Gate-level seq_bbm as one d_cosim instance: one input and one output vector.
// d_cosim maps a vector's most significant bit to its first SPICE node, so the
// bit order here is the port order of seq_cosim.spice.
module seq_cosim_wrap (
  input  wire [4:0] inputs,   // {clk, txen, pd, pgood, present}
  output wire [3:0] outputs   // {tx_on, rx_on, bias_en, boost}
);

  // The adc bridges give x between their thresholds. A clock edge through x
  // is a possible edge to the kit's flip-flop primitives, which then load x
  // wherever D differs from Q; so x holds the last level, as a Schmitt input
  // would, and each edge reaches the netlist as one clean step.
  reg [4:0] level = 5'b00000;
  integer   bit_index;

  always @(inputs)
    for (bit_index = 0; bit_index < 5; bit_index = bit_index + 1)
      if (inputs[bit_index] === 1'b0 || inputs[bit_index] === 1'b1)
        level[bit_index] = inputs[bit_index];

  seq_bbm sequencer (
    .clk     (level[4]),
    .txen    (level[3]),
    .pd      (level[2]),
    .pgood   (level[1]),
    .present (level[0]),
    .tx_on   (outputs[3]),
    .rx_on   (outputs[2]),
    .bias_en (outputs[1]),
    .boost   (outputs[0])
  );

endmodule
