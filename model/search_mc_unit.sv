// ============================================================================
// search_mc_unit.sv  one offset draw through the search
// ============================================================================

`timescale 1ns/1ps

// The system bench's sequence: a hop at the fused code, SearchStart at 6.2 us,
// and the level held at 0.9 V until 21 us. The unit prints the code, Done, the
// landing of the verification hop and the undershoot below the level settled
// in the last 200 ns.
module search_mc_unit #(
  parameter int  DRAW          = 0,
  parameter real OFFSET_THR_V  = 0.0,
  parameter real OFFSET_LOW_V  = 0.0,
  parameter real OFFSET_HIGH_V = 0.0
) ();

  localparam real FALL_NS    = 3000.0;
  localparam real START_NS   = 6200.0;
  localparam real END_NS     = 21000.0;
  localparam real SETTLE_NS  = 200.0;
  localparam real LANDING_NS = 20.0;

  real        iload, vddint;
  logic       clk, resetn, selecthigh, searchstart;
  logic [4:0] trim;
  logic [3:0] fuse;
  logic [3:0] dropcode;
  logic       done;

  ducdrop_model #(
    .OFFSET_THR_V (OFFSET_THR_V),
    .OFFSET_LOW_V (OFFSET_LOW_V),
    .OFFSET_HIGH_V(OFFSET_HIGH_V)
  ) dut (
    .iload      (iload),
    .clk        (clk),
    .resetn     (resetn),
    .selecthigh (selecthigh),
    .trim       (trim),
    .searchstart(searchstart),
    .fuse       (fuse),
    .dropcode   (dropcode),
    .done       (done),
    .vddint     (vddint)
  );

  // ==========================================================================
  // Stimulus
  // ==========================================================================

  initial begin
    iload       = 100e-6;
    trim        = 5'b10000;
    fuse        = 4'b1000;
    selecthigh  = 1'b1;
    searchstart = 1'b0;
    clk         = 1'b0;
    resetn      = 1'bx;
    #1 resetn = 1'b0;
    #299 resetn = 1'b1;
  end

  initial begin
    #500;
    forever #500 clk = ~clk;
  end

  initial #(FALL_NS) selecthigh = 1'b0;
  initial #(START_NS) searchstart = 1'b1;

  // ==========================================================================
  // Verification hop
  // ==========================================================================

  real verify_ns, lowest, landing, settled_sum;
  int  settled_count;

  initial begin
    verify_ns     = -1.0;
    lowest        = 10.0;
    landing       = 10.0;
    settled_sum   = 0.0;
    settled_count = 0;
  end

  // the last fall of the level before the end is the verification hop
  always @(negedge dut.level)
    if ($realtime > START_NS) begin
      verify_ns = $realtime;
      lowest    = vddint;
      landing   = vddint;
    end

  always @(vddint)
    if (verify_ns >= 0.0) begin
      if (vddint < lowest)
        lowest = vddint;
      if ($realtime - verify_ns <= LANDING_NS && vddint < landing)
        landing = vddint;
    end

  initial begin
    #(END_NS - SETTLE_NS);
    repeat (200) begin
      settled_sum   = settled_sum + vddint;
      settled_count = settled_count + 1;
      #(SETTLE_NS / 200.0);
    end
  end

  initial begin
    #(END_NS);
    if (verify_ns < 0.0)
      $display("draw %0d code %b done %b no_hop", DRAW, dropcode, done);
    else
      $display("draw %0d code %b done %b landing_v %.5f undershoot_mv %.3f", DRAW, dropcode, done, landing,
               1e3 * (settled_sum / settled_count - lowest > 0.0 ? settled_sum / settled_count - lowest : 0.0));
  end

endmodule
