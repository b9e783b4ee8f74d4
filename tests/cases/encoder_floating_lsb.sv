// Encoder stand-in with D0 left floating

module encoder (
  input  logic [15:1] t,
  input  logic [15:1] tb,
  output wire  [3:0]  d
);

  assign d[3:1] = 3'($countones(t) >> 1);

endmodule
