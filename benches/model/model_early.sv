// model_early -- calibration against an early release of rst_n, on the real-number model with the
// controller, in Icarus: NREL channels side by side in one run, each with its own release.
//
// Each channel is the controller with the model, from the supplies' start at t = 0 (the model's pixel
// climb, PIX_RISE_* and PIX_SLEW_V_PER_S / PIX_TAIL_V from params.svh, counts time from there), as the
// transistor bench benches/early.sp runs one: rst_n rises at trel + 1 ns (the middle of the fixture's
// 2 ns edge from trel), the photodiode draws 4 nA through power-up and calibration (a lit scene) and
// nothing from trel + 6.205 us (the middle of its 10 ns ramp), and one start pulse (100 ns) at
// trel + 7 us gives one dark frame. The clock has the fixture's phase (10 MHz, rising edges at
// 1 ns + k * 100 ns), shared by the channels. The model's parameters come from params.svh on the
// include path (iverilog -I <folder>); no noise is drawn (NOISE_OUT_V stays 0), as in a transient.
//
// Parameter NREL (iverilog -Pmodel_early.NREL=<n>): the number of channels; the release file must
// hold exactly that many lines.
// Plusargs:
//   +releases=<file>   trel of each channel in ns, one a line (the fixture's trst: 11020 at the
//                      channel's power-up timing)
// Printed lines (read by arclume/model_records.py), one a channel:
//   early <j> trel_ns <t> code <c> sat <0|1> err <0|1> pretrim_mv <p> dark_mv <OUT - VREF of the dark
//   frame, 400 ns after its S2 closes>
// and "model_early: done <n> releases at <t> ns". An error ends with $fatal (exit 1).
`timescale 1ns/1ps

module model_early #(parameter integer NREL = 1);
  localparam real IPH_LIT_A   = 4.0e-9;
  localparam real DARK_AT_NS  = 6505.0;    // photocurrent off, after trel
  localparam real START_AT_NS = 7000.0;    // the dark frame's start pulse, after trel
  localparam real START_W_NS  = 100.0;
  localparam real VALID_NS    = 400.0;
  localparam real RUN_NS      = 21000.0;   // from the latest trel: the dark frame is read by ~19.8 us

  logic clk = 1'b0;
  initial begin
    #1.0;
    forever #50.0 clk = ~clk;
  end

  // --- the releases --------------------------------------------------------------------------------
  real    trel_ns [0:NREL-1];
  real    t_last = 0.0;
  integer n_rel = 0, fd, got;
  real    a;
  reg [8*512-1:0] path;
  logic   loaded = 1'b0;

  initial begin
    if (!$value$plusargs("releases=%s", path)) $fatal(1, "model_early: error: no +releases=<file>");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model_early: error: cannot open the release file");
    while (!$feof(fd)) begin
      got = $fscanf(fd, "%f\n", a);
      if (got <= 0) break;
      if (n_rel == NREL) $fatal(1, "model_early: error: more than NREL = %0d releases", NREL);
      if (a <= 0.0) $fatal(1, "model_early: error: release %0d at %0.3f ns", n_rel, a);
      trel_ns[n_rel] = a;
      if (a > t_last) t_last = a;
      n_rel = n_rel + 1;
    end
    $fclose(fd);
    if (n_rel != NREL) $fatal(1, "model_early: error: %0d releases in the file, NREL = %0d", n_rel, NREL);
    loaded = 1'b1;
  end

  integer n_read = 0;
  initial begin : stop
    wait (loaded);
    #(t_last + RUN_NS);
    if (n_read != NREL) $fatal(1, "model_early: error: %0d of %0d channels read", n_read, NREL);
    $display("model_early: done %0d releases at %0.1f ns", NREL, $realtime);
    $finish;
  end

  // --- the channels --------------------------------------------------------------------------------
  for (genvar j = 0; j < NREL; j++) begin : ch
    logic rst_n = 1'b0, start = 1'b0;
    real  iph_a = IPH_LIT_A;
    wire  rst_pix, sel, clamp, s1, s2, s3, latch, half, g4, cmp_en, cal_done, cal_sat, cal_err, cmp;
    wire [5:0] trim;
    real  out_v;

    arclume_ctrl ctrl (.clk, .rst_n, .start, .cal(1'b0), .gain4(1'b0), .tint(14'd100), .cmp, .rst_pix,
                       .sel, .clamp, .s1, .s2, .s3, .latch, .trim, .half, .g4, .cmp_en, .cal_done, .cal_sat,
                       .cal_err);

    arclume_channel_model #(
`include "params.svh"
    ) chan (.iph_a, .rst_pix, .sel, .clamp, .s1, .s2, .s3, .latch, .trim, .half, .g4, .cmp_en, .cmp,
           .out_v);

    initial begin : stimulus
      wait (loaded);
      #(trel_ns[j] + 1.0 - $realtime) rst_n = 1'b1;
      #(DARK_AT_NS - 1.0) iph_a = 0.0;
      #(START_AT_NS + 1.0 - DARK_AT_NS) start = 1'b1;
      #(START_W_NS) start = 1'b0;
    end

    // the calibration as it ends, and the pre-trim reading (code 32, half at rest)
    int   code_c = -1, sat_c = -1, err_c = -1;
    real  pretrim_mv = 0.0;
    logic pretrim_read = 1'b0;
    always @(posedge s2) if (!cal_done && !pretrim_read) begin
      pretrim_read = 1'b1;
      #250.0 pretrim_mv = 1.0e3 * (out_v - chan.VREF_V);
    end
    always @(posedge cal_done) begin
      #(VALID_NS);
      code_c = trim; sat_c = cal_sat; err_c = cal_err;
    end

    // the dark frame: its S2 closing after cal_done, read 400 ns later
    logic frame_read = 1'b0;
    always @(posedge s2) if (cal_done && !frame_read) begin
      frame_read = 1'b1;
      #(VALID_NS);
      if (code_c < 0) $fatal(1, "model_early: error: channel %0d: a frame before the calibration's reading", j);
      $display("early %0d trel_ns %0.3f code %0d sat %0d err %0d pretrim_mv %0.4f dark_mv %0.4f", j,
               trel_ns[j], code_c, sat_c, err_c, pretrim_mv, 1.0e3 * (out_v - chan.VREF_V));
      n_read = n_read + 1;
    end
  end
endmodule
