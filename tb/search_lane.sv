// ============================================================================
// search_lane.sv  one model instance with its stimulus and monitors
// ============================================================================

`timescale 1ns/1ps

module search_lane #(
  parameter real OFFSET_THR_V  = 0.0,
  parameter real OFFSET_LOW_V  = 0.0,
  parameter real OFFSET_HIGH_V  = 0.0,
  parameter real OFFSET_RAISE_V = 0.0,
  parameter real FLAG_LATE_NS   = 0.0,
  parameter bit  UNKNOWN_START = 1'b0
);

  localparam real CLOCK_NS       = 1000.0;
  localparam real START_PHASE_NS = 300.0;
  localparam real BAND_LOW_V     = 0.890;
  localparam real BAND_HIGH_V    = 0.915;
  localparam int  SEARCH_CLOCKS  = 23;
  localparam int  HANG_CLOCKS    = 40;
  localparam int  MAX_HOPS       = 16;

  // ==========================================================================
  // Pins and model
  // ==========================================================================

  logic       clock_on    = !UNKNOWN_START;
  logic       clk         = UNKNOWN_START ? 1'bx : 1'b0;
  real        iload       = 100e-6;
  logic       resetn      = UNKNOWN_START ? 1'bx : 1'b1;
  logic       selecthigh  = UNKNOWN_START ? 1'bx : 1'b1;
  logic       searchstart = UNKNOWN_START ? 1'bx : 1'b0;
  logic [4:0] trim        = UNKNOWN_START ? 5'bx : 5'b10000;
  logic       arm         = UNKNOWN_START ? 1'bx : 1'b1;
  logic [3:0] fuse        = UNKNOWN_START ? 4'bx : 4'b1000;
  logic [3:0] fuse_raise  = UNKNOWN_START ? 4'bx : 4'b1000;
  logic [3:0] dropcode;
  logic [3:0] raisecode;
  logic       done;
  real        vddint;

  ducdrop_model #(
    .OFFSET_THR_V  (OFFSET_THR_V),
    .OFFSET_LOW_V  (OFFSET_LOW_V),
    .OFFSET_HIGH_V (OFFSET_HIGH_V),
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

  // An unknown clock toggles to 1 from x, so the first known edge is a rise.
  always #(CLOCK_NS / 2) clk = clock_on ? (clk !== 1'b1) : 1'bx;

  // select as the multiplexer passes it, for the monitors only
  logic hop_select;
  assign hop_select = dut.own ? dut.select : selecthigh;

  // ==========================================================================
  // Monitors
  // ==========================================================================

  // landing: VDDINT at the strobe, where the flags decide
  real  landing_v;
  logic landed = 1'b0;

  always @(negedge hop_select)
    landed = 1'b0;

  always @(posedge dut.strobe) begin
    landing_v = vddint;
    landed    = 1'b1;
  end

  // each hop of a search, as the search captures it
  int         hops = 0;
  logic       hop_low     [0:MAX_HOPS-1];
  logic       hop_high    [0:MAX_HOPS-1];
  logic       hop_landed  [0:MAX_HOPS-1];
  real        hop_landing [0:MAX_HOPS-1];
  logic [3:0] hop_raise   [0:MAX_HOPS-1];

  always @(posedge clk)
    if (dut.own === 1'b1 && dut.select === 1'b0 && dut.core.raising === 1'b0 && hops < MAX_HOPS) begin
      hop_low[hops]     = dut.core.flag_low;
      hop_high[hops]    = dut.core.flag_high;
      hop_landed[hops]  = landed;
      hop_landing[hops] = landing_v;
      hop_raise[hops]   = raisecode;
      hops++;
    end

  // rise: VDDINT at the raise strobe, and the highest VDDINT since the select rose
  real  rise_landing_v;
  real  rise_peak_v   = 0.0;
  logic rise_landed   = 1'b0;
  real  highest_v     = 0.0;

  always @(posedge hop_select) begin
    rise_landed = 1'b0;
    rise_peak_v = vddint;
  end

  always @(posedge dut.raise_strobe) begin
    rise_landing_v = vddint;
    rise_landed    = 1'b1;
  end

  always @(vddint) begin
    if (hop_select === 1'b1 && vddint > rise_peak_v)
      rise_peak_v = vddint;
    if (vddint > highest_v)
      highest_v = vddint;
  end

  // each raise of a search, as the search captures it
  int  raises = 0;
  logic raise_low     [0:MAX_HOPS-1];
  logic raise_high    [0:MAX_HOPS-1];
  logic raise_landed  [0:MAX_HOPS-1];
  real  raise_landing [0:MAX_HOPS-1];
  real  raise_peak    [0:MAX_HOPS-1];
  logic [3:0] raise_tried [0:MAX_HOPS-1];

  always @(posedge clk)
    if (dut.own === 1'b1 && dut.select === 1'b1 && dut.core.raising === 1'b1 && raises < MAX_HOPS) begin
      raise_low[raises]     = dut.core.flag_low;
      raise_high[raises]    = dut.core.flag_high;
      raise_landed[raises]  = rise_landed;
      raise_landing[raises] = rise_landing_v;
      raise_peak[raises]    = rise_peak_v;
      raise_tried[raises]   = raisecode;
      raises++;
    end

  real done_at     = -1.0;
  real own_rise_at = -1.0;
  real own_fall_at = -1.0;

  always @(posedge done)
    done_at = $realtime;

  always @(posedge dut.own)
    own_rise_at = $realtime;

  always @(negedge dut.own)
    own_fall_at = $realtime;

  // Flags held at their preset until FLAG_LATE_NS after each fall of the select.
  // Icarus merges the port with the model's flag variables, so the force holds
  // both and the release gives back the model's decision.
  int late_holds = 0;

  always @(negedge hop_select)
    if (FLAG_LATE_NS > 0.0) begin
      force dut.core.flag_low  = 1'b1;
      force dut.core.flag_high = 1'b1;
      #(FLAG_LATE_NS);
      release dut.core.flag_low;
      release dut.core.flag_high;
      late_holds++;
    end

  // ==========================================================================
  // Sequences
  // ==========================================================================

  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  // reset with every input known, released between clock edges
  task automatic start(input logic [3:0] fuse_code, input logic high);
    clock_on    = 1'b1;
    trim        = 5'b10000;
    fuse        = fuse_code;
    fuse_raise  = 4'b1000;
    arm         = 1'b1;
    selecthigh  = high;
    searchstart = 1'b0;
    resetn      = 1'b0;
    clocks(3);
    @(negedge clk) resetn = 1'b1;
    clocks(3);
  endtask

  // ==========================================================================
  // Reference
  // ==========================================================================

  // One hop at each fused code, paced as the search paces its trials: the code
  // changes as the select rises, the select falls one clock later, and the
  // flags are read at the clock edge after that.
  logic trip_low    [0:15];
  logic trip_high   [0:15];
  logic ref_landed  [0:15];
  real  ref_landing [0:15];

  task automatic reference;
    @(posedge clk);
    for (int code = 0; code < 16; code++) begin
      selecthigh <= 1'b1;
      fuse       <= code;
      @(posedge clk) selecthigh <= 1'b0;
      @(posedge clk);
      trip_low[code]    = dut.core.flag_low;
      trip_high[code]   = dut.core.flag_high;
      ref_landed[code]  = landed;
      ref_landing[code] = landing_v;
    end
    selecthigh <= 1'b1;
    clocks(2);
  endtask

  // One raise at each fused raise code from the 0.9 V level at the dropper
  // code given, paced as the raise phase paces its trials: the raise code
  // changes as the select falls, the select rises one clock later, and the
  // flags are read at the clock edge after that.
  logic rtrip_low    [0:15];
  logic rtrip_high   [0:15];
  logic rref_landed  [0:15];
  real  rref_landing [0:15];
  real  rref_peak    [0:15];

  task automatic raise_reference(input logic [3:0] drop_code);
    @(posedge clk);
    fuse <= drop_code;
    for (int code = 0; code < 16; code++) begin
      selecthigh <= 1'b0;
      fuse_raise <= code;
      @(posedge clk) selecthigh <= 1'b1;
      @(posedge clk);
      rtrip_low[code]    = dut.core.flag_low;
      rtrip_high[code]   = dut.core.flag_high;
      rref_landed[code]  = rise_landed;
      rref_landing[code] = rise_landing_v;
      rref_peak[code]    = rise_peak_v;
    end
    fuse_raise <= 4'b1000;
    clocks(2);
  endtask

  // highest raise code whose raise does not trip flag_high; 0000 when every higher code trips
  function automatic logic [3:0] true_raise_code;
    for (int code = 15; code > 0; code--)
      if (!rtrip_high[code])
        return code;
    return 4'b0000;
  endfunction

  function automatic string raise_trips;
    string text;
    text = "";
    for (int code = 0; code < 16; code++)
      if (rtrip_high[code])
        text = {text, "H"};
      else if (rtrip_low[code])
        text = {text, "L"};
      else
        text = {text, "-"};
    return text;
  endfunction

  // Verifications as the references give them. A verification ignores its
  // phase's keeping flag once a trial was kept.
  function automatic logic drop_ok(input logic [3:0] drop_code);
    return !trip_high[drop_code] && (drop_code != 4'b1111 || !trip_low[drop_code]);
  endfunction

  function automatic logic raise_ok(input logic [3:0] raise_code);
    return !rtrip_low[raise_code] && (raise_code != 4'b0000 || !rtrip_high[raise_code]);
  endfunction

  // lowest code whose hop does not trip flag_low; 1111 when every lower code trips
  function automatic logic [3:0] true_code;
    for (int code = 0; code < 15; code++)
      if (!trip_low[code])
        return code;
    return 4'b1111;
  endfunction

  function automatic string trips;
    string text;
    text = "";
    for (int code = 0; code < 16; code++)
      if (trip_low[code])
        text = {text, "L"};
      else if (trip_high[code])
        text = {text, "H"};
      else
        text = {text, "-"};
    return text;
  endfunction

  // ==========================================================================
  // Search
  // ==========================================================================

  logic [3:0] found_code;
  logic [3:0] found_raise;
  logic       found_done;
  logic       check_raise = 1'b0;
  logic [3:0] want_raise;
  logic       ended;
  logic       released;
  real        start_at;
  real        end_clocks;
  real        done_clocks;

  // SearchStart rises START_PHASE_NS after a clock edge. The search has ended
  // when own falls; it is given HANG_CLOCKS clocks.
  task automatic search_start;
    searchstart = 1'b0;
    hops        = 0;
    raises      = 0;
    @(posedge clk);
    #(START_PHASE_NS) searchstart = 1'b1;
    start_at = $realtime;
  endtask

  task automatic search_wait;
    int count;
    count = 0;
    while (!(own_fall_at > start_at && own_fall_at > own_rise_at) && count < HANG_CLOCKS) begin
      @(negedge clk);
      count++;
    end
    ended       = own_fall_at > start_at && own_fall_at > own_rise_at;
    end_clocks  = ended ? (own_fall_at - start_at) / CLOCK_NS : -1.0;
    done_clocks = done_at > start_at ? (done_at - start_at) / CLOCK_NS : -1.0;

    // results once the search is idle again
    clocks(2);
    #1;
    found_code  = dropcode;
    found_raise = raisecode;
    found_done  = done;
    released   = dut.own === 1'b0 && dut.select === 1'b1 && dut.level === selecthigh;
  endtask

  task automatic search;
    search_start();
    search_wait();
    searchstart = 1'b0;
  endtask

  // verification hop, the last one the search fired
  function automatic logic verify_landed;
    return hops > 0 && hop_landed[hops - 1];
  endfunction

  function automatic real verify_v;
    return hops > 0 ? hop_landing[hops - 1] : 0.0;
  endfunction

  function automatic logic verify_in_band;
    return verify_landed() && verify_v() >= BAND_LOW_V && verify_v() <= BAND_HIGH_V;
  endfunction

  function automatic string verify_text;
    if (!verify_landed())
      return "verification hop gave no strobe";
    return $sformatf("verification hop landed at %.4f V", verify_v());
  endfunction

  // raise verification, the last raise the search fired
  function automatic logic raise_verify_landed;
    return raises > 0 && raise_landed[raises - 1];
  endfunction

  function automatic string raise_verify_text;
    if (!raise_verify_landed())
      return "raise verification gave no strobe";
    return $sformatf("raise verification landed at %.4f V, peak %.4f V", raise_landing[raises - 1],
                     raise_peak[raises - 1]);
  endfunction

  function automatic int raise_trials_high;
    int count;
    count = 0;
    for (int raise = 0; raise < raises - 1; raise++)
      count += raise_high[raise];
    return count;
  endfunction

  // trials captured by the search, verification hop left out
  function automatic int trials_low;
    int count;
    count = 0;
    for (int hop = 0; hop < hops - 1; hop++)
      count += hop_low[hop];
    return count;
  endfunction

  // what differs from the expected end of a search, or an empty string
  function automatic string mismatch(input logic [3:0] want_code, input logic want_done);
    string text;
    if (!ended)
      return $sformatf("search did not end within %0d clocks", HANG_CLOCKS);
    text = "";
    if (found_code !== want_code)
      text = {text, $sformatf(", DropCode %4b where %4b is expected", found_code, want_code)};
    if (check_raise && found_raise !== want_raise)
      text = {text, $sformatf(", RaiseCode %4b where %4b is expected", found_raise, want_raise)};
    if (found_done !== want_done)
      text = {text, $sformatf(", Done %b where %b is expected", found_done, want_done)};
    if (end_clocks > SEARCH_CLOCKS)
      text = {text, $sformatf(", search ended %.1f clocks after SearchStart", end_clocks)};
    if (want_done && done_clocks > SEARCH_CLOCKS)
      text = {text, $sformatf(", Done rose %.1f clocks after SearchStart", done_clocks)};
    if (want_done && done_clocks < 0.0)
      text = {text, ", Done never rose"};
    if (!released)
      text = {text, ", select not given back to SelectHigh"};
    if (text.len() == 0)
      return "";
    return text.substr(2, text.len() - 1);
  endfunction

  function automatic string outcome;
    if (!ended)
      return $sformatf("search did not end within %0d clocks", HANG_CLOCKS);
    if (found_done === 1'b1)
      return $sformatf("DropCode %4b, RaiseCode %4b, Done high %.1f clocks after SearchStart", found_code,
                       found_raise, done_clocks);
    return $sformatf("DropCode %4b, RaiseCode %4b, Done %b, search ended %.1f clocks after SearchStart", found_code,
                     found_raise, found_done, end_clocks);
  endfunction

  // wait until no search is running, HANG_CLOCKS at most
  task automatic idle;
    int count;
    count = 0;
    while (dut.own !== 1'b0 && count < HANG_CLOCKS) begin
      @(negedge clk);
      count++;
    end
  endtask

  // ==========================================================================
  // Unknown outputs
  // ==========================================================================

  task automatic count_unknown(input string moment, inout int count);
    if ($isunknown(dropcode)) begin
      count++;
      $display("unknown output %s: dropcode %b", moment, dropcode);
    end
    if ($isunknown(raisecode)) begin
      count++;
      $display("unknown output %s: raisecode %b", moment, raisecode);
    end
    if ($isunknown(done)) begin
      count++;
      $display("unknown output %s: done %b", moment, done);
    end
    if ($isunknown(dut.core.select)) begin
      count++;
      $display("unknown output %s: core.select %b", moment, dut.core.select);
    end
    if ($isunknown(dut.core.own)) begin
      count++;
      $display("unknown output %s: core.own %b", moment, dut.core.own);
    end
    if ($isunknown(dut.core.code)) begin
      count++;
      $display("unknown output %s: core.code %b", moment, dut.core.code);
    end
    if ($isunknown(dut.core.raise_code)) begin
      count++;
      $display("unknown output %s: core.raise_code %b", moment, dut.core.raise_code);
    end
    if ($isunknown(dut.core.done)) begin
      count++;
      $display("unknown output %s: core.done %b", moment, dut.core.done);
    end
    if (vddint != vddint) begin
      count++;
      $display("unknown output %s: vddint is not a number", moment);
    end
  endtask

  // reset values: DropCode from FuseCode, RaiseCode from FuseRaise, Done low, search idle
  function automatic string reset_mismatch(input string moment);
    string text;
    text = "";
    if (dropcode !== fuse)
      text = {text, $sformatf(", DropCode %b with FuseCode %b", dropcode, fuse)};
    if (raisecode !== fuse_raise)
      text = {text, $sformatf(", RaiseCode %b with FuseRaise %b", raisecode, fuse_raise)};
    if (done !== 1'b0)
      text = {text, $sformatf(", Done %b", done)};
    if (dut.core.own !== 1'b0)
      text = {text, $sformatf(", own %b", dut.core.own)};
    if (dut.core.select !== 1'b1)
      text = {text, $sformatf(", search select %b", dut.core.select)};
    if (text.len() == 0)
      return "";
    return {moment, ": ", text.substr(2, text.len() - 1)};
  endfunction

  task automatic look(input string name, input string moment, inout int unknowns, inout string problems);
    count_unknown({name, ", ", moment}, unknowns);
    if (reset_mismatch(moment) != "" && problems != "")
      problems = {problems, "; "};
    if (reset_mismatch(moment) != "")
      problems = {problems, name, " ", reset_mismatch(moment)};
  endtask

  // ResetN asserted and released with every input known
  task automatic reset_test(input string name, inout int unknowns, inout string problems);
    clock_on    = 1'b1;
    trim        = 5'b10000;
    fuse        = 4'b1000;
    fuse_raise  = 4'b0110;
    arm         = 1'b1;
    selecthigh  = 1'b1;
    searchstart = 1'b0;
    resetn      = 1'b0;
    #1 look(name, "1 ns into reset", unknowns, problems);
    clocks(2);
    #1 look(name, "2 clocks into reset", unknowns, problems);
    @(negedge clk) resetn = 1'b1;
    #1 look(name, "1 ns after release", unknowns, problems);
    clocks(3);
    #1 look(name, "3 clocks after release", unknowns, problems);
    clocks(10);
    #1 look(name, "13 clocks after release", unknowns, problems);
  endtask

endmodule
