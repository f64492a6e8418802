// ============================================================================
// offset_calibration.sv  threshold offsets that centre each true code
// ============================================================================

`timescale 1ns/1ps

module offset_calibration;

  localparam int POINTS   = 2;
  localparam int HALVINGS = 24;

  // ==========================================================================
  // Lanes
  // ==========================================================================

  // Both lanes fire the same hops at two threshold offsets, so that each
  // code's landing is known as a function of the offset.
  search_lane #(.OFFSET_THR_V(-0.04)) lane_minus ();
  search_lane #(.OFFSET_THR_V( 0.04)) lane_plus  ();
  search_lane                         lane_level ();

  // Raise landings at four raise comparator offsets. The top codes need the
  // negative ones, where the over-voltage stop bends their landings.
  search_lane #(.OFFSET_RAISE_V(-0.04)) raise_far   ();
  search_lane #(.OFFSET_RAISE_V(-0.02)) raise_minus ();
  search_lane                           raise_zero  ();
  search_lane #(.OFFSET_RAISE_V(0.01))  raise_plus  ();

  real  offset  [0:POINTS-1];
  real  landing [0:POINTS-1][0:15];
  logic landed  [0:POINTS-1][0:15];
  real  flag_low_v;
  real  flag_high12_v;
  int   finished = 0;

  localparam int  VERIFY_TRIES     = 8;
  localparam int  RAISE_POINTS     = 4;
  localparam int  RAISE_FINISHED   = RAISE_POINTS + VERIFY_TRIES;
  localparam real RAISE_POINT_V    = 0.01;
  int   raise_finished = 0;

  // Searches at several raise comparator offsets for the verification case,
  // which needs a raise verification that lands above the trial it repeats.
  // Which way the two differ depends on the state the hops leave, so the
  // offsets are taken in turn until one gives that order.
  function automatic real verify_try_offset(input integer index);
    return 0.005 * ((index + 1) / 2) * (index % 2 == 1 ? 1.0 : -1.0);
  endfunction

  real        try_trial  [0:VERIFY_TRIES-1];
  real        try_verify [0:VERIFY_TRIES-1];
  logic       try_ended  [0:VERIFY_TRIES-1];
  logic [3:0] try_code   [0:VERIFY_TRIES-1];
  string      try_text   [0:VERIFY_TRIES-1];

  for (genvar index = 0; index < VERIFY_TRIES; index++) begin : verify_try
    search_lane #(.OFFSET_RAISE_V(verify_try_offset(index))) lane ();

    initial begin
      lane.start(4'b1000, 1'b1);
      lane.search();
      try_trial[index]  = 0.0;
      try_verify[index] = 0.0;
      for (int raise = 0; raise < lane.raises - 1; raise++)
        if (lane.raise_tried[raise] === lane.found_raise)
          try_trial[index] = lane.raise_landing[raise];
      if (lane.raises > 0)
        try_verify[index] = lane.raise_landing[lane.raises - 1];
      try_ended[index] = lane.ended && lane.raises == 5;
      try_code[index]  = lane.found_raise;
      try_text[index]  = lane.outcome();
      raise_finished++;
    end
  end

  initial begin
    lane_minus.start(4'b1000, 1'b1);
    lane_minus.reference();
    finished++;
  end

  initial begin
    lane_plus.start(4'b1000, 1'b1);
    lane_plus.reference();
    finished++;
  end

  // VDDINT at which flag_low trips at the 0.9 V level and flag_high at the
  // 1.2 V level, found by halving: VDDINT and the level are forced and the
  // strobe fired with the select high, so that no hop runs.
  initial begin : flag_level
    real low, high;
    lane_level.start(4'b1000, 1'b1);
    force lane_level.dut.level = 1'b0;
    low  = 0.7;
    high = 1.1;
    repeat (HALVINGS) begin
      force lane_level.dut.vddint = 0.5 * (low + high);
      force lane_level.dut.strobe = 1'b0;
      #1 force lane_level.dut.strobe = 1'b1;
      #1;
      if (lane_level.dut.flag_low === 1'b1)
        low = 0.5 * (low + high);
      else
        high = 0.5 * (low + high);
    end
    flag_low_v = 0.5 * (low + high);

    force lane_level.dut.level = 1'b1;
    low  = 1.0;
    high = 1.4;
    repeat (HALVINGS) begin
      force lane_level.dut.vddint = 0.5 * (low + high);
      force lane_level.dut.strobe = 1'b0;
      #1 force lane_level.dut.strobe = 1'b1;
      #1;
      if (lane_level.dut.flag_high === 1'b1)
        high = 0.5 * (low + high);
      else
        low = 0.5 * (low + high);
    end
    flag_high12_v = 0.5 * (low + high);
    release lane_level.dut.strobe;
    release lane_level.dut.vddint;
    release lane_level.dut.level;
    finished++;
  end

  initial begin
    raise_far.start(4'b0110, 1'b1);
    raise_far.raise_reference(4'b0110);
    raise_finished++;
  end

  initial begin
    raise_minus.start(4'b0110, 1'b1);
    raise_minus.raise_reference(4'b0110);
    raise_finished++;
  end

  initial begin
    raise_zero.start(4'b0110, 1'b1);
    raise_zero.raise_reference(4'b0110);
    raise_finished++;
  end

  initial begin
    raise_plus.start(4'b0110, 1'b1);
    raise_plus.raise_reference(4'b0110);
    raise_finished++;
  end


  // ==========================================================================
  // Raise offsets
  // ==========================================================================

  real raise_point   [0:RAISE_POINTS-1];
  real raise_landing  [0:RAISE_POINTS-1][0:15];

  // raise offset at which the code's landing meets the high flag, piecewise
  // linear through the points and beyond the outer ones
  function automatic real raise_edge(input int code);
    int  segment;
    real low, high;
    segment = RAISE_POINTS - 2;
    for (int point = 0; point < RAISE_POINTS - 1; point++)
      if (raise_landing[point + 1][code] >= flag_high12_v) begin
        segment = point;
        break;
      end
    low  = raise_landing[segment][code];
    high = raise_landing[segment + 1][code];
    return raise_point[segment] + (flag_high12_v - low) * (raise_point[segment + 1] - raise_point[segment]) /
           (high - low);
  endfunction

  // Code is the true code between the edges of code + 1 and code; code 15
  // half its neighbour's width below its own edge.
  function automatic real raise_centre(input int code);
    if (code == 15)
      return raise_edge(15) - 0.5 * (raise_edge(14) - raise_edge(15));
    return 0.5 * (raise_edge(code) + raise_edge(code + 1));
  endfunction

  // flag_high offset that puts the flag midway between a kept raise trial
  // and its verification
  function automatic real verification_high_offset(input int index);
    return (0.5 * (try_trial[index] + try_verify[index]) / flag_high12_v - 1.0) *
           (lane_level.dut.VREF_V + lane_level.dut.FLAG_HIGH_OFFSET_V);
  endfunction

  // ==========================================================================
  // Offsets
  // ==========================================================================

  // landing midway between code - 1 and code, half a step below code 0 for code 0
  function automatic real middle(input int point, input int code);
    if (code == 0)
      return 1.5 * landing[point][0] - 0.5 * landing[point][1];
    return 0.5 * (landing[point][code - 1] + landing[point][code]);
  endfunction

  // offset at which middle() meets the flag level, linear between the points
  // and beyond the outer ones
  function automatic real centre(input int code);
    int  segment;
    real low, high;
    segment = POINTS - 2;
    for (int point = 0; point < POINTS - 1; point++)
      if (middle(point + 1, code) >= flag_low_v) begin
        segment = point;
        break;
      end
    low  = middle(segment, code);
    high = middle(segment + 1, code);
    return offset[segment] + (flag_low_v - low) * (offset[segment + 1] - offset[segment]) / (high - low);
  endfunction

  int  file;
  int  missing;
  real step;
  int  verify_index;

  initial begin
    offset[0] = -0.04;
    offset[1] =  0.04;
    wait (finished == POINTS + 1 && raise_finished == RAISE_FINISHED);
    $display("calibration flag_low trips below %.5f V at the 0.9 V level", flag_low_v);
    $display("calibration flag_high trips above %.5f V at the 1.2 V level", flag_high12_v);

    for (int code = 0; code < 16; code++) begin
      landing[0][code] = lane_minus.ref_landing[code];
      landing[1][code] = lane_plus.ref_landing[code];
      landed[0][code]  = lane_minus.ref_landed[code];
      landed[1][code]  = lane_plus.ref_landed[code];
    end

    // landing table
    missing = 0;
    for (int code = 0; code < 16; code++) begin
      $display("calibration code %4b  landing %.4f V at %+.0f mV, %.4f V at %+.0f mV", 4'(code),
               landing[0][code], 1e3 * offset[0], landing[1][code], 1e3 * offset[1]);
      for (int point = 0; point < POINTS; point++)
        if (!landed[point][code])
          missing++;
    end

    // Every code must give a strobe and a rising landing, or no offset is written.
    for (int point = 0; point < POINTS; point++)
      for (int code = 1; code < 16; code++) begin
        step = landing[point][code] - landing[point][code - 1];
        if (step <= 0.0) begin
          $display("calibration failed: landing falls from code %0d to %0d at offset %+.0f mV", code - 1, code,
                   1e3 * offset[point]);
          missing++;
        end
      end

    if (flag_low_v < 0.71 || flag_low_v > 1.09) begin
      $display("calibration failed: flag_low does not change between 0.7 and 1.1 V");
      missing++;
    end

    // raise landing table, every raise landed, rising with its code in the
    // linear range and with the offset everywhere
    raise_point[0] = -0.04;
    raise_point[1] = -0.02;
    raise_point[2] = 0.0;
    raise_point[3] = RAISE_POINT_V;
    for (int code = 0; code < 16; code++) begin
      raise_landing[0][code] = raise_far.rref_landing[code];
      raise_landing[1][code] = raise_minus.rref_landing[code];
      raise_landing[2][code] = raise_zero.rref_landing[code];
      raise_landing[3][code] = raise_plus.rref_landing[code];
      $display("calibration raise %4b  landing %.4f, %.4f, %.4f and %.4f V at -40, -20, +0 and %+.0f mV", 4'(code),
               raise_landing[0][code], raise_landing[1][code], raise_landing[2][code], raise_landing[3][code],
               1e3 * RAISE_POINT_V);
      if (!raise_far.rref_landed[code] || !raise_minus.rref_landed[code] || !raise_zero.rref_landed[code] ||
          !raise_plus.rref_landed[code])
        missing++;
      for (int point = 0; point < RAISE_POINTS - 1; point++)
        if (raise_landing[point + 1][code] <= raise_landing[point][code]) begin
          $display("calibration failed: raise code %0d does not land higher with a higher offset", code);
          missing++;
        end
      if (code > 0 && (raise_zero.rref_landing[code] <= raise_zero.rref_landing[code - 1] ||
                       raise_plus.rref_landing[code] <= raise_plus.rref_landing[code - 1])) begin
        $display("calibration failed: raise landing falls from code %0d to %0d", code - 1, code);
        missing++;
      end
    end
    if (flag_high12_v < 1.01 || flag_high12_v > 1.39) begin
      $display("calibration failed: flag_high does not change between 1.0 and 1.4 V at the 1.2 V level");
      missing++;
    end

    if (missing > 0) begin
      $display("calibration failed: %0d landings missing or out of order", missing);
      $fatal(1);
    end

    file = $fopen("code_offsets.svh", "w");
    $fdisplay(file, "// code_offsets.svh  written by offset_calibration, one offset a true code");
    $fdisplay(file, "function automatic real code_offset(input integer code);");
    $fdisplay(file, "  case (code)");
    for (int code = 0; code < 16; code++) begin
      $fdisplay(file, "    %0d: code_offset = %.6f;", code, centre(code));
      $display("calibration code %4b  offset %+.2f mV", 4'(code), 1e3 * centre(code));
    end
    $fdisplay(file, "    default: code_offset = 0.0;");
    $fdisplay(file, "  endcase");
    $fdisplay(file, "endfunction");

    $fdisplay(file, "function automatic real raise_offset(input integer code);");
    $fdisplay(file, "  case (code)");
    for (int code = 0; code < 16; code++) begin
      $fdisplay(file, "    %0d: raise_offset = %.6f;", code, raise_centre(code));
      $display("calibration raise %4b  offset %+.2f mV", 4'(code), 1e3 * raise_centre(code));
    end
    $fdisplay(file, "    default: raise_offset = 0.0;");
    $fdisplay(file, "  endcase");
    $fdisplay(file, "endfunction");

    // verification case: the first search whose verification lands above its kept trial
    verify_index = -1;
    for (int index = 0; index < VERIFY_TRIES; index++) begin
      $display("calibration raise offset %+.1f mV: %s, trial at %.5f V, verification at %.5f V",
               1e3 * verify_try_offset(index), try_text[index], try_trial[index], try_verify[index]);
      if (verify_index < 0 && try_ended[index] && try_trial[index] > 0.0 && try_verify[index] > try_trial[index])
        verify_index = index;
    end
    if (verify_index < 0) begin
      $display("calibration: no raise offset tried gave a verification above its kept trial");
      $fdisplay(file, "localparam bit VERIFY_FOUND = 1'b0;");
      $fdisplay(file, "localparam real VERIFY_RAISE_OFFSET_V = 0.0;");
      $fdisplay(file, "localparam logic [3:0] VERIFY_RAISE_CODE = 4'b0000;");
      $fdisplay(file, "localparam real VERIFY_TRIAL_V = 0.0;");
      $fdisplay(file, "localparam real VERIFY_LANDING_V = 0.0;");
      $fdisplay(file, "localparam real VERIFY_HIGH_OFFSET_V = 0.0;");
    end else begin
      $display("calibration raise %4b kept at %.5f V, verified at %.5f V, raise offset %+.1f mV, flag_high offset %+.4f mV",
               try_code[verify_index], try_trial[verify_index], try_verify[verify_index],
               1e3 * verify_try_offset(verify_index), 1e3 * verification_high_offset(verify_index));
      $fdisplay(file, "localparam bit VERIFY_FOUND = 1'b1;");
      $fdisplay(file, "localparam real VERIFY_RAISE_OFFSET_V = %.6f;", verify_try_offset(verify_index));
      $fdisplay(file, "localparam logic [3:0] VERIFY_RAISE_CODE = 4'b%4b;", try_code[verify_index]);
      $fdisplay(file, "localparam real VERIFY_TRIAL_V = %.6f;", try_trial[verify_index]);
      $fdisplay(file, "localparam real VERIFY_LANDING_V = %.6f;", try_verify[verify_index]);
      $fdisplay(file, "localparam real VERIFY_HIGH_OFFSET_V = %.7f;", verification_high_offset(verify_index));
    end
    $fclose(file);
    $finish;
  end

endmodule
