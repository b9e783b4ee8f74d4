// Encoder wrapper for d_cosim

module encoder_cosim (
  input  logic [30:0] tin,
  output logic [3:0]  d
);

  logic [3:0] code;

  // Keep one vector a direction because vlnggen reorders ports
  encoder core (
    .t  (tin[14:0]),
    .tb (tin[29:15]),
    .d  (code)
  );

  // Register D on the strobe (tin[30]), which the bench raises at the DAC's edge less the
  // encoder's delay at its corner, so D holds the code that the DAC latches at 2.0 ns.
  // Outputs that move only on this edge also avoid a d_cosim fault, which drops an
  // output's change when another output changes later in the same step.
  always_ff @(posedge tin[30]) d <= code;

endmodule
