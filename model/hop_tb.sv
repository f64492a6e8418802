// ============================================================================
// hop_tb.sv  hops and search of the model for benches/model.py
// ============================================================================

`timescale 1ns/1ps

module hop_tb;

  real        iload, vddint;
  real        fall_ns, rise_ns, start_ns, stop_ns;
  logic       clk, resetn, selecthigh, searchstart, arm;
  logic [4:0] trim;
  logic [3:0] fuse, fuse_raise;
  logic [3:0] dropcode, raisecode;
  logic       done;
  string      path;
  integer     file;

  ducdrop_model dut (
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
  // Settings
  // ==========================================================================

  initial begin
    if (!$value$plusargs("iload=%f", iload))
      iload = 100e-6;
    if (!$value$plusargs("fall_ns=%f", fall_ns))
      fall_ns = 3000.0;
    if (!$value$plusargs("rise_ns=%f", rise_ns))
      rise_ns = -1.0;
    if (!$value$plusargs("start_ns=%f", start_ns))
      start_ns = -1.0;
    if (!$value$plusargs("stop_ns=%f", stop_ns))
      stop_ns = 3500.0;
    if (!$value$plusargs("fuse=%b", fuse))
      fuse = 4'b1000;
    if (!$value$plusargs("fuse_raise=%b", fuse_raise))
      fuse_raise = 4'b1000;
    if (!$value$plusargs("arm=%b", arm))
      arm = 1'b1;
    if (!$value$plusargs("trim=%b", trim))
      trim = 5'b10000;
    if (!$value$plusargs("out=%s", path))
      path = "hop.dat";
    file = $fopen(path, "w");
    if (file == 0) begin
      $display("error: cannot open %s", path);
      $finish;
    end
    $fdisplay(file, "time vddint selecthigh level strobe");
  end

  // ==========================================================================
  // Stimulus
  // ==========================================================================

  // clock and reset as in the transistor benches
  initial begin
    clk = 1'b0;
    #500;
    forever #500 clk = ~clk;
  end

  initial begin
    resetn = 1'bx;
    #1 resetn = 1'b0;
    #299 resetn = 1'b1;
  end

  initial begin
    selecthigh  = 1'b1;
    searchstart = 1'b0;
    #0;
    fork
      if (fall_ns > 0.0) #(fall_ns) selecthigh = 1'b0;
      if (rise_ns > 0.0) #(rise_ns) selecthigh = 1'b1;
      if (start_ns > 0.0) #(start_ns) searchstart = 1'b1;
    join
  end

  // ==========================================================================
  // Record
  // ==========================================================================

  task automatic record;
    $fdisplay(file, "%.6e %.7f %0d %0d %0d", $realtime * 1e-9, vddint, selecthigh === 1'b1, dut.level === 1'b1,
              dut.strobe === 1'b1);
  endtask

  always @(vddint)
    record();

  initial begin
    #(stop_ns);
    record();
    $fclose(file);
    $display("code = %b", dropcode);
    $display("raise_code = %b", raisecode);
    $display("done = %b", done);
    $finish;
  end

endmodule
