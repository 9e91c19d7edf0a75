// arclume_ctrl -- sequencer, start-up and on-demand offset search, exposure and gain mode of one
// arclume readout channel.
//
// sky130_fd_sc_hd at 1.8 V, 10 MHz (cycle = 100 ns). Every output is a flip-flop. rst_n resets
// asynchronously to the reset state; its release passes a two-stage synchroniser, and the cycle
// numbers below count clock edges from the first edge after the release (edge 0; the synchroniser
// holds edges 0 and 1 in the reset state, which the table asks for anyway).
//
// Pins. start (a frame) is synchronous to clk, as tint is; cal (a calibration) and gain4 (the x4
// gain asked) are asynchronous and each passes a two-stage synchroniser, so that a change reaches the
// logic 2 to 3 edges after it; a cal pulse must stay high, and low between pulses, for two cycles.
// A request is a rising edge of start or cal seen after rst_n's release: a pin already high at the
// first edge after the release makes none (it must fall and rise again).
//
// Reset state (rst_n low; the switches' state of the first cycles of every calibration and frame):
//   rst_pix=1 sel=1 clamp=1 s1=1 s3=1 s2=0 latch=0 trim=32 half=1
//   g4=0 cmp_en=0 cal_done=0 cal_sat=0 cal_err=0; no request pending
//
// Calibration (cycle = edge number after the release of rst_n, or after the edge that begins a
// calibration on demand; outputs change at that edge). Both run this one table:
//   0-17    reset state: pixel and column settle, the clamp samples with the pixel in reset;
//           cmp_en = 1 from cycle 0 (to cycle 63): the comparator wakes 2.6 us before its first latch
//   2       g4 = gain4 (synchronised): the gain of this calibration and of every frame after it
//           (the clamp's reference and the second C1 bank settle while the clamp is closed)
//   18      clamp opens                      (rst_pix stays closed through the whole calibration:
//   19      S3 opens                          a lit detector must not integrate between clamp and
//   20      S1 opens                          S3, or its charge would be trimmed away as offset)
//   21      S2 closes, trim = 32, half = 1   (pre-trim offset readable from cycle 24)
//   24      half = 0: OUT rises half a step, so the search ends on the nearer code
//   26+3k   latch = 1 for one cycle, k = 0..5; bit 5-k is decided at the end of that cycle:
//   27+3k   keep the bit if cmp = 1 (OUT(trial) > VREF), apply the next trial (2 cycles to settle)
//   42      bit 0 decided: the search's code c is kept. The check transfer starts in the reset state.
//
// Check transfer: a front end still moving while the calibration samples it (the pixel climbing to its
// reset level after a short rst_n) adds an error in proportion to the clamp-to-S3 interval. The check
// repeats the transfer with four times the search's interval (4 cycles, not 1) and tests the code's
// neighbours: a settled front end gives the same OUT(code) as the search saw, so OUT(c-1) lies at least
// one step above VREF and OUT(c+2) one step below it; a moving one fails one of the two tests as soon
// as the three extra cycles have moved OUT by more than that step (doc/notes/early-reset-check.md).
//   42-47   reset state (trim at rest), the amplifier reset, B re-clamped: S1's closing at 42 shares
//           C1's plate, held at VBIAS through the search, onto B, and the clamp and the column settle
//           B with a time constant of 110-125 ns at ss, 85 C; six cycles leave it within 0.1 mV of
//           the clamp's reference as the clamp opens (doc/notes/check-reclamp.md)
//   48      clamp opens
//   52      S3 opens (4 cycles after the clamp)
//   53      S1 opens
//   54      S2 closes with trim = c-1, half = 0
//   57      latch: check A, cmp must be 1 (OUT(c-1) > VREF); not made when c = 0
//   58      trim = c+2 (half stays 0): three cycles to settle before check B, as check A has from
//           S2's closing (with two, OUT(c+2) in x4 was still falling at the latch for one mismatch
//           seed and raised a false cal_err: doc/notes/x4-check-false-flag.md)
//   61      latch: check B, cmp must be 0 (OUT(c+2) < VREF); not made when c > 61
//   62      idle (half = 1, clamp = 1, S2 holds with the code c),
//           cal_sat if the search ended at 0 or 63 (offset beyond the +-62 mV of the trim),
//           cal_err if a check failed (the front end moved: release rst_n later and calibrate again),
//           cal_done = 1 unless a cal request came in since this calibration began or gain4 differs
//           from g4. The power-up calibration thus ends 63 edges after rst_n's release, one on demand
//           62 edges after the edge that began it (cycle 0). A request held pending begins at 63.
//   67      cmp_en = 0 (SLEEP_CYCLES = 5 after cal_done's edge), unless a calibration runs again: the
//           comparator's input pair lets go of OUT as its tail is cut, a kick of 1-2 mV at OUT that
//           decays over microseconds (benches/sleep.sp); sleeping once OUT has been valid 400 ns keeps
//           that kick off the calibrated level as it is read. A frame begun at 63 has it in its reset
//           state.
//
// Idle (after calibration and after each frame): rst_pix=1 clamp=1 s1=0 s3=0 s2=1 trim=code half=1
// cmp_en=0 (from the fifth idle cycle after a calibration): S2 holds OUT; the comparator sleeps.
//
// Frame (N = tint taken into [10, 10000]: values below 10 give 10, above 10000 give 10000; tint is
// read at the edge of frame cycle 0, the edge that begins the frame; H = HOLD_CYCLES = 7):
//   0-4               reset state
//   5..H+4            rst_pix opens, the clamp stays closed H cycles, 0.7 us (CDS takes the reset
//                     level once the CTIA has settled the reset switch's release, tau 0.28 us at tt,
//                     and has mostly taken up the light's ramp; a glint climbs at most the CTIA's
//                     slew times 0.7 us before the clamp opens: doc/notes/overexposure-glint.md)
//   H+5..H+N+4        clamp opens (cycle 12): integrate N cycles (N = 100: 10 us)
//   H+N+5             S3 opens (N+12)
//   H+N+6             S1 opens (N+13)
//   H+N+7             S2 closes with trim = code (N+14; OUT valid 400 ns later, from N+18)
//   H+N+8 on          idle (N+15; rst_pix=1, clamp=1; S2 holds OUT until the next frame or
//                     calibration)
//   H+N+15            the earliest cycle 0 of the next frame or calibration (N+22): requests seen up
//                     to here wait (READ_CYCLES = 8 after S2 closes: OUT valid 400 ns, then held at
//                     least 400 ns for the next stage), so frames begin at most every N + 22 cycles
// With N = 100: S3 at 112, S1 113, S2 114, idle from 115, next from 122.
//
// Requests (rising edges of start and cal):
//   idle         cal begins a calibration, start a frame, at the edge that sees it (cycle 0);
//                both at once: the calibration, and the start is held pending
//   calibration  a cal or a start is held pending (power-up or on demand)
//   frame        a cal or a start is held pending; a start seen after the frame's last edge
//                (frame cycle N+21, in idle) begins its frame at N+22 all the same
//   pending      runs at the first edge of idle (one idle cycle after a calibration or a frame):
//                a pending cal before a pending start; more edges of one pin while its request
//                is pending merge into it; rst_n clears both
// cal_done = 0 from the edge where a cal request is seen until that calibration's cycle 62, and
// while the synchronised gain4 differs from g4 (g4 changes only at cycle 2 of a calibration).
// cal_sat and cal_err describe the last calibration; each calibration clears them at its cycle 0.
`timescale 1ns/1ps

module arclume_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,      // a frame on its rising edge (synchronous to clk)
    input  logic        cal,        // a calibration on its rising edge (asynchronous)
    input  logic        gain4,      // x4 gain asked, taken at the next calibration (asynchronous)
    input  logic [13:0] tint,       // exposure in cycles, read as a frame begins (synchronous)
    input  logic        cmp,        // 1 when OUT > VREF, held by the comparator until its next latch
    output logic        rst_pix,
    output logic        sel,
    output logic        clamp,
    output logic        s1,
    output logic        s2,
    output logic        s3,
    output logic        latch,
    output logic [5:0]  trim,
    output logic        half,
    output logic        g4,         // x4 gain: second C1 bank and the clamp's reference VCDS4
    output logic        cmp_en,     // comparator awake
    output logic        cal_done,
    output logic        cal_sat,
    output logic        cal_err
);

  localparam logic [1:0] CAL = 2'd0, IDLE = 2'd1, FRAME = 2'd2;
  localparam logic [5:0] REST = 6'd32;         // code of the trim plates at rest

  // The frame's steps (t counts them; it holds at F_CLAMP for the N cycles of the exposure).
  localparam int          RST_CYCLES  = 5;     // reset state at a frame's start
  localparam int          HOLD_CYCLES = 7;     // pixel reset open to clamp open (0.7 us)
  localparam int          SLEEP_CYCLES = 5;    // cycles the comparator stays awake after cal_done's edge
  localparam int          READ_CYCLES = 8;     // S2 closing to the earliest next frame or calibration
  localparam logic [13:0] TINT_MIN = 14'd10, TINT_MAX = 14'd10000;
  localparam logic [5:0]  F_OPEN  = 6'(RST_CYCLES);                // pixel reset opens
  localparam logic [5:0]  F_CLAMP = 6'(RST_CYCLES + HOLD_CYCLES);  // clamp opens
  localparam logic [5:0]  F_S3    = F_CLAMP + 6'd1;                // S3 opens
  localparam logic [5:0]  F_S1    = F_CLAMP + 6'd2;                // S1 opens
  localparam logic [5:0]  F_S2    = F_CLAMP + 6'd3;                // S2 closes
  localparam logic [5:0]  F_IDLE  = F_CLAMP + 6'd4;                // idle outputs
  localparam logic [5:0]  F_END   = F_S2 + 6'(READ_CYCLES) - 6'd2;  // last step: one idle cycle follows

  // The check transfer's steps (calibration cycles), from its reset state at 42.
  localparam int          RECLAMP_CYCLES = 6;  // reset state: B re-clamped after S1's share
  localparam logic [5:0]  C_CLAMP   = 6'd42 + 6'(RECLAMP_CYCLES);  // clamp opens
  localparam logic [5:0]  C_S3      = C_CLAMP + 6'd4;               // S3 opens: 4x the search's interval
  localparam logic [5:0]  C_S1      = C_S3 + 6'd1;                  // S1 opens
  localparam logic [5:0]  C_S2      = C_S3 + 6'd2;                  // S2 closes with c-1
  localparam logic [5:0]  C_LATCH_A = C_S2 + 6'd3;                  // check A
  localparam logic [5:0]  C_TRIM_B  = C_LATCH_A + 6'd1;             // c+2 applied
  localparam logic [5:0]  C_LATCH_B = C_TRIM_B + 6'd3;              // check B; idle from the next cycle

  // Release of rst_n, synchronised to clk (assertion stays asynchronous).
  logic [1:0] rsync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rsync <= 2'b00;
    else        rsync <= {rsync[0], 1'b1};
  wire run = rsync[1];

  // The request pins: cal and gain4 through two stages each, then cal's rising edge; start's rising
  // edge. Reset high, so that a pin high at the first edge after the release makes no request.
  logic [1:0] cal_sync, g4_sync;
  logic       cal_q, start_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cal_sync <= 2'b11; cal_q <= 1'b1; g4_sync <= 2'b00; start_q <= 1'b1;
    end else begin
      cal_sync <= {cal_sync[0], cal}; cal_q <= cal_sync[1];
      g4_sync <= {g4_sync[0], gain4}; start_q <= start;
    end
  wire cal_rise   = cal_sync[1] & ~cal_q;
  wire start_rise = start & ~start_q;
  wire gain4_s    = g4_sync[1];

  logic [1:0]  mode;
  logic [5:0]  t;           // cycle number within a calibration; step within a frame
  logic [13:0] n_int;       // exposure cycles still to run in a frame
  logic [5:0]  code;        // search register; after calibration, the trim code
  logic [5:0]  bit_mask;    // the bit on trial (one-hot)
  logic        check_ok;    // check A's result, until check B is made
  logic        cal_pend, start_pend;
  logic [2:0]  awake;       // idle cycles left before the comparator sleeps

  // The switches and trim of one cycle, as the tables above give them, from that cycle's mode, step
  // and search register: {rst_pix, clamp, s1, s3, s2, latch, half, trim}.
  function automatic logic [12:0] table_out(input logic [1:0] m, input logic [5:0] tt, input logic [5:0] c);
    logic       rp, cl, a1, a3, a2, la, hf;
    logic [5:0] tr;
    // reset state
    rp = 1'b1; cl = 1'b1; a1 = 1'b1; a3 = 1'b1; a2 = 1'b0; la = 1'b0; hf = 1'b1; tr = REST;
    case (m)
      CAL: begin
        if (tt < 6'd42) begin           // search transfer
          if (tt >= 6'd18) cl = 1'b0;
          if (tt >= 6'd19) a3 = 1'b0;
          if (tt >= 6'd20) a1 = 1'b0;
          if (tt >= 6'd21) begin a2 = 1'b1; tr = c; end
          if (tt >= 6'd24) hf = 1'b0;
        end else begin                  // check transfer, from the reset state at 42: c-1, then c+2
          if (tt >= C_CLAMP) cl = 1'b0;
          if (tt >= C_S3)    a3 = 1'b0;
          if (tt >= C_S1)    a1 = 1'b0;
          if (tt >= C_S2) begin
            a2 = 1'b1; hf = 1'b0;
            if (tt >= C_TRIM_B) tr = (c > 6'd61) ? 6'd63 : c + 6'd2;
            else                tr = (c == 6'd0) ? 6'd0 : c - 6'd1;
          end
        end
        case (tt)
          6'd26, 6'd29, 6'd32, 6'd35, 6'd38, 6'd41, C_LATCH_A, C_LATCH_B: la = 1'b1;
          default: ;
        endcase
      end
      FRAME: begin
        if (tt >= F_OPEN)  rp = 1'b0;
        if (tt >= F_CLAMP) cl = 1'b0;
        if (tt >= F_S3)    a3 = 1'b0;
        if (tt >= F_S1)    a1 = 1'b0;
        if (tt >= F_S2)    begin a2 = 1'b1; tr = c; end
        if (tt >= F_IDLE)  begin rp = 1'b1; cl = 1'b1; end   // idle from here
      end
      default: begin  // IDLE
        a1 = 1'b0; a3 = 1'b0; a2 = 1'b1; tr = c;
      end
    endcase
    return {rp, cl, a1, a3, a2, la, hf, tr};
  endfunction

  // the search's trial code after the decision on the bit on trial
  wire [5:0]  decided = (cmp ? code : (code & ~bit_mask)) | (bit_mask >> 1);
  wire [13:0] tint_in = (tint < TINT_MIN) ? TINT_MIN : (tint > TINT_MAX) ? TINT_MAX : tint;

  // Each edge: what ends this cycle (a decision, a step, a request), then the next cycle's outputs
  // from the table (every output a flip-flop).
  always_ff @(posedge clk or negedge rst_n) begin : seq
    logic [1:0]  mode_n;
    logic [5:0]  t_n, code_n, mask_n;
    logic [13:0] n_int_n;
    logic        check_ok_n, cal_pend_n, start_pend_n, sat_n, err_n, g4_n;
    logic [2:0]  awake_n;
    if (!rst_n) begin
      mode <= CAL; t <= 6'd1;  // edges 0 and 1 pass in the synchroniser; edge 2 is cycle 2
      n_int <= TINT_MIN; code <= REST; bit_mask <= 6'b100000; check_ok <= 1'b1;
      cal_pend <= 1'b0; start_pend <= 1'b0; awake <= 3'd0;
      rst_pix <= 1'b1; sel <= 1'b1; clamp <= 1'b1; s1 <= 1'b1; s2 <= 1'b0; s3 <= 1'b1;
      latch <= 1'b0; trim <= REST; half <= 1'b1; g4 <= 1'b0; cmp_en <= 1'b0;
      cal_done <= 1'b0; cal_sat <= 1'b0; cal_err <= 1'b0;
    end else begin
      mode_n = mode; t_n = t; n_int_n = n_int; code_n = code; mask_n = bit_mask;
      check_ok_n = check_ok; sat_n = cal_sat; err_n = cal_err; g4_n = g4;
      cal_pend_n = cal_pend | cal_rise;        // requests are held from the release on
      start_pend_n = start_pend | start_rise;
      if (run) begin
        case (mode)
          CAL: begin
            t_n = t + 6'd1;
            case (t)                           // the end of a latch cycle: the decision is in
              6'd26, 6'd29, 6'd32, 6'd35, 6'd38, 6'd41: begin code_n = decided; mask_n = bit_mask >> 1; end
              C_LATCH_A: check_ok_n = cmp || (code == 6'd0);       // check A: OUT(c-1) above VREF
              C_LATCH_B: begin                                     // check B: OUT(c+2) below VREF
                mode_n = IDLE;
                sat_n = (code == 6'd63) || (code == 6'd0);
                err_n = !(check_ok && (!cmp || code > 6'd61));
              end
              default: ;
            endcase
          end
          FRAME: begin
            t_n = t + 6'd1;
            if (t == F_CLAMP) begin            // the exposure: N cycles at this step
              n_int_n = n_int - 14'd1;
              if (n_int != 14'd1) t_n = t;
            end
            if (t == F_END) mode_n = IDLE;
          end
          default: begin                       // IDLE: a calibration first, then a frame
            if (cal_pend_n) begin
              mode_n = CAL; t_n = 6'd0; cal_pend_n = 1'b0;
              code_n = REST; mask_n = 6'b100000; check_ok_n = 1'b1; sat_n = 1'b0; err_n = 1'b0;
            end else if (start_pend_n) begin
              mode_n = FRAME; t_n = 6'd0; start_pend_n = 1'b0; n_int_n = tint_in;
            end
          end
        endcase
      end
      if (mode_n == CAL && t_n == 6'd2) g4_n = gain4_s;   // every calibration's cycle 2

      mode <= mode_n; t <= t_n; n_int <= n_int_n; code <= code_n; bit_mask <= mask_n;
      check_ok <= check_ok_n; cal_pend <= cal_pend_n; start_pend <= start_pend_n;
      {rst_pix, clamp, s1, s3, s2, latch, half, trim} <= table_out(mode_n, t_n, code_n);
      sel <= 1'b1; g4 <= g4_n;
      // awake through every calibration and the SLEEP_CYCLES cycles after its cal_done edge
      awake_n = (mode_n == CAL) ? 3'(SLEEP_CYCLES) : (awake == 3'd0) ? 3'd0 : awake - 3'd1;
      awake <= awake_n;
      cmp_en <= (mode_n == CAL) || (awake != 3'd0);
      cal_done <= (mode_n != CAL) && !cal_pend_n && (gain4_s == g4_n);
      cal_sat <= sat_n; cal_err <= err_n;
    end
  end

endmodule
