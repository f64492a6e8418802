// ============================================================================
// search_tb.sv  self-checking bench of the search around the model
// ============================================================================

`timescale 1ns/1ps

module search_tb;

  `include "code_offsets.svh"

  localparam real CLOCK_NS      = 1000.0;
  localparam int  SEARCH_CLOCKS = 23;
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

  // high-flag offsets that put the flag far below or above every raise landing
  localparam real HIGH_ALWAYS_V = -0.15;
  localparam real HIGH_NEVER_V  = 0.15;

  // A raise with raise_comp stuck below is stopped by the over-voltage stop.
  localparam real RAISE_PEAK_MAX_V = 1.32;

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
  localparam int RAISE_CODES     = 29;
  localparam int RAISE_ALL_TRIP  = 45;
  localparam int RAISE_NONE_TRIP = 46;
  localparam int RAISE_ABOVE     = 47;
  localparam int RAISE_BELOW     = 48;
  localparam int RAISE_START_MID = 49;
  localparam int RAISE_RESET     = 50;
  localparam int VERIFY_KEPT     = 51;
  localparam int CASES           = 52;

  string case_name   [0:CASES-1];
  string case_reason [0:CASES-1];
  logic  case_pass   [0:CASES-1];
  logic  case_judged [0:CASES-1];

  initial begin
    for (int slot = 0; slot < CASES; slot++) begin
      case_judged[slot] = 1'b0;
      if (slot < CODES)
        case_name[slot] = $sformatf("code_%4b", 4'(slot));
      if (slot >= RAISE_CODES && slot < RAISE_CODES + CODES)
        case_name[slot] = $sformatf("raise_%4b", 4'(slot - RAISE_CODES));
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
    case_name[RAISE_ALL_TRIP]  = "raise_all_trip";
    case_name[RAISE_NONE_TRIP] = "raise_none_trip";
    case_name[RAISE_ABOVE]     = "raise_stuck_above";
    case_name[RAISE_BELOW]     = "raise_stuck_below";
    case_name[RAISE_START_MID] = "start_mid_raise";
    case_name[RAISE_RESET]     = "reset_during_raise";
    case_name[VERIFY_KEPT]     = "verify_kept_code";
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
      if (code == PLAIN_CODE) begin
        lane.raise_reference(code);
        $display("raise reference at the plain offsets: %s", lane.raise_trips());
      end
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
  logic [3:0] plain_raise;
  logic       plain_drop_ok;
  logic       plain_done;
  logic       plain_ready = 1'b0;

  initial begin
    wait (reference_ready[PLAIN_CODE] === 1'b1);
    plain_code    = code_lane[PLAIN_CODE].lane.true_code();
    plain_raise   = code_lane[PLAIN_CODE].lane.true_raise_code();
    plain_drop_ok = code_lane[PLAIN_CODE].lane.drop_ok(plain_code);
    plain_done    = plain_drop_ok && code_lane[PLAIN_CODE].lane.raise_ok(plain_raise);
    plain_ready   = 1'b1;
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
    late.check_raise = 1'b1;
    late.want_raise  = plain_raise;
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
    if (problem == "" && fused.raisecode !== 4'b1000)
      problem = $sformatf("RaiseCode %b after reset with FuseRaise 1000", fused.raisecode);
    fused.fuse_raise = 4'b0011;
    #10;
    if (problem == "" && fused.raisecode !== 4'b0011)
      problem = $sformatf("RaiseCode %b after FuseRaise changed to 0011", fused.raisecode);
    fused.fuse = ~4'(PLAIN_CODE);
    fused.clocks(1);

    fused.search();
    fused.clocks(IDLE_CLOCKS);
    wait (plain_ready);
    fused.check_raise = 1'b1;
    fused.want_raise  = plain_raise;
    found = fused.mismatch(plain_code, plain_done);
    if (found == "" && (fused.vddint > HIGH_LEVEL_V * (1.0 + HIGH_ERROR) ||
                        fused.vddint < HIGH_LEVEL_V * (1.0 - HIGH_ERROR)))
      found = $sformatf("VDDINT %.4f V %0d clocks after the search, not back at 1.2 V", fused.vddint,
                        IDLE_CLOCKS);
    judge(SELECTHIGH_HIGH, found, $sformatf("%s, VDDINT back at %.4f V %0d clocks later", fused.outcome(),
                                            fused.vddint, IDLE_CLOCKS));

    for (int hop = 0; hop < fused.hops; hop++)
      if (problem == "" && fused.hop_raise[hop] !== 4'b0011)
        problem = $sformatf("RaiseCode %b at dropper hop %0d with FuseRaise 0011", fused.hop_raise[hop], hop);

    replaced         = fused.dropcode;
    fused.fuse       = plain_code ^ 4'b0011;
    fused.fuse_raise = plain_raise ^ 4'b0101;
    #10;
    if (problem == "" && fused.raisecode !== plain_raise)
      problem = $sformatf("RaiseCode %b follows FuseRaise %b after the search", fused.raisecode, fused.fuse_raise);
    if (problem == "" && replaced !== plain_code)
      problem = $sformatf("DropCode %b after the search where %b is expected", replaced, plain_code);
    if (problem == "" && fused.dropcode !== plain_code)
      problem = $sformatf("DropCode %b follows FuseCode %b after the search", fused.dropcode, fused.fuse);
    judge(FUSE_CODE, problem, $sformatf({"1000 from reset, 0101 fused, %4b fused then replaced by %4b, kept with FuseCode %4b; ",
                                         "RaiseCode 1000 from reset, 0011 fused and through the dropper phase, ",
                                         "replaced by %4b, kept with FuseRaise %4b"},
                                        ~4'(PLAIN_CODE), plain_code, plain_code ^ 4'b0011, plain_raise,
                                        plain_raise ^ 4'b0101));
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
    low.check_raise = 1'b1;
    low.want_raise  = plain_raise;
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
    interrupted.check_raise = 1'b1;
    interrupted.want_raise  = plain_raise;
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
    start_mid.check_raise = 1'b1;
    start_mid.want_raise  = plain_raise;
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
    #(19.2 * CLOCK_NS) start_last.searchstart = 1'b0;
    #(2.0 * CLOCK_NS) start_last.searchstart = 1'b1;
    start_last.search_wait();
    first_end = start_last.own_fall_at;
    start_last.clocks(IDLE_CLOCKS);
    wait (plain_ready);
    start_last.check_raise = 1'b1;
    start_last.want_raise  = plain_raise;
    if (start_last.own_rise_at > first_end)
      problem = $sformatf("a rise 21.2 clocks into the search, before own fell, started another %.1f clocks after it ended",
                          (start_last.own_rise_at - first_end) / CLOCK_NS);
    else
      problem = start_last.mismatch(plain_code, plain_done);
    judge(START_LAST, problem, {"a rise 21.2 clocks after SearchStart was ignored, ", start_last.outcome()});
  end

  // ==========================================================================
  // Every true raise code
  // ==========================================================================

  logic plain_drop_ready = 1'b0;

  initial begin
    wait (plain_ready);
    plain_drop_ready = 1'b1;
  end

  for (genvar code = 0; code < CODES; code++) begin : raise_lane
    search_lane #(.OFFSET_THR_V(PLAIN_V), .OFFSET_RAISE_V(raise_offset(code))) lane ();

    initial begin : run
      string problem;
      lane.start(4'b1000, 1'b1);
      lane.raise_reference(4'(PLAIN_CODE));
      $display("reference %s at %+.2f mV: %s", case_name[RAISE_CODES + code], 1e3 * raise_offset(code),
               lane.raise_trips());
      lane.search();
      wait (plain_drop_ready);

      lane.check_raise = 1'b1;
      lane.want_raise  = code;
      if (lane.true_raise_code() != code)
        problem = $sformatf("not reached at %+.2f mV, where the reference gives true raise code %4b (%s)",
                            1e3 * raise_offset(code), lane.true_raise_code(), lane.raise_trips());
      else
        problem = lane.mismatch(plain_code, plain_drop_ok && lane.raise_ok(code));
      judge(RAISE_CODES + code, problem, $sformatf("%s, %s (offset %+.2f mV)", lane.outcome(),
                                                   lane.raise_verify_text(), 1e3 * raise_offset(code)));
    end
  end

  // ==========================================================================
  // Every raise trial tripping, none tripping
  // ==========================================================================

  search_lane #(.OFFSET_THR_V(PLAIN_V), .OFFSET_HIGH_V(HIGH_ALWAYS_V)) raise_all ();
  search_lane #(.OFFSET_THR_V(PLAIN_V), .OFFSET_HIGH_V(HIGH_NEVER_V))  raise_none ();

  initial begin : raise_all_trip_case
    string problem;
    raise_all.start(4'b1000, 1'b1);
    raise_all.search();
    wait (plain_ready);
    raise_all.check_raise = 1'b1;
    raise_all.want_raise  = 4'b0000;
    problem = raise_all.mismatch(plain_code, 1'b0);
    if (raise_all.raise_trials_high() != 4)
      problem = $sformatf("%0d of 4 raise trials tripped flag_high", raise_all.raise_trials_high());
    judge(RAISE_ALL_TRIP, problem, {"4 of 4 raise trials tripped, ", raise_all.outcome(), ", select given back"});
  end

  initial begin : raise_none_trip_case
    string problem;
    logic  want_done;
    raise_none.start(4'b1000, 1'b1);
    raise_none.search();
    wait (plain_ready);

    // flag_high is out of reach, so only a landing below the low flag can hold Done low
    want_done = plain_drop_ok && raise_none.raise_verify_landed() && !raise_none.raise_low[raise_none.raises - 1];
    raise_none.check_raise = 1'b1;
    raise_none.want_raise  = 4'b1111;
    problem = raise_none.mismatch(plain_code, want_done);
    if (raise_none.raise_trials_high() != 0)
      problem = $sformatf("%0d of 4 raise trials tripped flag_high", raise_none.raise_trials_high());
    judge(RAISE_NONE_TRIP, problem, {"no raise trial tripped, ", raise_none.outcome(), ", ",
                                     raise_none.raise_verify_text()});
  end

  // ==========================================================================
  // Raise comparator stuck
  // ==========================================================================

  search_lane #(.OFFSET_THR_V(PLAIN_V)) raise_above ();
  search_lane #(.OFFSET_THR_V(PLAIN_V)) raise_below ();

  // Stuck above, the raiser never fires and no raise strobe follows, so the
  // flags stay at their preset and every raise trial trips.
  initial begin : raise_stuck_above_case
    string problem;
    raise_above.start(4'b1000, 1'b1);
    force raise_above.dut.raise_above = 1'b1;
    raise_above.search();
    raise_above.clocks(IDLE_CLOCKS);
    problem = "";
    if (!raise_above.ended || raise_above.end_clocks > SEARCH_CLOCKS)
      problem = raise_above.outcome();
    else if (raise_above.raise_verify_landed())
      problem = {"the raiser still fired, ", raise_above.raise_verify_text()};
    else if (raise_above.found_done !== 1'b0)
      problem = "Done high where the raise verification gave no strobe";
    else if (raise_above.found_raise !== 4'b0000)
      problem = $sformatf("RaiseCode %4b where every trial tripped", raise_above.found_raise);
    else if (!raise_above.released || raise_above.dut.own !== 1'b0)
      problem = "select not given back to SelectHigh";
    release raise_above.dut.raise_above;
    judge(RAISE_ABOVE, problem, {raise_above.outcome(), ", ", raise_above.raise_verify_text()});
  end

  // Stuck below, every raise runs on until the over-voltage stop.
  initial begin : raise_stuck_below_case
    string problem;
    raise_below.start(4'b1000, 1'b1);
    force raise_below.dut.raise_above = 1'b0;
    raise_below.search();
    raise_below.clocks(IDLE_CLOCKS);
    problem = "";
    if (!raise_below.ended || raise_below.end_clocks > SEARCH_CLOCKS)
      problem = raise_below.outcome();
    else if (raise_below.highest_v >= RAISE_PEAK_MAX_V)
      problem = $sformatf("VDDINT reached %.4f V", raise_below.highest_v);
    else if (raise_below.found_done !== 1'b0)
      problem = {"Done high where the ", raise_below.raise_verify_text()};
    else if (!raise_below.released || raise_below.dut.own !== 1'b0)
      problem = "select not given back to SelectHigh";
    release raise_below.dut.raise_above;
    judge(RAISE_BELOW, problem, $sformatf("%s, %s, VDDINT at most %.4f V", raise_below.outcome(),
                                          raise_below.raise_verify_text(), raise_below.highest_v));
  end

  // ==========================================================================
  // SearchStart and ResetN during the raise phase
  // ==========================================================================

  search_lane #(.OFFSET_THR_V(PLAIN_V)) raise_start ();
  search_lane #(.OFFSET_THR_V(PLAIN_V)) raise_reset ();

  initial begin : start_mid_raise_case
    string problem;
    real   first_end;
    raise_start.start(4'b1000, 1'b1);
    raise_start.search_start();
    #(14.2 * CLOCK_NS) raise_start.searchstart = 1'b0;
    #(2.0 * CLOCK_NS) raise_start.searchstart = 1'b1;
    raise_start.search_wait();
    first_end = raise_start.own_fall_at;
    raise_start.clocks(IDLE_CLOCKS);
    wait (plain_ready);
    raise_start.check_raise = 1'b1;
    raise_start.want_raise  = plain_raise;
    if (raise_start.own_rise_at > first_end)
      problem = $sformatf("a rise 16.2 clocks into the search started another %.1f clocks after it ended",
                          (raise_start.own_rise_at - first_end) / CLOCK_NS);
    else
      problem = raise_start.mismatch(plain_code, plain_done);
    judge(RAISE_START_MID, problem, {"a rise 16.2 clocks after SearchStart, in the raise phase, was ignored, ",
                                     raise_start.outcome()});
  end

  initial begin : reset_during_raise_case
    string problem;

    // ResetN 16.4 clocks into a search with SelectHigh low, in the raise phase
    raise_reset.start(4'b1000, 1'b0);
    raise_reset.fuse_raise = 4'b0110;
    raise_reset.search_start();
    #(16.4 * CLOCK_NS);
    if (raise_reset.dut.core.raising !== 1'b1)
      problem = "the raise phase had not started 16.4 clocks into the search";
    else begin
      raise_reset.resetn = 1'b0;
      #1;
      problem = raise_reset.reset_mismatch("1 ns into reset");
    end
    #200;
    if (problem == "" && raise_reset.dut.level !== raise_reset.selecthigh)
      problem = $sformatf("level %b 200 ns into reset with SelectHigh %b", raise_reset.dut.level,
                          raise_reset.selecthigh);
    raise_reset.clocks(2);
    @(negedge raise_reset.clk) raise_reset.resetn = 1'b1;
    raise_reset.clocks(4);
    #1;
    if (problem == "")
      problem = raise_reset.reset_mismatch("4 clocks after release");
    raise_reset.searchstart = 1'b0;
    raise_reset.clocks(IDLE_CLOCKS);

    raise_reset.search();
    wait (plain_ready);
    raise_reset.check_raise = 1'b1;
    raise_reset.want_raise  = plain_raise;
    if (problem == "" && raise_reset.mismatch(plain_code, plain_done) != "")
      problem = {"search after the reset: ", raise_reset.mismatch(plain_code, plain_done)};
    judge(RAISE_RESET, problem, {"FuseCode, FuseRaise, Done low and the level of SelectHigh from 1 ns into reset, ",
                                 "then a new search: ", raise_reset.outcome()});
  end

  // ==========================================================================
  // Verification just beyond the flag that kept its code
  // ==========================================================================

  // The calibration finds a raise comparator offset at which the verification
  // lands above the raise trial that the search keeps, and puts flag_high
  // between the two landings. The verification must not fail on it.
  search_lane #(.OFFSET_RAISE_V(VERIFY_RAISE_OFFSET_V), .OFFSET_HIGH_V(VERIFY_HIGH_OFFSET_V)) verify_kept ();

  initial begin : verify_kept_case
    string problem;
    int    kept_trial;
    verify_kept.start(4'b1000, 1'b1);
    verify_kept.search();
    kept_trial = -1;
    for (int raise = 0; raise < verify_kept.raises - 1; raise++)
      if (verify_kept.raise_tried[raise] === verify_kept.found_raise)
        kept_trial = raise;
    problem = "";
    if (!VERIFY_FOUND)
      problem = "no raise offset of the calibration gave a verification above its kept trial";
    else if (!verify_kept.ended || verify_kept.raises != 5)
      problem = verify_kept.outcome();
    else if (verify_kept.found_raise !== VERIFY_RAISE_CODE)
      problem = $sformatf("RaiseCode %4b where the calibration kept %4b", verify_kept.found_raise, VERIFY_RAISE_CODE);
    else if (kept_trial < 0 || verify_kept.raise_high[kept_trial] !== 1'b0)
      problem = "the kept raise code was not a trial that cleared flag_high";
    else if (verify_kept.raise_high[4] !== 1'b1)
      problem = $sformatf("the verification did not trip flag_high (landed %.5f V)", verify_kept.raise_landing[4]);
    else if (verify_kept.found_done !== 1'b1)
      problem = {"Done low, ", verify_kept.outcome()};
    judge(VERIFY_KEPT, problem,
          $sformatf("raise trial %4b landed at %.5f V, its verification at %.5f V beyond flag_high, %s",
                    verify_kept.found_raise, kept_trial >= 0 ? verify_kept.raise_landing[kept_trial] : 0.0,
                    verify_kept.raise_landing[4], verify_kept.outcome()));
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
          {"DropCode from FuseCode, RaiseCode from FuseRaise, Done low, search idle at five times, ",
           "inputs known or unknown before reset"});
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
