// model_run -- the controller with the real-number channel model on a stimulus file, in Icarus.
//
// The model bench (arclume/bench/model.py) runs this on the stimulus of its whole-path transistor run:
// the same clock phase (10 MHz, rising edges at 1 ns + k * 100 ns, as the fixture's 2 ns edge crosses
// half of DVDD), rst_n released at the same time, the same start pulses and the same photocurrent.
// The model's parameters come from params.svh in the run folder (iverilog -I <run folder>), a list of
// named overrides that the model bench writes from its block simulations.
//
// Stimulus file (+stim=<path>), one item a line, times in ns:
//   trst <t>          rst_n rises at t (the fixture's PWL starts its 2 ns edge at t)
//   start <t> <w>     a start pulse from t, w long
//   iph <t> <i>       the photocurrent becomes i (A) at t (the middle of the transistor bench's edge)
//   gain4 <0|1>       the gain4 pin, held from time 0 (the x4 gain; the power-up calibration takes it)
//   stop <t>          end of the run
// Printed lines (read by the model bench):
//   cal <t_ns> code <c> sat <0|1> err <0|1> residual_mv <OUT - VREF 400 ns after cal_done>
//   pretrim_mv <OUT - VREF before the half unit drops>
//   frame <k> t_s2_ns <t> q_fc <charge from clamp open to S3 open> out_v <OUT 400 ns after S2 closes>
`timescale 1ns/1ps

module model_run;
  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, gain4 = 1'b0;
  real  iph_a = 0.0;
  wire  rst_pix, sel, clamp, s1, s2, s3, latch, half, g4, cmp_en, cal_done, cal_sat, cal_err, cmp;
  wire [5:0] trim;
  real  out_v;

  arclume_ctrl ctrl (.clk, .rst_n, .start, .cal(1'b0), .gain4, .tint(14'd100), .cmp, .rst_pix,
                     .sel, .clamp, .s1, .s2, .s3, .latch, .trim, .half, .g4, .cmp_en, .cal_done, .cal_sat,
                     .cal_err);

  arclume_channel_model #(
`include "params.svh"
  ) chan (.iph_a, .rst_pix, .sel, .clamp, .s1, .s2, .s3, .latch, .trim, .half, .g4, .cmp_en, .cmp,
           .out_v);

  localparam real VALID_NS = 400.0;   // output valid after S2 closes (the transistor benches' reading)

  initial begin
    #1.0;
    forever #50.0 clk = ~clk;
  end

  // --- the stimulus file ---------------------------------------------------------------------------
  // Read into lists first; one process for each kind of event walks its list in time order.
  localparam integer NMAX = 4096;
  real    t_start [0:NMAX-1], w_start [0:NMAX-1], t_iph [0:NMAX-1], v_iph [0:NMAX-1];
  integer n_start = 0, n_iph = 0;
  real    t_rst = -1.0, t_stop = -1.0;
  reg [8*512-1:0] path;
  reg [8*16-1:0]  kind;
  integer fd, n;
  real a, b;
  logic loaded = 1'b0;

  task automatic fail(input reg [8*200-1:0] what);
    $display("model_run: error: %0s", what);
    $finish(1);
  endtask

  initial begin
    if (!$value$plusargs("stim=%s", path)) fail("no +stim=<file>");
    fd = $fopen(path, "r");
    if (fd == 0) fail("cannot open the stimulus file");
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%s", kind);
      if (n != 1) break;
      if (kind == "trst") begin
        if ($fscanf(fd, "%f", a) != 1) fail("trst without a time");
        t_rst = a;
      end else if (kind == "start") begin
        if ($fscanf(fd, "%f %f", a, b) != 2) fail("start without time and width");
        if (n_start > 0 && a <= t_start[n_start - 1]) fail("start pulses out of order");
        t_start[n_start] = a; w_start[n_start] = b; n_start = n_start + 1;
      end else if (kind == "iph") begin
        if ($fscanf(fd, "%f %f", a, b) != 2) fail("iph without time and current");
        if (n_iph > 0 && a < t_iph[n_iph - 1]) fail("photocurrent steps out of order");
        t_iph[n_iph] = a; v_iph[n_iph] = b; n_iph = n_iph + 1;
      end else if (kind == "gain4") begin
        if ($fscanf(fd, "%f", a) != 1 || (a != 0.0 && a != 1.0)) fail("gain4 without 0 or 1");
        gain4 = (a == 1.0);
      end else if (kind == "stop") begin
        if ($fscanf(fd, "%f", a) != 1) fail("stop without a time");
        t_stop = a;
      end else fail("unknown item in the stimulus file");
    end
    $fclose(fd);
    if (t_stop <= 0.0) fail("no stop time in the stimulus file");
    if (t_rst < 0.0) fail("no trst in the stimulus file");
    loaded = 1'b1;
    #(t_stop);
    $display("model_run: done at %0.1f ns", $realtime);
    $finish;
  end

  initial begin : reset_release
    wait (loaded);
    #(t_rst + 1.0) rst_n = 1'b1;
  end
  initial begin : start_pulses
    integer k;
    wait (loaded);
    for (k = 0; k < n_start; k = k + 1) begin
      #(t_start[k] + 1.0 - $realtime) start = 1'b1;
      #(w_start[k]) start = 1'b0;
    end
  end
  initial begin : photocurrent
    integer k;
    wait (loaded);
    for (k = 0; k < n_iph; k = k + 1) begin
      #(t_iph[k] - $realtime) iph_a = v_iph[k];
    end
  end

  // --- readings ------------------------------------------------------------------------------------
  // charge from the clamp's opening to S3's, as the transistor benches measure it (charge_window.sv)
  real q_win;
  charge_window window (.iph_a, .clamp, .s3, .armed(cal_done), .q_c(q_win));

  integer frame_k = 0;
  always @(posedge s2) if (cal_done) begin
    real q;
    q = q_win;
    #(VALID_NS);
    $display("frame %0d t_s2_ns %0.3f q_fc %0.6f out_v %0.7f", frame_k, $realtime - VALID_NS,
             q * 1.0e15, out_v);
    frame_k = frame_k + 1;
  end

  // the pre-trim offset: code 32, half unit at rest, 250 ns after S2's first closing (it drops at 300)
  logic pretrim_read = 1'b0;
  always @(posedge s2) if (!cal_done && !pretrim_read) begin
    pretrim_read = 1'b1;
    #250.0 $display("pretrim_mv %0.4f", 1.0e3 * (out_v - chan.VREF_V));
  end

  always @(posedge cal_done) begin
    #(VALID_NS);
    $display("cal %0.3f code %0d sat %0d err %0d residual_mv %0.4f", $realtime - VALID_NS, trim,
             cal_sat, cal_err, 1.0e3 * (out_v - chan.VREF_V));
  end
endmodule
