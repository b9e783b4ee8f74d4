// Encoder and servo controller for d_cosim

// ngspice 45 crashes on a second d_cosim instance in one circuit, so the encoder's own
// wrapper and the controller share this one model. tin[31] is the DAC's edge, tin[30:0]
// are the encoder's inputs, tout[19:4] the input level and tout[3:0] D.
module servo_cosim #(
  parameter int FIRST = 1,
  parameter int LAST  = 15
) (
  input  logic [31:0] tin,
  output logic [19:0] tout
);

  logic [3:0] code;

  encoder_cosim encoder (
    .tin (tin[30:0]),
    .d   (code)
  );

  // Read the registered code at the DAC's edge
  servo_controller #(.FIRST(FIRST), .LAST(LAST)) servo (
    .tin   ({tin[31], code}),
    .level (tout[19:4])
  );

  assign tout[3:0] = code;

endmodule
