// ============================================================================
// search_cosim.v  d_cosim wrapper of the search logic
// ============================================================================

// vlnggen reorders scalar ports, so the search is reached through one input
// and one output vector. The first node of each d_cosim bracket is bit 12 of
// in_vec or bit 10 of out_vec.
module search_cosim (
  input  wire [12:0] in_vec,
  output wire [10:0] out_vec
);

  search core (
    .clk         (in_vec[12]),
    .resetn      (in_vec[11]),
    .searchstart (in_vec[10]),
    .flag_low    (in_vec[9]),
    .flag_high   (in_vec[8]),
    .fuse        (in_vec[7:4]),
    .fuse_raise  (in_vec[3:0]),
    .select      (out_vec[10]),
    .own         (out_vec[9]),
    .code        (out_vec[8:5]),
    .raise_code  (out_vec[4:1]),
    .done        (out_vec[0])
  );

endmodule
