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

  // Raise landings at two raise comparator offsets, in the linear range of
  // every code, and a plain search for the verification case.
  search_lane                           raise_zero ();
  search_lane #(.OFFSET_RAISE_V(0.01))  raise_plus ();
  search_lane                           raise_search ();

  real  offset  [0:POINTS-1];
  real  landing [0:POINTS-1][0:15];
  logic landed  [0:POINTS-1][0:15];
  real  flag_low_v;
  real  flag_high12_v;
  int   finished = 0;

  localparam int  RAISE_FINISHED   = 3;
  localparam real RAISE_POINT_V    = 0.01;
  int   raise_finished = 0;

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
    raise_zero.start(4'b0110, 1'b1);
    raise_zero.raise_reference(4'b0110);
    raise_finished++;
  end

  initial begin
    raise_plus.start(4'b0110, 1'b1);
    raise_plus.raise_reference(4'b0110);
    raise_finished++;
  end

  initial begin
    raise_search.start(4'b1000, 1'b1);
    raise_search.search();
    raise_finished++;
  end

  // ==========================================================================
  // Raise offsets
  // ==========================================================================

  // landing midway between code and code + 1, half a step above code 15 for code 15
  function automatic real raise_middle(input int point, input int code);
    real landing [0:15];
    for (int index = 0; index < 16; index++)
      landing[index] = point == 0 ? raise_zero.rref_landing[index] : raise_plus.rref_landing[index];
    if (code == 15)
      return 1.5 * landing[15] - 0.5 * landing[14];
    return 0.5 * (landing[code] + landing[code + 1]);
  endfunction

  // raise offset at which raise_middle() meets the high flag, linear through both points
  function automatic real raise_centre(input int code);
    real low, high;
    low  = raise_middle(0, code);
    high = raise_middle(1, code);
    return (flag_high12_v - low) * RAISE_POINT_V / (high - low);
  endfunction

  // Flag_high offset that puts the flag between the kept raise trial and its
  // verification, for a verification just beyond the flag that kept its code.
  task automatic verification_high_offset(output real offset, output real trial_v, output real verify_v);
    trial_v  = 0.0;
    verify_v = 0.0;
    for (int raise = 0; raise < raise_search.raises - 1; raise++)
      if (raise_search.raise_tried[raise] === raise_search.found_raise)
        trial_v = raise_search.raise_landing[raise];
    if (raise_search.raises > 0)
      verify_v = raise_search.raise_landing[raise_search.raises - 1];
    offset = (0.5 * (trial_v + verify_v) / flag_high12_v - 1.0) *
             (raise_search.dut.VREF_V + raise_search.dut.FLAG_HIGH_OFFSET_V);
  endtask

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
  real trial_v, verify_v, verify_offset;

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

    // raise landing table, every raise landed and rising with its code
    for (int code = 0; code < 16; code++) begin
      $display("calibration raise %4b  landing %.4f V at +0 mV, %.4f V at %+.0f mV", 4'(code),
               raise_zero.rref_landing[code], raise_plus.rref_landing[code], 1e3 * RAISE_POINT_V);
      if (!raise_zero.rref_landed[code] || !raise_plus.rref_landed[code])
        missing++;
      if (code > 0 && (raise_zero.rref_landing[code] <= raise_zero.rref_landing[code - 1] ||
                       raise_plus.rref_landing[code] <= raise_plus.rref_landing[code - 1])) begin
        $display("calibration failed: raise landing falls from code %0d to %0d", code - 1, code);
        missing++;
      end
      if (raise_plus.rref_landing[code] <= raise_zero.rref_landing[code]) begin
        $display("calibration failed: raise code %0d does not land higher with a higher offset", code);
        missing++;
      end
    end
    if (flag_high12_v < 1.01 || flag_high12_v > 1.39) begin
      $display("calibration failed: flag_high does not change between 1.0 and 1.4 V at the 1.2 V level");
      missing++;
    end
    if (!raise_search.ended || raise_search.raises < 5) begin
      $display("calibration failed: the plain search fired %0d raises", raise_search.raises);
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

    verification_high_offset(verify_offset, trial_v, verify_v);
    $display("calibration raise %4b kept at %.5f V, verified at %.5f V, flag_high offset %+.4f mV",
             raise_search.found_raise, trial_v, verify_v, 1e3 * verify_offset);
    $fdisplay(file, "localparam logic [3:0] VERIFY_RAISE_CODE = 4'b%4b;", raise_search.found_raise);
    $fdisplay(file, "localparam real VERIFY_TRIAL_V = %.6f;", trial_v);
    $fdisplay(file, "localparam real VERIFY_LANDING_V = %.6f;", verify_v);
    $fdisplay(file, "localparam real VERIFY_HIGH_OFFSET_V = %.7f;", verify_offset);
    $fclose(file);
    $finish;
  end

endmodule
