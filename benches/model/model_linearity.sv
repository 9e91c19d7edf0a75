// model_linearity -- OUT against charge on the real-number model with the controller, in Icarus.
//
// One calibration, dark, at the fixture's power-up timing (rst_n rises 11.021 us after the supplies
// start: the fixture's 2 ns edge from trst = 11.02 us crosses half of DVDD there), then one frame for
// each charge of a list, as the range bench (benches/range.sp) runs its twelve: start pulses every
// 13 us from 18.02 us, the photocurrent of frame k (charge / 10 us, the integration window) stepped in
// 15 ns before its start pulse, while the pixel is still in reset, and held through the frame. The
// clock has the fixture's phase (10 MHz, rising edges at 1 ns + k * 100 ns).
// The model's parameters come from params.svh on the include path (iverilog -I <folder>), as the
// model bench (arclume/bench/model.py) writes it at one corner.
//
// Plusargs:
//   +charges=<file>   the frames' charges in fC, one a line, in the order the frames run (at most 4096)
// Printed lines (read by arclume/model_records.py):
//   cal <t_ns> code <c> sat <0|1> err <0|1> residual_mv <OUT - VREF 400 ns after cal_done>
//   frame <k> q_set_fc <charge asked> q_fc <charge from clamp open to S3 open> out_v <OUT 400 ns after S2 closes>
//   model_linearity: done <frames> frames at <t> ns
// An error prints "model_linearity: error: ..." and ends with $fatal (vvp exits 1).
`timescale 1ns/1ps

module model_linearity;
  localparam real    TRST_NS      = 11020.0;   // the fixture's trst
  localparam real    FIRST_NS     = 18020.0;   // the range bench's first start pulse
  localparam real    PERIOD_NS    = 13000.0;   // and its pitch
  localparam real    START_W_NS   = 100.0;
  localparam real    IPH_LEAD_NS  = 15.0;      // photocurrent steps this long before the start pulse
  localparam real    T_INT_S      = 10.0e-6;   // integration window: clamp open to S3 open
  localparam real    VALID_NS     = 400.0;     // output valid after S2 closes
  localparam integer NMAX         = 4096;

  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  real  iph_a = 0.0;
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

  initial begin
    #1.0;
    forever #50.0 clk = ~clk;
  end

  // --- the list of charges ------------------------------------------------------------------------
  real    q_set [0:NMAX-1];
  integer n_q = 0;
  reg [8*512-1:0] path;
  integer fd, got;
  real a;
  logic loaded = 1'b0;

  initial begin
    if (!$value$plusargs("charges=%s", path)) begin
      $fatal(1, "model_linearity: error: no +charges=<file>");
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $fatal(1, "model_linearity: error: cannot open the charge list");
    end
    while (!$feof(fd)) begin
      got = $fscanf(fd, "%f", a);
      if (got != 1) break;
      if (n_q == NMAX) begin
        $fatal(1, "model_linearity: error: more than %0d charges", NMAX);
      end
      q_set[n_q] = a; n_q = n_q + 1;
    end
    $fclose(fd);
    if (n_q == 0) begin
      $fatal(1, "model_linearity: error: the charge list is empty");
    end
    loaded = 1'b1;
  end

  initial begin : reset_release
    wait (loaded);
    #(TRST_NS + 1.0) rst_n = 1'b1;
  end

  // start pulses and the photocurrent of each frame
  initial begin : frames_in
    integer k;
    wait (loaded);
    for (k = 0; k < n_q; k = k + 1) begin
      #(FIRST_NS + k * PERIOD_NS - IPH_LEAD_NS - $realtime) iph_a = q_set[k] * 1.0e-15 / T_INT_S;
      #(IPH_LEAD_NS + 1.0) start = 1'b1;
      #(START_W_NS) start = 1'b0;
    end
  end

  // --- readings, as benches/model/model_run.sv takes them (the charge: charge_window.sv) ------------
  real q_win;
  charge_window window (.iph_a, .clamp, .s3, .armed(cal_done), .q_c(q_win));

  integer frame_k = 0;
  always @(posedge s2) if (cal_done) begin
    real q;
    q = q_win;
    #(VALID_NS);
    $display("frame %0d q_set_fc %0.6f q_fc %0.6f out_v %0.7f", frame_k, q_set[frame_k],
             q * 1.0e15, out_v);
    frame_k = frame_k + 1;
    if (frame_k == n_q) begin
      $display("model_linearity: done %0d frames at %0.1f ns", frame_k, $realtime);
      $finish;
    end
  end

  always @(posedge cal_done) begin
    #(VALID_NS);
    $display("cal %0.3f code %0d sat %0d err %0d residual_mv %0.4f", $realtime - VALID_NS, trim,
             cal_sat, cal_err, 1.0e3 * (out_v - chan.VREF_V));
  end

  // a frame that never ends is an error, not a short record
  initial begin : watchdog
    wait (loaded);
    #(FIRST_NS + (n_q + 2) * PERIOD_NS);
    $fatal(1, "model_linearity: error: %0d of %0d frames read by %0.1f ns", frame_k, n_q, $realtime);
  end
endmodule
