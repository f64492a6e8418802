// ============================================================================
// search_cosim.v  d_cosim wrapper of the search logic
// ============================================================================

// vlnggen reorders scalar ports, so the search is reached through one input
// and one output vector. The first node of each d_cosim bracket is bit 8 of
// in_vec or bit 6 of out_vec.
module search_cosim (
  input  wire [8:0] in_vec,
  output wire [6:0] out_vec
);

  search core (
    .clk         (in_vec[8]),
    .resetn      (in_vec[7]),
    .searchstart (in_vec[6]),
    .flag_low    (in_vec[5]),
    .flag_high   (in_vec[4]),
    .fuse        (in_vec[3:0]),
    .select      (out_vec[6]),
    .own         (out_vec[5]),
    .code        (out_vec[4:1]),
    .done        (out_vec[0])
  );

endmodule
