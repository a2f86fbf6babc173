// Cultrim controller for d_cosim

module cultrim_ctl_cosim (
  input  logic [7:0] inputs,
  output logic [5:0] outputs
);

  // Map the first node of each bridge to the vector's top bit, as d_cosim does
  cultrim_ctl ctl (
    .clk  (inputs[7]),
    .en   (inputs[6]),
    .cmp  (inputs[5]),
    .fast (inputs[4]),
    .code ({inputs[0], inputs[1], inputs[2], inputs[3]}),
    .dcode({outputs[2], outputs[3], outputs[4], outputs[5]}),
    .boost(outputs[1]),
    .ready(outputs[0])
  );

endmodule
