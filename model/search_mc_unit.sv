// ============================================================================
// search_mc_unit.sv  one offset draw through the search
// ============================================================================

`timescale 1ns/1ps

// The system bench's sequence: a hop at the fused code, SearchStart at 6.2 us,
// and SelectHigh held low until 30 us, so that the search ends with a down-hop
// at the code it found. The unit prints both codes, Done, the landing of that
// last hop, the undershoot below the level settled in the last 200 ns, and
// the peak of the raise verification.
module search_mc_unit #(
  parameter int  DRAW           = 0,
  parameter real OFFSET_THR_V   = 0.0,
  parameter real OFFSET_LOW_V   = 0.0,
  parameter real OFFSET_HIGH_V  = 0.0,
  parameter real OFFSET_OTA_V   = 0.0,
  parameter real OFFSET_RAISE_V = 0.0
) ();

  localparam real FALL_NS    = 3000.0;
  localparam real START_NS   = 6200.0;
  localparam real END_NS     = 30000.0;
  localparam real SETTLE_NS  = 200.0;
  localparam real LANDING_NS = 20.0;

  real        iload, vddint;
  logic       clk, resetn, selecthigh, searchstart, arm;
  logic [4:0] trim;
  logic [3:0] fuse, fuse_raise;
  logic [3:0] dropcode, raisecode;
  logic       done;

  ducdrop_model #(
    .OFFSET_THR_V  (OFFSET_THR_V),
    .OFFSET_LOW_V  (OFFSET_LOW_V),
    .OFFSET_HIGH_V (OFFSET_HIGH_V),
    .OFFSET_OTA_V  (OFFSET_OTA_V),
    .OFFSET_RAISE_V(OFFSET_RAISE_V)
  ) dut (
    .iload      (iload),
    .clk        (clk),
    .resetn     (resetn),
    .selecthigh (selecthigh),
    .arm        (arm),
    .trim       (trim),
    .searchstart(searchstart),
    .fuse       (fuse),
    .fuse_raise (fuse_raise),
    .dropcode   (dropcode),
    .raisecode  (raisecode),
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
    fuse_raise  = 4'b1000;
    arm         = 1'b1;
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
  // Last hop and raise verification
  // ==========================================================================

  real  verify_ns, lowest, landing, settled_sum, peak;
  int   settled_count;
  logic peak_open;

  initial begin
    verify_ns     = -1.0;
    lowest        = 10.0;
    landing       = 10.0;
    settled_sum   = 0.0;
    settled_count = 0;
    peak          = 0.0;
    peak_open     = 1'b0;
  end

  // peak from the level rise of the raise verification until own falls
  always @(posedge dut.level)
    if (dut.core.raising === 1'b1 && dut.core.raise_probe === 4'b0000)
      peak_open = 1'b1;

  always @(negedge dut.own)
    peak_open = 1'b0;

  always @(vddint)
    if (peak_open && vddint > peak)
      peak = vddint;

  // the last fall of the level before the end is the hop at the code found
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
      $display("draw %0d code %b raise %b done %b no_hop", DRAW, dropcode, raisecode, done);
    else if (peak <= 0.0)
      $display("draw %0d code %b raise %b done %b landing_v %.5f undershoot_mv %.3f peak_v none", DRAW, dropcode,
               raisecode, done, landing,
               1e3 * (settled_sum / settled_count - lowest > 0.0 ? settled_sum / settled_count - lowest : 0.0));
    else
      $display("draw %0d code %b raise %b done %b landing_v %.5f undershoot_mv %.3f peak_v %.5f", DRAW, dropcode,
               raisecode, done, landing,
               1e3 * (settled_sum / settled_count - lowest > 0.0 ? settled_sum / settled_count - lowest : 0.0),
               peak);
  end

endmodule
