// ============================================================================
// ducdrop_model.sv  real-number model of the ducdrop macro
// ============================================================================

`timescale 1ns/1ps

module ducdrop_model #(
  parameter real OFFSET_THR_V  = 0.0,
  parameter real OFFSET_LOW_V  = 0.0,
  parameter real OFFSET_HIGH_V = 0.0
) (
  input  real        iload,
  input  logic       clk,
  input  logic       resetn,
  input  logic       selecthigh,
  input  logic [4:0] trim,
  input  logic       searchstart,
  input  logic [3:0] fuse,
  output logic [3:0] dropcode,
  output logic       done,
  output real        vddint
);

  `include "ducdrop_params.svh"

  // 10 ps while a hop is under way, 1 ns otherwise
  localparam real FINE_STEP_NS   = 0.01;
  localparam real COARSE_STEP_NS = 1.0;
  localparam real FINE_SPAN_NS   = 5.0;

  // ==========================================================================
  // Signals
  // ==========================================================================

  logic select, own;
  logic sel, sel_filtered, request, hold, arm, t100, armed;
  logic level, window, window_delayed, clear;
  logic set_request, latch, fired, timeout, above_seen, drive, gate;
  logic released, strobe_start, strobe_end, strobe;
  logic preset_end, preset;
  logic above, comparator;
  logic flag_low, flag_high;
  logic level_low_long, hop_window;
  real  threshold_v;

  // ==========================================================================
  // Search
  // ==========================================================================

  search core (
    .clk        (clk),
    .resetn     (resetn),
    .searchstart(searchstart),
    .flag_low   (flag_low),
    .flag_high  (flag_high),
    .fuse       (fuse),
    .select     (select),
    .own        (own),
    .code       (dropcode),
    .done       (done)
  );

  // ==========================================================================
  // Hop control
  // ==========================================================================

  // power-up state: disarmed, no request, dropper latch clear
  initial begin
    hold    = 1'b0;
    request = 1'b0;
    latch   = 1'b0;
    fired   = 1'b0;
  end

  // select multiplexer
  assign sel = own ? select : selecthigh;

  // level: a rise must last FILTER_NS, and a request keeps 1.2 V until the armed timer
  assign #(FILTER_NS, 0) sel_filtered = sel;

  always @(sel_filtered or hold)
    if (sel_filtered)
      request = 1'b1;
    else if (!hold)
      request = 1'b0;

  assign level = sel_filtered | (request & ~t100);

  // arm hold, set by a high select and cleared once a fall has been served
  always @(sel or clear)
    if (sel)
      hold = 1'b1;
    else if (clear)
      hold = 1'b0;

  assign arm = hold;
  assign #(ARM_NS, 0) t100 = hold;
  assign #(ARMED_DELAY_NS, 0) armed = t100;

  assign window = armed & ~sel;
  assign #(WINDOW_NS, 0) window_delayed = window;
  assign clear = window_delayed & ~latch;

  // dropper latch, reset dominant
  assign #(SET_NS, 0) set_request = armed & ~sel & ~fired;
  assign #(TIMEOUT_NS, 0) timeout = latch;
  assign #(RESET_NS) above_seen = above;

  always @(set_request or above_seen or timeout or sel)
    if (!above_seen || timeout || sel)
      latch = 1'b0;
    else if (set_request)
      latch = 1'b1;

  always @(latch or sel)
    if (sel)
      fired = 1'b0;
    else if (latch)
      fired = 1'b1;

  assign drive = latch & above_seen;
  assign #(DRIVER_RISE_NS, DRIVER_FALL_NS) gate = drive;

  // strobe from STROBE_START_NS to STROBE_END_NS after the release
  assign released = fired & ~latch;
  assign #(STROBE_START_NS, 0) strobe_start = released;
  assign #(STROBE_END_NS, 0) strobe_end = released;
  assign strobe = strobe_start & ~strobe_end;

  // preset for PRESET_NS after each fall
  assign #(PRESET_NS, 0) preset_end = ~sel;
  assign preset = ~sel & ~preset_end;

  // pass-gate tie of the lag network after each fall of the level
  assign #(HOP_WINDOW_NS, 0) level_low_long = ~level;
  assign hop_window = ~level & ~level_low_long;

  // ==========================================================================
  // Flags
  // ==========================================================================

  real trim_scale;

  initial trim_scale = 1.0;

  always @(trim)
    trim_scale = ($isunknown(trim)) ? 1.0 : 1.0 + TRIM_STEP * ($itor(trim) - 16.0);

  // Each StrongARM compares its tap, a fixed fraction of VDDINT, with its copy of VREF.
  always @(posedge strobe or posedge preset)
    if (preset) begin
      flag_low  <= 1'b1;
      flag_high <= 1'b1;
    end else begin
      flag_low  <= vddint * TAP_LOW_RATIO / trim_scale < VREF_V + FLAG_LOW_OFFSET_V + OFFSET_LOW_V;
      flag_high <= vddint * TAP_HIGH_RATIO / trim_scale > VREF_V + FLAG_HIGH_OFFSET_V + OFFSET_HIGH_V;
    end

  initial begin
    flag_low  = 1'b1;
    flag_high = 1'b1;
  end

  // ==========================================================================
  // Blocks
  // ==========================================================================

  // VDDINT at which the comparator starts to fall, VDDINT falling at the hop's rate
  function automatic real string_threshold(input logic [3:0] code);
    case (code)
      4'd0:    return THRESHOLD_0_V;
      4'd1:    return THRESHOLD_1_V;
      4'd2:    return THRESHOLD_2_V;
      4'd3:    return THRESHOLD_3_V;
      4'd4:    return THRESHOLD_4_V;
      4'd5:    return THRESHOLD_5_V;
      4'd6:    return THRESHOLD_6_V;
      4'd7:    return THRESHOLD_7_V;
      4'd8:    return THRESHOLD_8_V;
      4'd9:    return THRESHOLD_9_V;
      4'd10:   return THRESHOLD_10_V;
      4'd11:   return THRESHOLD_11_V;
      4'd12:   return THRESHOLD_12_V;
      4'd13:   return THRESHOLD_13_V;
      4'd14:   return THRESHOLD_14_V;
      4'd15:   return THRESHOLD_15_V;
      default: return THRESHOLD_8_V;
    endcase
  endfunction

  // string output change for a change of VDDINT, near the threshold
  function automatic real string_gain(input logic [3:0] code);
    case (code)
      4'd0:    return STRING_GAIN_0;
      4'd1:    return STRING_GAIN_1;
      4'd2:    return STRING_GAIN_2;
      4'd3:    return STRING_GAIN_3;
      4'd4:    return STRING_GAIN_4;
      4'd5:    return STRING_GAIN_5;
      4'd6:    return STRING_GAIN_6;
      4'd7:    return STRING_GAIN_7;
      4'd8:    return STRING_GAIN_8;
      4'd9:    return STRING_GAIN_9;
      4'd10:   return STRING_GAIN_10;
      4'd11:   return STRING_GAIN_11;
      4'd12:   return STRING_GAIN_12;
      4'd13:   return STRING_GAIN_13;
      4'd14:   return STRING_GAIN_14;
      4'd15:   return STRING_GAIN_15;
      default: return STRING_GAIN_8;
    endcase
  endfunction

  // dropper on-resistance against VDDINT, gate at VDD, linear between points
  function automatic real dropper_ron(input real v);
    real position, share;
    int  index;
    position = (v - DROPPER_V0) / DROPPER_DV;
    if (position < 0.0)
      position = 0.0;
    if (position > 9.0)
      position = 9.0;
    index = $rtoi(position);
    if (index > 8)
      index = 8;
    share = position - index;
    return (1.0 - share) * dropper_point(index) + share * dropper_point(index + 1);
  endfunction

  function automatic real dropper_point(input int index);
    case (index)
      0:       return DROPPER_RON_0;
      1:       return DROPPER_RON_1;
      2:       return DROPPER_RON_2;
      3:       return DROPPER_RON_3;
      4:       return DROPPER_RON_4;
      5:       return DROPPER_RON_5;
      6:       return DROPPER_RON_6;
      7:       return DROPPER_RON_7;
      8:       return DROPPER_RON_8;
      default: return DROPPER_RON_9;
    endcase
  endfunction

  // pass current against its source-gate voltage, log-linear between points
  function automatic real pass_current(input real vsg);
    real position, share;
    int  index;
    position = (vsg - PASS_VSG0) / PASS_DVSG;
    if (position < 0.0)
      position = 0.0;
    if (position > 13.0)
      position = 13.0;
    index = $rtoi(position);
    if (index > 12)
      index = 12;
    share = position - index;
    return $exp((1.0 - share) * $ln(pass_point(index)) + share * $ln(pass_point(index + 1)));
  endfunction

  function automatic real pass_point(input int index);
    case (index)
      0:       return PASS_I_0;
      1:       return PASS_I_1;
      2:       return PASS_I_2;
      3:       return PASS_I_3;
      4:       return PASS_I_4;
      5:       return PASS_I_5;
      6:       return PASS_I_6;
      7:       return PASS_I_7;
      8:       return PASS_I_8;
      9:       return PASS_I_9;
      10:      return PASS_I_10;
      11:      return PASS_I_11;
      12:      return PASS_I_12;
      default: return PASS_I_13;
    endcase
  endfunction

  // source-gate voltage that gives a current, for the settled start
  function automatic real pass_vsg(input real current);
    real low, high, middle;
    low  = PASS_VSG0;
    high = PASS_VSG0 + 13.0 * PASS_DVSG;
    repeat (40) begin
      middle = (low + high) / 2.0;
      if (pass_current(middle) < current)
        low = middle;
      else
        high = middle;
    end
    return (low + high) / 2.0;
  endfunction

  // current the macro itself draws from VDDINT: string, divider and the 0.9 V bleed
  function automatic real own_current(input real v, input logic [3:0] code, input logic low_level);
    return v * (STRING_G_S + STRING_G_STEP_S * code + DIVIDER_G_S + (low_level ? BLEED_G_S : 0.0));
  endfunction

  always @(dropcode)
    threshold_v = string_threshold(dropcode) + OFFSET_THR_V / string_gain(dropcode);

  // ==========================================================================
  // Time step
  // ==========================================================================

  event tick;
  real  step_ns, fine_until;
  int   stamp, wake;

  initial begin
    fine_until = 0.0;
    stamp      = 0;
    wake       = 0;
  end

  // Each tick schedules the next one under a new stamp. An edge of the hop path
  // ticks at once, so a coarse step never straddles the dropper turning on, and
  // the tick it pre-empted is then ignored by its stale stamp.
  task automatic next_tick(input logic edge_seen);
    if (edge_seen)
      fine_until = $realtime + FINE_SPAN_NS;
    -> tick;
    step_ns = (gate === 1'b1 || latch === 1'b1 || $realtime < fine_until) ? FINE_STEP_NS : COARSE_STEP_NS;
    stamp = stamp + 1;
    wake <= #(step_ns) stamp;
  endtask

  initial #(FINE_STEP_NS) next_tick(1'b1);

  always @(sel or armed or latch or gate or level)
    if (stamp > 0)
      next_tick(1'b1);

  always @(wake)
    if (wake == stamp)
      next_tick(1'b0);

  // ==========================================================================
  // VDDINT
  // ==========================================================================

  real last_ns, dt_ns;
  real target, error, held_high, held_low, vsg, i_pass, i_drop, i_own;
  real level_since;
  real below_area, fall_at, rise_at;
  logic started;

  initial begin
    started    = 1'b0;
    comparator = 1'b0;
    below_area = 0.0;
    fall_at    = -1.0;
    rise_at    = -1.0;
    i_drop     = 0.0;
    i_pass     = 0.0;
    vddint     = LEVEL_HIGH_V;
  end

  assign above = arm & comparator;

  initial level_since = 0.0;

  always @(level)
    level_since = $realtime;

  // Integration starts once the level is known, settled at that level.
  always @(tick)
    if (started)
      advance();
    else if (level === 1'b0 || level === 1'b1) begin
      vddint    = (level ? LEVEL_HIGH_V : LEVEL_LOW_V) * trim_scale;
      held_high = pass_vsg(iload + own_current(vddint, dropcode, ~level));
      held_low  = held_high;
      last_ns   = $realtime;
      started   = 1'b1;
    end

  task automatic advance;
    dt_ns   = $realtime - last_ns;
    last_ns = $realtime;

    // regulator: the OTA and the active level's Cc set the pass gate, Rc adds the zero
    target = (level === 1'b0 ? LEVEL_LOW_V : LEVEL_HIGH_V) * trim_scale;
    error  = target - vddint;
    if (level === 1'b0) begin
      held_low = held_low + LOOP_GAIN_PER_NS * error * dt_ns;
      vsg      = held_low;
    end else begin
      held_high = held_high + LOOP_GAIN_PER_NS * error * dt_ns;
      vsg       = held_high;
    end
    if (hop_window !== 1'b1)
      vsg = vsg + LOOP_GAIN_PER_NS * LOOP_ZERO_NS * error;
    i_pass = pass_current(vsg);

    // the idle level's Cc follows once a level has been held
    if ($realtime - level_since > TRACK_DELAY_NS) begin
      if (level === 1'b0)
        held_high = held_high + (held_low - held_high) * dt_ns / TRACK_NS;
      else
        held_low = held_low + (held_high - held_low) * dt_ns / TRACK_NS;
    end

    // dropper and the macro's own loads
    i_drop = gate === 1'b1 ? vddint / dropper_ron(vddint) : 0.0;
    i_own  = own_current(vddint, dropcode, level === 1'b0);

    vddint = vddint + (i_pass - iload - i_own - i_drop) * dt_ns * 1e-9 / LOAD_C_F;

    // threshold comparator, overdrive integrated at its input
    if (arm !== 1'b1) begin
      comparator = 1'b0;
      below_area = 0.0;
      fall_at    = -1.0;
      rise_at    = -1.0;
    end else if (vddint > threshold_v) begin
      below_area = 0.0;
      fall_at    = -1.0;
      if (!comparator && rise_at < 0.0)
        rise_at = $realtime + COMP_RISE_NS;
    end else begin
      rise_at    = -1.0;
      below_area = below_area + string_gain(dropcode) * (threshold_v - vddint) * dt_ns;
      if (comparator && fall_at < 0.0 && below_area >= COMP_AREA_VNS)
        fall_at = $realtime + COMP_FALL_NS;
    end
    if (rise_at >= 0.0 && $realtime >= rise_at) begin
      comparator = 1'b1;
      rise_at    = -1.0;
    end
    if (fall_at >= 0.0 && $realtime >= fall_at) begin
      comparator = 1'b0;
      fall_at    = -1.0;
    end
  endtask

endmodule
