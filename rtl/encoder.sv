// Thermometer-to-binary encoder

module encoder (
  input  logic [15:1] t,
  input  logic [15:1] tb,
  output logic [3:0]  d
);

  (* keep *) logic [2:0] pair_n;

  // MSB as the corrected middle comparator
  assign pair_n[0] = ~(t[7] & t[8]);
  assign pair_n[1] = ~(t[8] & t[9]);
  assign pair_n[2] = ~(t[7] & t[9]);
  assign d[3] = ~&pair_n;

  // Lower bits from the top edge of the corrected code
  for (genvar b = 0; b < 3; b++) begin : plane
    encoder_plane #(.BIT(b)) bit_plane (.t(t), .tb(tb), .d(d[b]));
  end

endmodule


// One lower bit as a NAND-NAND-NOR-NAND tree

module encoder_plane #(
  parameter int BIT = 0
) (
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

  // Two products for each edge K that has this bit set.
  // The edge is maj(T) at K and maj(TB) at K + 1. Expanded with TB = ~T,
  // only the two products that hold no rail together with its complement remain.
  for (genvar i = 0; i < 8; i++) begin : edge_terms
    localparam int K = ((i >> BIT) << (BIT + 1)) | (1 << BIT) | (i & ((1 << BIT) - 1));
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
