// model_residual -- the residual offset after calibration over many channels, on the real-number
// model with the controller, in one Icarus run.
//
// Each channel is one line of a draw file: the model's mismatch terms (comparator offset, pre-trim
// offset, the six trim bits' weights) and the seed of its frozen noise. Before each calibration, with
// rst_n low, the bench writes them into the model's variables through hierarchical names, clears the
// comparator's last decision (a fresh channel), then releases rst_n between clock edges; the
// controller runs the whole calibration (search and check transfer) on the model. The noise of each
// transfer (noise_out_v rms at OUT, one draw each time S3 opens, design review R8) is the same for
// every channel; the first release is at the fixture's power-up timing (11.021 us), the next ones
// 200 ns after the previous calibration's reading, with the front end settled.
// The model's parameters come from params.svh on the include path (iverilog -I <folder>).
//
// Plusargs:
//   +draws=<file>       one channel a line: k cmp_offset_v out_offset_v w0 w1 w2 w3 w4 w5 seed
//                       (volts, and the weights in trim steps); at most 20000 lines
//   +noise_out_v=<V>    rms of the noise frozen into each transfer, at OUT
//   +n=<count>          run the first count channels of the file (default: all)
// Printed lines (read by arclume/model_records.py), one a channel:
//   chan <k> code <c> sat <0|1> err <0|1> pretrim_mv <p> residual_mv <r> read_mv <m>
//     pretrim_mv   OUT - VREF at code 32, half unit at rest, 250 ns after S2 first closes, without the
//                  search transfer's frozen noise (what a noiseless transient reads)
//     residual_mv  OUT - VREF 400 ns after cal_done with the final code, without the check transfer's
//                  frozen noise: the column's offset that every later frame carries (signed)
//     read_mv      the same reading with that transfer's noise in it
// and at the end "model_residual: done <n> channels at <t> ns". An error ends with $fatal (exit 1).
`timescale 1ns/1ps

module model_residual;
  localparam real    TRST_NS   = 11020.0;   // the fixture's trst: the first release
  localparam real    VALID_NS  = 400.0;     // output valid after S2 closes
  localparam real    LOW_NS    = 200.0;     // rst_n low between two channels
  localparam real    CAL_MAX_NS = 20000.0;  // a calibration takes 6 us; longer is an error
  localparam integer NMAX      = 20000;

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

  // --- the draws ---------------------------------------------------------------------------------
  real    d_cmp [0:NMAX-1], d_out [0:NMAX-1];
  real    d_w0 [0:NMAX-1], d_w1 [0:NMAX-1], d_w2 [0:NMAX-1], d_w3 [0:NMAX-1], d_w4 [0:NMAX-1],
          d_w5 [0:NMAX-1];
  integer d_seed [0:NMAX-1];
  integer n_ch = 0, n_run = -1;
  real    noise_v = -1.0;
  reg [8*512-1:0] path;
  integer fd, got, k_in, s_in;
  real c_in, o_in, w0, w1, w2, w3, w4, w5;
  logic loaded = 1'b0;

  initial begin
    if (!$value$plusargs("draws=%s", path)) $fatal(1, "model_residual: error: no +draws=<file>");
    if (!$value$plusargs("noise_out_v=%f", noise_v) || noise_v < 0.0)
      $fatal(1, "model_residual: error: no +noise_out_v=<V> (rms, not negative)");
    if (!$value$plusargs("n=%d", n_run)) n_run = -1;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model_residual: error: cannot open the draw file");
    while (!$feof(fd)) begin
      got = $fscanf(fd, "%d %f %f %f %f %f %f %f %f %d\n", k_in, c_in, o_in, w0, w1, w2, w3, w4, w5,
                    s_in);
      if (got <= 0) break;
      if (got != 10) $fatal(1, "model_residual: error: draw line %0d has %0d fields, not 10", n_ch, got);
      if (k_in != n_ch) $fatal(1, "model_residual: error: draw line %0d is numbered %0d", n_ch, k_in);
      if (n_ch == NMAX) $fatal(1, "model_residual: error: more than %0d draws", NMAX);
      d_cmp[n_ch] = c_in; d_out[n_ch] = o_in; d_seed[n_ch] = s_in;
      d_w0[n_ch] = w0; d_w1[n_ch] = w1; d_w2[n_ch] = w2; d_w3[n_ch] = w3; d_w4[n_ch] = w4; d_w5[n_ch] = w5;
      n_ch = n_ch + 1;
    end
    $fclose(fd);
    if (n_run < 0) n_run = n_ch;
    if (n_run == 0 || n_run > n_ch)
      $fatal(1, "model_residual: error: %0d channels asked, %0d drawn", n_run, n_ch);
    loaded = 1'b1;
  end

  // --- the pre-trim reading of the calibration in progress ----------------------------------------
  real  pretrim_mv = 0.0;
  logic pretrim_read = 1'b0;
  always @(posedge s2) if (!cal_done && !pretrim_read) begin
    pretrim_read = 1'b1;
    #250.0 pretrim_mv = 1.0e3 * (out_v - chan.VREF_V - chan.n_frozen);
  end

  // --- one calibration a channel ---------------------------------------------------------------------
  integer ch_now = -1;       // the channel whose calibration runs (for the watchdog)
  initial begin : channels
    integer k;
    wait (loaded);
    #(TRST_NS - 200.0);   // the model's own initial values are set at time 0; these come later
    for (k = 0; k < n_run; k = k + 1) begin
      chan.cmp_offset_v = d_cmp[k];
      chan.out_offset_v = d_out[k];
      chan.trim_w_lsb[0] = d_w0[k]; chan.trim_w_lsb[1] = d_w1[k]; chan.trim_w_lsb[2] = d_w2[k];
      chan.trim_w_lsb[3] = d_w3[k]; chan.trim_w_lsb[4] = d_w4[k]; chan.trim_w_lsb[5] = d_w5[k];
      chan.noise_out_v = noise_v;
      chan.seed = d_seed[k];
      chan.decision = 1'b0;
      pretrim_read = 1'b0;
      if (k == 0) #(TRST_NS + 1.0 - $realtime);
      else begin
        @(posedge clk);
        #20.0;
      end
      rst_n = 1'b1;
      ch_now = k;
      wait (cal_done);
      #(VALID_NS);
      $display("chan %0d code %0d sat %0d err %0d pretrim_mv %0.5f residual_mv %0.5f read_mv %0.5f",
               k, trim, cal_sat, cal_err, pretrim_mv,
               1.0e3 * (out_v - chan.VREF_V - chan.n_frozen), 1.0e3 * (out_v - chan.VREF_V));
      rst_n = 1'b0;
      #(LOW_NS);
    end
    $display("model_residual: done %0d channels at %0.1f ns", n_run, $realtime);
    $finish;
  end

  // a calibration that never ends: the same channel still running CAL_MAX_NS later
  initial begin : watchdog
    integer seen;
    wait (loaded);
    forever begin
      seen = ch_now;
      #(CAL_MAX_NS);
      if (seen >= 0 && ch_now == seen && rst_n && !cal_done)
        $fatal(1, "model_residual: error: channel %0d: no cal_done within %0.0f ns", seen, CAL_MAX_NS);
    end
  end
endmodule
