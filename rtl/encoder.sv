// Thermometer-to-binary encoder

module encoder (
  input  logic [15:1] t,
  input  logic [15:1] tb,
  output logic [3:0]  d
);

  // While a comparator decides, its SR latch holds T and TB both high, and a
  // slow one can leave both low. The bits that change at an even threshold
  // must all see the same value of an undecided slice, so every even
  // threshold 2i is read from TB alone. below[i] is maj(TB) around slice 2i,
  // set when the code is below 2i. Its complement, the code reaching 2i, is
  // the AND of the three pair NANDs, which the window NAND4 takes directly so
  // that no inverter is needed.
  logic [7:1][2:0] below_pair_n;
  logic [7:1]      below;
  (* keep *) logic [3:0] window_n;

  // Read the even thresholds through TB
  for (genvar i = 1; i <= 7; i++) begin : thresholds
    encoder_threshold threshold (.tb(tb[2*i+1 : 2*i-1]), .pair_n(below_pair_n[i]), .below(below[i]));
  end

  // Windows of D1 (codes 2-3, 6-7, 10-11) and D2 (codes 4-7)
  assign window_n[0] = ~&{below[2], below_pair_n[1]};
  assign window_n[1] = ~&{below[4], below_pair_n[3]};
  assign window_n[2] = ~&{below[6], below_pair_n[5]};
  assign window_n[3] = ~&{below[4], below_pair_n[2]};

  // The top windows (codes 14-15 of D1, 12-15 of D2) have no end, so their
  // complements are below[7] and below[6]
  assign d[1] = ~&{window_n[2:0], below[7]};
  assign d[2] = ~(window_n[3] & below[6]);
  assign d[3] = ~below[4];

  encoder_lsb lsb (.t(t), .tb(tb), .d(d[0]));

endmodule


// D0 as a NAND-NAND-NOR-NAND tree of edge products

module encoder_lsb (
  input  logic [15:1] t,
  input  logic [15:1] tb,
  output logic        d
);

  logic [16:0] hi;
  logic [17:0] lo;

  // The level nets are kept so that synthesis can map one level at a time
  (* keep *) logic [15:0] term_n;
  (* keep *) logic [3:0]  group;
  (* keep *) logic [1:0]  half_n;

  // Extend the rails with the fixed ends (T0 = 1, T16 = 0)
  assign hi = {1'b0, t, 1'b1};
  assign lo = {2'b11, tb, 1'b0};

  // Two products for each odd edge K, maj(T) at K and maj(TB) at K + 1.
  // Expanded with TB = ~T, only the two products that hold no rail together
  // with its complement remain. The even threshold K + 1 is seen through TB,
  // as in the upper bits.
  for (genvar i = 0; i < 8; i++) begin : edge_terms
    localparam int K = 2 * i + 1;
    assign term_n[2*i]     = ~(hi[K-1] & hi[K] & lo[K+1] & lo[K+2]);
    assign term_n[2*i + 1] = ~(hi[K-1] & lo[K] & hi[K+1] & lo[K+2]);
  end

  // OR the products in three more levels
  for (genvar g = 0; g < 4; g++) begin : groups
    assign group[g] = ~&term_n[4*g +: 4];
  end
  assign half_n[0] = ~(group[0] | group[1]);
  assign half_n[1] = ~(group[2] | group[3]);
  assign d = ~&half_n;

endmodule


// One even threshold, maj of three TB rails, with its pair NANDs.
// It is a module of its own so that synthesis cannot fold D3's inverter into
// the NAND3 that the windows read.

module encoder_threshold (
  input  logic [2:0] tb,
  output logic [2:0] pair_n,
  output logic       below
);

  assign pair_n = {~(tb[0] & tb[2]), ~(tb[1] & tb[2]), ~(tb[0] & tb[1])};
  assign below = ~&pair_n;

endmodule
