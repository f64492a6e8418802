// ============================================================================
// search_tb.sv  self-checking bench of the search around the model
// ============================================================================

`timescale 1ns/1ps

module search_tb;

  `include "code_offsets.svh"

  localparam real CLOCK_NS      = 1000.0;
  localparam int  SEARCH_CLOCKS = 14;
  localparam int  IDLE_CLOCKS   = 6;
  localparam real WATCHDOG_NS   = 200000.0;

  // The cases other than the codes run at the offset that makes 0110 the true
  // code, and take their expected code from that code's reference.
  localparam int  PLAIN_CODE = 6;
  localparam real PLAIN_V    = code_offset(PLAIN_CODE);

  // In the transistor system bench at slow_cold, nominal and one mismatch
  // sample, the flags settled at most 12.6 ns after the search's select fell
  // (strobe 10.5 to 11.2 ns). The late case holds them at their preset for 13 ns.
  localparam real FLAG_LATE_NS = 13.0;

  // low-flag offsets that put the flag far above or below every landing
  localparam real FLAG_ALWAYS_V = 0.15;
  localparam real FLAG_NEVER_V  = -0.15;

  localparam real FLAG_HIGH_V    = 0.915;
  localparam real HIGH_LEVEL_V   = 1.2;
  localparam real HIGH_ERROR     = 0.015;
  localparam real LOW_BAND_MIN_V = 0.885;
  localparam real LOW_BAND_MAX_V = 0.915;

  // ==========================================================================
  // Cases
  // ==========================================================================

  localparam int CODES           = 16;
  localparam int ALL_TRIP        = 16;
  localparam int NONE_TRIP       = 17;
  localparam int STUCK_ABOVE     = 18;
  localparam int STUCK_BELOW     = 19;
  localparam int LATE_FLAGS      = 20;
  localparam int FUSE_CODE       = 21;
  localparam int SELECTHIGH_HIGH = 22;
  localparam int SELECTHIGH_LOW  = 23;
  localparam int START_MID       = 24;
  localparam int START_LAST      = 25;
  localparam int RESET_DURING    = 26;
  localparam int START_HELD      = 27;
  localparam int RESET_VALUES    = 28;
  localparam int CASES           = 29;

  string case_name   [0:CASES-1];
  string case_reason [0:CASES-1];
  logic  case_pass   [0:CASES-1];
  logic  case_judged [0:CASES-1];

  initial begin
    for (int slot = 0; slot < CASES; slot++) begin
      case_judged[slot] = 1'b0;
      if (slot < CODES)
        case_name[slot] = $sformatf("code_%4b", 4'(slot));
    end
    case_name[ALL_TRIP]        = "all_trip";
    case_name[NONE_TRIP]       = "none_trip";
    case_name[STUCK_ABOVE]     = "stuck_above";
    case_name[STUCK_BELOW]     = "stuck_below";
    case_name[LATE_FLAGS]      = "late_flags";
    case_name[FUSE_CODE]       = "fuse_code";
    case_name[SELECTHIGH_HIGH] = "selecthigh_high";
    case_name[SELECTHIGH_LOW]  = "selecthigh_low";
    case_name[START_MID]       = "start_mid_search";
    case_name[START_LAST]      = "start_last_clock";
    case_name[RESET_DURING]    = "reset_during_search";
    case_name[START_HELD]      = "start_held_in_reset";
    case_name[RESET_VALUES]    = "reset_values";
  end

  // Icarus mishandles a conditional operator on strings, hence the if.
  task automatic judge(input int slot, input string problem, input string result);
    case_pass[slot] = problem == "";
    if (problem == "")
      case_reason[slot] = result;
    else
      case_reason[slot] = problem;
    case_judged[slot] = 1'b1;
  endtask

  // ==========================================================================
  // Every true code
  // ==========================================================================

  logic reference_ready [0:CODES-1];

  for (genvar code = 0; code < CODES; code++) begin : code_lane
    search_lane #(.OFFSET_THR_V(code_offset(code))) lane ();

    initial begin : run
      string problem;
      reference_ready[code] = 1'b0;
      lane.start(4'b1000, 1'b1);
      lane.reference();
      reference_ready[code] = 1'b1;
      $display("reference %s at %+.2f mV: %s", case_name[code], 1e3 * code_offset(code), lane.trips());
      lane.search();

      if (lane.true_code() != code)
        problem = $sformatf("not reached at %+.2f mV, where the reference gives true code %4b (%s)",
                            1e3 * code_offset(code), lane.true_code(), lane.trips());
      else
        problem = lane.mismatch(code, 1'b1);
      judge(code, problem, $sformatf("%s, %s (offset %+.2f mV)", lane.outcome(), lane.verify_text(),
                                     1e3 * code_offset(code)));
    end
  end

  // expected end of a search at the plain offset
  logic [3:0] plain_code;
  logic       plain_done;
  logic       plain_ready = 1'b0;

  initial begin
    wait (reference_ready[PLAIN_CODE] === 1'b1);
    plain_code  = code_lane[PLAIN_CODE].lane.true_code();
    plain_done  = !code_lane[PLAIN_CODE].lane.trip_low[plain_code] &&
                  !code_lane[PLAIN_CODE].lane.trip_high[plain_code];
    plain_ready = 1'b1;
  end

  // ==========================================================================
  // Every trial tripping, none tripping
  // ==========================================================================

  search_lane #(.OFFSET_THR_V(PLAIN_V), .OFFSET_LOW_V(FLAG_ALWAYS_V)) all_trip ();
  search_lane #(.OFFSET_THR_V(PLAIN_V), .OFFSET_LOW_V(FLAG_NEVER_V))  none_trip ();

  initial begin : all_trip_case
    string problem;
    all_trip.start(4'b1000, 1'b1);
    all_trip.search();
    problem = all_trip.mismatch(4'b1111, 1'b0);
    if (all_trip.trials_low() != 4)
      problem = $sformatf("%0d of 4 trials tripped flag_low", all_trip.trials_low());
    judge(ALL_TRIP, problem, {"4 of 4 trials tripped, ", all_trip.outcome(), ", select given back"});
  end

  initial begin : none_trip_case
    string problem;
    logic  want_done;
    none_trip.start(4'b1000, 1'b1);
    none_trip.search();

    // flag_low is out of reach, so only an overshoot can hold Done low
    want_done = none_trip.verify_landed() && none_trip.verify_v() <= FLAG_HIGH_V;
    problem   = none_trip.mismatch(4'b0000, want_done);
    if (none_trip.trials_low() != 0)
      problem = $sformatf("%0d of 4 trials tripped flag_low", none_trip.trials_low());
    judge(NONE_TRIP, problem, {"no trial tripped, ", none_trip.outcome(), ", ", none_trip.verify_text()});
  end

  // ==========================================================================
  // Threshold comparator stuck
  // ==========================================================================

  search_lane #(.OFFSET_THR_V(PLAIN_V)) stuck_above ();
  search_lane #(.OFFSET_THR_V(PLAIN_V)) stuck_below ();

  initial begin : stuck_above_case
    string problem;
    stuck_above.start(4'b1000, 1'b1);
    force stuck_above.dut.above = 1'b1;
    stuck_above.search();
    stuck_above.clocks(IDLE_CLOCKS);
    problem = "";
    if (!stuck_above.ended || stuck_above.end_clocks > SEARCH_CLOCKS)
      problem = stuck_above.outcome();
    else if (stuck_above.verify_in_band())
      problem = {"the dropper still landed in the band, ", stuck_above.verify_text()};
    else if (stuck_above.found_done !== 1'b0)
      problem = {"Done high where the ", stuck_above.verify_text()};
    else if (!stuck_above.released || stuck_above.dut.own !== 1'b0)
      problem = "select not given back to SelectHigh";
    release stuck_above.dut.above;
    judge(STUCK_ABOVE, problem, {stuck_above.outcome(), ", ", stuck_above.verify_text()});
  end

  initial begin : stuck_below_case
    string problem;
    stuck_below.start(4'b1000, 1'b1);
    force stuck_below.dut.above = 1'b0;
    stuck_below.search();
    stuck_below.clocks(IDLE_CLOCKS);
    problem = "";
    if (!stuck_below.ended || stuck_below.end_clocks > SEARCH_CLOCKS)
      problem = stuck_below.outcome();
    else if (stuck_below.verify_in_band())
      problem = {"the dropper still landed in the band, ", stuck_below.verify_text()};
    else if (stuck_below.found_done !== 1'b0)
      problem = {"Done high where the ", stuck_below.verify_text()};
    else if (!stuck_below.released || stuck_below.dut.own !== 1'b0)
      problem = "select not given back to SelectHigh";
    release stuck_below.dut.above;
    judge(STUCK_BELOW, problem, {stuck_below.outcome(), ", ", stuck_below.verify_text()});
  end

  // ==========================================================================
  // Flags as late as the transistors give them
  // ==========================================================================

  search_lane #(.OFFSET_THR_V(PLAIN_V), .FLAG_LATE_NS(FLAG_LATE_NS)) late ();

  initial begin : late_case
    string problem;
    late.start(4'b1000, 1'b1);
    late.search();
    wait (plain_ready);
    problem = late.mismatch(plain_code, plain_done);
    if (late.late_holds < 5)
      problem = $sformatf("the flags were held after %0d select falls, not 5", late.late_holds);
    judge(LATE_FLAGS, problem, $sformatf("flags held at preset for %.0f ns after each of %0d select falls, %s",
                                         FLAG_LATE_NS, late.late_holds, late.outcome()));
  end

  // ==========================================================================
  // FuseCode and SelectHigh high
  // ==========================================================================

  search_lane #(.OFFSET_THR_V(PLAIN_V)) fused ();

  initial begin : fused_case
    string      problem;
    string      found;
    logic [3:0] replaced;

    fused.start(4'b1000, 1'b1);
    problem = "";
    if (fused.dropcode !== 4'b1000)
      problem = $sformatf("DropCode %b after reset with FuseCode 1000", fused.dropcode);
    fused.fuse = 4'b0101;
    #10;
    if (problem == "" && fused.dropcode !== 4'b0101)
      problem = $sformatf("DropCode %b after FuseCode changed to 0101", fused.dropcode);
    fused.fuse = ~4'(PLAIN_CODE);
    fused.clocks(1);

    fused.search();
    fused.clocks(IDLE_CLOCKS);
    wait (plain_ready);
    found = fused.mismatch(plain_code, plain_done);
    if (found == "" && (fused.vddint > HIGH_LEVEL_V * (1.0 + HIGH_ERROR) ||
                        fused.vddint < HIGH_LEVEL_V * (1.0 - HIGH_ERROR)))
      found = $sformatf("VDDINT %.4f V %0d clocks after the search, not back at 1.2 V", fused.vddint,
                        IDLE_CLOCKS);
    judge(SELECTHIGH_HIGH, found, $sformatf("%s, VDDINT back at %.4f V %0d clocks later", fused.outcome(),
                                            fused.vddint, IDLE_CLOCKS));

    replaced   = fused.dropcode;
    fused.fuse = plain_code ^ 4'b0011;
    #10;
    if (problem == "" && replaced !== plain_code)
      problem = $sformatf("DropCode %b after the search where %b is expected", replaced, plain_code);
    if (problem == "" && fused.dropcode !== plain_code)
      problem = $sformatf("DropCode %b follows FuseCode %b after the search", fused.dropcode, fused.fuse);
    judge(FUSE_CODE, problem, $sformatf("1000 from reset, 0101 fused, %4b fused then replaced by %4b, kept with FuseCode %4b",
                                        ~4'(PLAIN_CODE), plain_code, plain_code ^ 4'b0011));
  end

  // ==========================================================================
  // SelectHigh low
  // ==========================================================================

  search_lane #(.OFFSET_THR_V(PLAIN_V)) low ();

  initial begin : low_case
    string problem;
    low.start(4'b1000, 1'b0);
    low.clocks(IDLE_CLOCKS);
    low.search();
    low.clocks(IDLE_CLOCKS);
    wait (plain_ready);
    problem = low.mismatch(plain_code, plain_done);
    if (problem == "" && (low.vddint < LOW_BAND_MIN_V || low.vddint > LOW_BAND_MAX_V))
      problem = $sformatf("VDDINT %.4f V %0d clocks after the search, not at 0.9 V", low.vddint, IDLE_CLOCKS);
    judge(SELECTHIGH_LOW, problem, $sformatf("%s, VDDINT stays at %.4f V %0d clocks later", low.outcome(),
                                             low.vddint, IDLE_CLOCKS));
  end

  // ==========================================================================
  // ResetN during a search
  // ==========================================================================

  search_lane #(.OFFSET_THR_V(PLAIN_V)) interrupted ();

  initial begin : reset_during_case
    string problem;
    string held;
    real   released_at;

    // ResetN 6.4 clocks into a search with SelectHigh low, SearchStart left high
    interrupted.start(4'b1000, 1'b0);
    interrupted.search_start();
    #(6.4 * CLOCK_NS) interrupted.resetn = 1'b0;
    #1;
    problem = interrupted.reset_mismatch("1 ns into reset");
    #200;
    if (problem == "" && interrupted.dut.level !== interrupted.selecthigh)
      problem = $sformatf("level %b 200 ns into reset with SelectHigh %b", interrupted.dut.level,
                          interrupted.selecthigh);
    interrupted.clocks(2);
    @(negedge interrupted.clk) interrupted.resetn = 1'b1;
    released_at = $realtime;
    interrupted.clocks(4);
    #1;
    if (problem == "")
      problem = interrupted.reset_mismatch("4 clocks after release");

    // SearchStart high through the reset is no rising edge
    interrupted.clocks(IDLE_CLOCKS);
    held = "";
    if (interrupted.own_rise_at > released_at)
      held = $sformatf("with SearchStart held high through the reset, a search started %.1f clocks after ResetN rose",
                       (interrupted.own_rise_at - released_at) / CLOCK_NS);
    judge(START_HELD, held, $sformatf("no search in the %0d clocks after ResetN rose with SearchStart high",
                                      4 + IDLE_CLOCKS));
    interrupted.idle();

    interrupted.search();
    wait (plain_ready);
    if (problem == "" && interrupted.mismatch(plain_code, plain_done) != "")
      problem = {"search after the reset: ", interrupted.mismatch(plain_code, plain_done)};
    judge(RESET_DURING, problem, {"FuseCode, Done low and the level of SelectHigh from 1 ns into reset, ",
                                  "then a new search: ", interrupted.outcome()});
  end

  // ==========================================================================
  // SearchStart during a search
  // ==========================================================================

  search_lane #(.OFFSET_THR_V(PLAIN_V)) start_mid ();
  search_lane #(.OFFSET_THR_V(PLAIN_V)) start_last ();

  initial begin : start_mid_case
    string problem;
    real   first_end;
    start_mid.start(4'b1000, 1'b1);
    start_mid.search_start();
    #(3.2 * CLOCK_NS) start_mid.searchstart = 1'b0;
    #(3.0 * CLOCK_NS) start_mid.searchstart = 1'b1;
    start_mid.search_wait();
    first_end = start_mid.own_fall_at;
    start_mid.clocks(IDLE_CLOCKS);
    wait (plain_ready);
    if (start_mid.own_rise_at > first_end)
      problem = $sformatf("a rise 6.2 clocks into the search started another %.1f clocks after it ended",
                          (start_mid.own_rise_at - first_end) / CLOCK_NS);
    else
      problem = start_mid.mismatch(plain_code, plain_done);
    judge(START_MID, problem, {"a rise 6.2 clocks after SearchStart was ignored, ", start_mid.outcome()});
  end

  initial begin : start_last_case
    string problem;
    real   first_end;
    start_last.start(4'b1000, 1'b1);
    start_last.search_start();
    #(10.2 * CLOCK_NS) start_last.searchstart = 1'b0;
    #(2.0 * CLOCK_NS) start_last.searchstart = 1'b1;
    start_last.search_wait();
    first_end = start_last.own_fall_at;
    start_last.clocks(IDLE_CLOCKS);
    wait (plain_ready);
    if (start_last.own_rise_at > first_end)
      problem = $sformatf("a rise 12.2 clocks into the search, before own fell, started another %.1f clocks after it ended",
                          (start_last.own_rise_at - first_end) / CLOCK_NS);
    else
      problem = start_last.mismatch(plain_code, plain_done);
    judge(START_LAST, problem, {"a rise 12.2 clocks after SearchStart was ignored, ", start_last.outcome()});
  end

  // ==========================================================================
  // Reset test
  // ==========================================================================

  // One lane has every input known from time zero. The other has every input,
  // ResetN and the clock included, unknown until ResetN is asserted, as at a
  // power-up before the pads are driven.
  search_lane reset_known ();
  search_lane #(.UNKNOWN_START(1'b1)) reset_unknown ();

  int    unknown_known      = 0;
  int    unknown_unknown    = 0;
  logic  reset_known_done   = 1'b0;
  logic  reset_unknown_done = 1'b0;
  string problems_known     = "";
  string problems_unknown   = "";

  initial begin
    #(1.7 * CLOCK_NS);
    reset_known.reset_test("inputs known", unknown_known, problems_known);
    reset_known_done = 1'b1;
  end

  initial begin
    #(2.2 * CLOCK_NS);
    $display("reset test, inputs unknown: before reset DropCode %b, Done %b, own %b, search select %b",
             reset_unknown.dropcode, reset_unknown.done, reset_unknown.dut.core.own, reset_unknown.dut.core.select);
    reset_unknown.reset_test("inputs unknown before reset", unknown_unknown, problems_unknown);
    reset_unknown_done = 1'b1;
  end

  initial begin : reset_values_case
    string problem;
    wait (reset_known_done && reset_unknown_done);
    problem = problems_known;
    if (problem != "" && problems_unknown != "")
      problem = {problem, "; "};
    problem = {problem, problems_unknown};
    judge(RESET_VALUES, problem,
          "DropCode from FuseCode, Done low, search idle at five times, inputs known or unknown before reset");
  end

  // ==========================================================================
  // Summary
  // ==========================================================================

  function automatic logic all_judged;
    for (int slot = 0; slot < CASES; slot++)
      if (!case_judged[slot])
        return 1'b0;
    return 1'b1;
  endfunction

  int failures;

  initial begin
    while (!all_judged() && $realtime < WATCHDOG_NS)
      #(CLOCK_NS);

    failures = 0;
    for (int slot = 0; slot < CASES; slot++) begin
      if (!case_judged[slot]) begin
        case_pass[slot]   = 1'b0;
        case_reason[slot] = $sformatf("not finished within %.0f us", WATCHDOG_NS / 1000.0);
      end
      if (!case_pass[slot])
        failures++;
      $display("%s %-20s %s", case_pass[slot] ? "PASS" : "FAIL", case_name[slot], case_reason[slot]);
    end

    $display("failures = %0d", failures);
    if (reset_known_done && reset_unknown_done)
      $display("unknown_outputs = %0d", unknown_known + unknown_unknown);
    $finish;
  end

endmodule
