// ============================================================================
// ducdrop_model.sv  real-number model of the ducdrop macro
// ============================================================================

`timescale 1ns/1ps

module ducdrop_model #(
  parameter real OFFSET_THR_V  = 0.0,
  parameter real OFFSET_LOW_V  = 0.0,
  parameter real OFFSET_HIGH_V  = 0.0,
  parameter real OFFSET_OTA_V   = 0.0,
  parameter real OFFSET_RAISE_V = 0.0
) (
  input  real        iload,
  input  logic       clk,
  input  logic       resetn,
  input  logic       selecthigh,
  input  logic       arm,
  input  logic [4:0] trim,
  input  logic       searchstart,
  input  logic [3:0] fuse,
  input  logic [3:0] fuse_raise,
  output logic [3:0] dropcode,
  output logic [3:0] raisecode,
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
  logic sel, sel_f, sel_f_late, request, hold, bias, t100, armed;
  logic level, window, window_delayed, clear;
  logic set_request, latch, fired, timeout, above_seen, drive, gate;
  logic rhold, raise_bias, rt100, rarmed, rwindow, rwindow_delayed, rclear;
  logic rset_request, rlatch, rfired, rtimeout, raise_above_seen, rdrive, rgate;
  logic released, strobe_start, strobe_end, drop_strobe;
  logic rreleased, rstrobe_start, rstrobe_end, raise_strobe, strobe;
  logic preset;
  logic above, comparator;
  logic raise_above, raise_comparator, over;
  logic flag_low, flag_high;
  logic hop_window;
  real  threshold_v, raise_threshold_v;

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
    .fuse_raise (fuse_raise),
    .select     (select),
    .own        (own),
    .code       (dropcode),
    .raise_code (raisecode),
    .done       (done)
  );

  // ==========================================================================
  // Hop control
  // ==========================================================================

  // power-up state: disarmed, no request, both latches clear
  initial begin
    hold    = 1'b0;
    rhold   = 1'b0;
    request = 1'b0;
    latch   = 1'b0;
    fired   = 1'b0;
    rlatch  = 1'b0;
    rfired  = 1'b0;
  end

  // select multiplexer and its filter; a pulse of either polarity shorter than FILTER_NS is dropped
  assign sel = own ? select : selecthigh;
  assign #(FILTER_NS, FILTER_NS) sel_f = sel;

  // level: a request keeps 1.2 V until the armed timer
  always @(sel_f or hold)
    if (sel_f)
      request = 1'b1;
    else if (!hold)
      request = 1'b0;

  assign level = sel_f | (request & ~t100);

  // ------------------------------------------------------------------------
  // Dropper side
  // ------------------------------------------------------------------------

  // arm hold, set by a high select and cleared once a fall has been served
  always @(sel_f or clear)
    if (sel_f)
      hold = 1'b1;
    else if (clear)
      hold = 1'b0;

  assign bias = hold & arm;
  assign #(ARM_NS, 0) t100 = hold;
  assign #(ARMED_DELAY_NS, 0) armed = t100;

  assign window = armed & ~sel_f;
  assign #(WINDOW_NS, 0) window_delayed = window;
  assign clear = window_delayed & ~latch;

  // dropper latch, reset dominant
  assign #(SET_NS, 0) set_request = armed & ~sel_f & ~fired & ~rlatch;
  assign #(TIMEOUT_NS, 0) timeout = latch;
  assign #(RESET_NS) above_seen = above;

  always @(set_request or above_seen or timeout or sel_f)
    if (!above_seen || timeout || sel_f)
      latch = 1'b0;
    else if (set_request)
      latch = 1'b1;

  always @(latch or sel_f)
    if (sel_f)
      fired = 1'b0;
    else if (latch)
      fired = 1'b1;

  assign drive = latch & above_seen;
  assign #(DRIVER_RISE_NS, DRIVER_FALL_NS) gate = drive;

  // ------------------------------------------------------------------------
  // Raiser side
  // ------------------------------------------------------------------------

  // arm hold, set by a low select and cleared once a rise has been served
  always @(sel_f or rclear)
    if (!sel_f)
      rhold = 1'b1;
    else if (rclear)
      rhold = 1'b0;

  assign raise_bias = rhold & arm;
  assign #(ARM_NS, 0) rt100 = rhold;
  assign #(ARMED_DELAY_NS, 0) rarmed = rt100;

  assign rwindow = rarmed & sel_f;
  assign #(WINDOW_NS, 0) rwindow_delayed = rwindow;
  assign rclear = rwindow_delayed & ~rlatch;

  // raiser latch, reset dominant
  assign #(SET_NS, 0) rset_request = rarmed & sel_f & ~rfired & ~latch;
  assign #(RAISE_TIMEOUT_NS, 0) rtimeout = rlatch;
  assign #(RESET_NS) raise_above_seen = raise_above;

  always @(rset_request or raise_above_seen or over or rtimeout or sel_f)
    if (raise_above_seen || over || rtimeout || !sel_f)
      rlatch = 1'b0;
    else if (rset_request)
      rlatch = 1'b1;

  always @(rlatch or sel_f)
    if (!sel_f)
      rfired = 1'b0;
    else if (rlatch)
      rfired = 1'b1;

  assign rdrive = rlatch & ~raise_above_seen;
  assign #(RAISE_DRIVER_ON_NS, RAISE_DRIVER_OFF_NS) rgate = rdrive;

  // ------------------------------------------------------------------------
  // Strobe, preset and hop window
  // ------------------------------------------------------------------------

  // strobe after the dropper's release, or after the raiser's once the regulator has settled
  assign released = fired & ~latch;
  assign #(STROBE_START_NS, 0) strobe_start = released;
  assign #(STROBE_END_NS, 0) strobe_end = released;
  assign drop_strobe = strobe_start & ~strobe_end;

  assign rreleased = rfired & ~rlatch;
  assign #(RSTROBE_START_NS, 0) rstrobe_start = rreleased;
  assign #(RSTROBE_END_NS, 0) rstrobe_end = rreleased;
  assign raise_strobe = rstrobe_start & ~rstrobe_end;

  assign strobe = drop_strobe | raise_strobe;

  // preset for PRESET_NS after each edge of the filtered select
  assign #(PRESET_NS) sel_f_late = sel_f;
  assign preset = sel_f !== sel_f_late;

  // pass-gate tie of the lag network for HOP_WINDOW_NS after each change of the level
  real level_since;

  initial level_since = 0.0;

  always @(level)
    level_since = $realtime;

  // ==========================================================================
  // Flags
  // ==========================================================================

  real trim_scale;

  initial trim_scale = 1.0;

  always @(trim)
    trim_scale = ($isunknown(trim)) ? 1.0 : 1.0 + TRIM_STEP * ($itor(trim) - 16.0);

  // Each StrongARM compares its tap, a fraction of VDDINT chosen by the level, with its copy of VREF.
  real tap_low, tap_high;

  always @(posedge strobe or posedge preset)
    if (preset) begin
      flag_low  <= 1'b1;
      flag_high <= 1'b1;
    end else begin
      tap_low   = level === 1'b1 ? TAP_LOW12_RATIO : TAP_LOW_RATIO;
      tap_high  = level === 1'b1 ? TAP_HIGH12_RATIO : TAP_HIGH_RATIO;
      flag_low  <= vddint * tap_low / trim_scale < VREF_V + FLAG_LOW_OFFSET_V + OFFSET_LOW_V;
      flag_high <= vddint * tap_high / trim_scale > VREF_V + FLAG_HIGH_OFFSET_V + OFFSET_HIGH_V;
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

  // VDDINT at which the raise comparator starts to rise, VDDINT rising
  function automatic real raise_threshold(input logic [3:0] code);
    case (code)
      4'd0:    return RAISE_THRESHOLD_0_V;
      4'd1:    return RAISE_THRESHOLD_1_V;
      4'd2:    return RAISE_THRESHOLD_2_V;
      4'd3:    return RAISE_THRESHOLD_3_V;
      4'd4:    return RAISE_THRESHOLD_4_V;
      4'd5:    return RAISE_THRESHOLD_5_V;
      4'd6:    return RAISE_THRESHOLD_6_V;
      4'd7:    return RAISE_THRESHOLD_7_V;
      4'd8:    return RAISE_THRESHOLD_8_V;
      4'd9:    return RAISE_THRESHOLD_9_V;
      4'd10:   return RAISE_THRESHOLD_10_V;
      4'd11:   return RAISE_THRESHOLD_11_V;
      4'd12:   return RAISE_THRESHOLD_12_V;
      4'd13:   return RAISE_THRESHOLD_13_V;
      4'd14:   return RAISE_THRESHOLD_14_V;
      4'd15:   return RAISE_THRESHOLD_15_V;
      default: return RAISE_THRESHOLD_8_V;
    endcase
  endfunction

  // raise string output change for a change of VDDINT, near the threshold
  function automatic real raise_gain(input logic [3:0] code);
    case (code)
      4'd0:    return RAISE_STRING_GAIN_0;
      4'd1:    return RAISE_STRING_GAIN_1;
      4'd2:    return RAISE_STRING_GAIN_2;
      4'd3:    return RAISE_STRING_GAIN_3;
      4'd4:    return RAISE_STRING_GAIN_4;
      4'd5:    return RAISE_STRING_GAIN_5;
      4'd6:    return RAISE_STRING_GAIN_6;
      4'd7:    return RAISE_STRING_GAIN_7;
      4'd8:    return RAISE_STRING_GAIN_8;
      4'd9:    return RAISE_STRING_GAIN_9;
      4'd10:   return RAISE_STRING_GAIN_10;
      4'd11:   return RAISE_STRING_GAIN_11;
      4'd12:   return RAISE_STRING_GAIN_12;
      4'd13:   return RAISE_STRING_GAIN_13;
      4'd14:   return RAISE_STRING_GAIN_14;
      4'd15:   return RAISE_STRING_GAIN_15;
      default: return RAISE_STRING_GAIN_8;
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

  // raiser current against VDDINT, gate on, linear between points
  function automatic real raiser_current(input real v);
    real position, share;
    int  index;
    position = (v - RAISER_V0) / RAISER_DV;
    if (position < 0.0)
      position = 0.0;
    if (position > 9.0)
      position = 9.0;
    index = $rtoi(position);
    if (index > 8)
      index = 8;
    share = position - index;
    return (1.0 - share) * raiser_point(index) + share * raiser_point(index + 1);
  endfunction

  function automatic real raiser_point(input int index);
    case (index)
      0:       return RAISER_I_0;
      1:       return RAISER_I_1;
      2:       return RAISER_I_2;
      3:       return RAISER_I_3;
      4:       return RAISER_I_4;
      5:       return RAISER_I_5;
      6:       return RAISER_I_6;
      7:       return RAISER_I_7;
      8:       return RAISER_I_8;
      default: return RAISER_I_9;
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

  always @(raisecode)
    raise_threshold_v = raise_threshold(raisecode) + OFFSET_RAISE_V / raise_gain(raisecode);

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
    step_ns = (gate === 1'b1 || latch === 1'b1 || rgate === 1'b1 || rlatch === 1'b1 || $realtime < fine_until)
              ? FINE_STEP_NS : COARSE_STEP_NS;
    stamp = stamp + 1;
    wake <= #(step_ns) stamp;
  endtask

  initial #(FINE_STEP_NS) next_tick(1'b1);

  always @(sel or sel_f or armed or latch or gate or rarmed or rlatch or rgate or level)
    if (stamp > 0)
      next_tick(1'b1);

  always @(wake)
    if (wake == stamp)
      next_tick(1'b0);

  // ==========================================================================
  // VDDINT
  // ==========================================================================

  real last_ns, dt_ns;
  real target, error, held_high, held_low, vsg, i_pass, i_drop, i_raise, i_own;
  real below_area, fall_at, rise_at;
  real raise_area, raise_fall_at, raise_rise_at, over_at;
  real ota_scale;
  logic started;

  // The OTA's input offset moves each level by the level's own ratio to VREF.
  initial ota_scale = 1.0 + OFFSET_OTA_V / VREF_V;

  initial begin
    started    = 1'b0;
    comparator = 1'b0;
    below_area = 0.0;
    fall_at    = -1.0;
    rise_at    = -1.0;
    i_drop     = 0.0;
    i_raise    = 0.0;
    i_pass     = 0.0;
    vddint     = LEVEL_HIGH_V;

    raise_comparator = 1'b1;
    raise_area       = 0.0;
    raise_fall_at    = -1.0;
    raise_rise_at    = -1.0;
    over             = 1'b0;
    over_at          = -1.0;
  end

  assign above       = bias & comparator;
  assign raise_above = raise_comparator;

  // Integration starts once the level is known, settled at that level.
  always @(tick)
    if (started)
      advance();
    else if (level === 1'b0 || level === 1'b1) begin
      vddint    = (level ? LEVEL_HIGH_V : LEVEL_LOW_V) * trim_scale * ota_scale;
      held_high = pass_vsg(iload + own_current(vddint, dropcode, ~level));
      held_low  = held_high;
      last_ns   = $realtime;
      started   = 1'b1;
    end

  task automatic advance;
    dt_ns   = $realtime - last_ns;
    last_ns = $realtime;

    // regulator: the OTA and the active level's Cc set the pass gate, Rc adds the zero
    target = (level === 1'b0 ? LEVEL_LOW_V : LEVEL_HIGH_V) * trim_scale * ota_scale;
    error  = target - vddint;
    if (level === 1'b0) begin
      held_low = held_low + LOOP_GAIN_PER_NS * error * dt_ns;
      vsg      = held_low;
    end else begin
      held_high = held_high + LOOP_GAIN_PER_NS * error * dt_ns;
      vsg       = held_high;
    end
    hop_window = $realtime - level_since < HOP_WINDOW_NS;
    if (!hop_window)
      vsg = vsg + LOOP_GAIN_PER_NS * LOOP_ZERO_NS * error;
    i_pass = pass_current(vsg);

    // the idle level's Cc follows once a level has been held
    if ($realtime - level_since > TRACK_DELAY_NS) begin
      if (level === 1'b0)
        held_high = held_high + (held_low - held_high) * dt_ns / TRACK_NS;
      else
        held_low = held_low + (held_high - held_low) * dt_ns / TRACK_NS;
    end

    // dropper, raiser and the macro's own loads
    i_drop  = gate === 1'b1 ? vddint / dropper_ron(vddint) : 0.0;
    i_raise = rgate === 1'b1 ? raiser_current(vddint) : 0.0;
    i_own   = own_current(vddint, dropcode, level === 1'b0);

    vddint = vddint + (i_pass + i_raise - iload - i_own - i_drop) * dt_ns * 1e-9 / LOAD_C_F;

    // threshold comparator, overdrive integrated at its input
    if (bias !== 1'b1) begin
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

    // raise comparator, the mirror: above while unbiased, overdrive integrated on a rising input
    if (raise_bias !== 1'b1) begin
      raise_comparator = 1'b1;
      raise_area       = 0.0;
      raise_fall_at    = -1.0;
      raise_rise_at    = -1.0;
    end else if (vddint < raise_threshold_v) begin
      raise_area    = 0.0;
      raise_rise_at = -1.0;
      if (raise_comparator && raise_fall_at < 0.0)
        raise_fall_at = $realtime + RAISE_COMP_BELOW_NS;
    end else begin
      raise_fall_at = -1.0;
      raise_area    = raise_area + raise_gain(raisecode) * (vddint - raise_threshold_v) * dt_ns;
      if (!raise_comparator && raise_rise_at < 0.0 && raise_area >= RAISE_COMP_AREA_VNS)
        raise_rise_at = $realtime + RAISE_COMP_NS;
    end
    if (raise_fall_at >= 0.0 && $realtime >= raise_fall_at) begin
      raise_comparator = 1'b0;
      raise_fall_at    = -1.0;
    end
    if (raise_rise_at >= 0.0 && $realtime >= raise_rise_at) begin
      raise_comparator = 1'b1;
      raise_rise_at    = -1.0;
    end

    // over-voltage stop, biased only while the raiser latch is set
    if (rlatch !== 1'b1) begin
      over    = 1'b0;
      over_at = -1.0;
    end else if (vddint > OVER_V) begin
      if (!over && over_at < 0.0)
        over_at = $realtime + OVER_NS;
    end else
      over_at = -1.0;
    if (over_at >= 0.0 && $realtime >= over_at) begin
      over    = 1'b1;
      over_at = -1.0;
    end
  endtask

endmodule
