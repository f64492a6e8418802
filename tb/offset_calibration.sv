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

  real  offset  [0:POINTS-1];
  real  landing [0:POINTS-1][0:15];
  logic landed  [0:POINTS-1][0:15];
  real  flag_low_v;
  int   finished = 0;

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

  // VDDINT at which flag_low trips, found by halving: VDDINT is forced and
  // the strobe fired with the select high, so that no hop runs.
  initial begin : flag_level
    real low, high;
    lane_level.start(4'b1000, 1'b1);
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
    release lane_level.dut.strobe;
    release lane_level.dut.vddint;
    flag_low_v = 0.5 * (low + high);
    finished++;
  end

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

  initial begin
    offset[0] = -0.04;
    offset[1] =  0.04;
    wait (finished == POINTS + 1);
    $display("calibration flag_low trips below %.5f V", flag_low_v);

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
    $fclose(file);
    $finish;
  end

endmodule
