// Encoder wrapper for d_cosim

module encoder_cosim (
  input  logic [29:0] tin,
  output logic [3:0]  d
);

  // Keep one vector a direction because vlnggen reorders ports
  encoder core (
    .t  (tin[14:0]),
    .tb (tin[29:15]),
    .d  (d)
  );

endmodule
