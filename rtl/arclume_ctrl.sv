// arclume_ctrl -- sequencer and start-up offset search of one arclume readout channel.
//
// sky130_fd_sc_hd at 1.8 V, 10 MHz (cycle = 100 ns). Every output is a flip-flop. rst_n resets
// asynchronously to the reset state; its release passes a two-stage synchroniser, and the cycle
// numbers below count clock edges from the first edge after the release (edge 0; the synchroniser
// holds edges 0 and 1 in the reset state, which the table asks for anyway).
//
// Reset state (rst_n low, and the first cycles of calibration and of every frame):
//   rst_pix=1 sel=1 clamp=1 s1=1 s3=1 s2=0 latch=0 trim=32 half=1
//
// Calibration (cycle = edge number after the release of rst_n; outputs change at that edge):
//   0-17    reset state: pixel and column settle, the clamp samples with the pixel in reset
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
//   42-44   reset state (trim at rest), B re-clamped, the amplifier reset
//   45      clamp opens
//   49      S3 opens (4 cycles after the clamp)
//   50      S1 opens
//   51      S2 closes with trim = c-1, half = 0
//   55      latch: check A, cmp must be 1 (OUT(c-1) > VREF); not made when c = 0
//   56      trim = c+2 (half stays 0)
//   58      latch: check B, cmp must be 0 (OUT(c+2) < VREF); not made when c > 61
//   59      idle (half = 1, clamp = 1, S2 holds with the code c), cal_done = 1,
//           cal_sat if the search ended at 0 or 63 (offset beyond the +-62 mV of the trim),
//           cal_err if a check failed (the front end moved: release rst_n later and calibrate again)
//
// Idle (after calibration and after each frame): rst_pix=1 clamp=1 s1=0 s3=0 s2=1 trim=code half=1:
//   S2 holds OUT; the comparator idles.
//
// Frame (on a rising edge of start, sampled in idle only; frame cycle 0 = the edge that sees it):
//   0-4     reset state
//   5-19    rst_pix opens, clamp stays closed 1.5 us (CDS takes the settled reset level: the CTIA
//           settles the reset switch's injection with tau ~0.3 us at ff, 85 C)
//   20-119  clamp opens: integrate 10 us
//   120     S3 opens
//   121     S1 opens
//   122     S2 closes with trim = code (OUT valid 400 ns later)
//   123     idle (rst_pix=1, clamp=1; S2 stays closed and holds OUT until the next start)
`timescale 1ns/1ps

module arclume_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,        // 1 when OUT > VREF, held by the comparator until its next latch
    output logic       rst_pix,
    output logic       sel,
    output logic       clamp,
    output logic       s1,
    output logic       s2,
    output logic       s3,
    output logic       latch,
    output logic [5:0] trim,
    output logic       half,
    output logic       cal_done,
    output logic       cal_sat,
    output logic       cal_err
);

  localparam logic [1:0] CAL = 2'd0, IDLE = 2'd1, FRAME = 2'd2;
  localparam logic [5:0] REST = 6'd32;         // code of the trim plates at rest

  // Release of rst_n, synchronised to clk (assertion stays asynchronous).
  logic [1:0] rsync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rsync <= 2'b00;
    else        rsync <= {rsync[0], 1'b1};
  wire run = rsync[1];

  logic [1:0] mode;
  logic [6:0] t;            // cycle number within calibration or frame
  logic [5:0] code;         // search register; after calibration, the trim code
  logic [5:0] bit_mask;     // the bit on trial (one-hot)
  logic       start_q;

  // Switch states of one cycle, as the tables above give them.
  logic       n_rst_pix, n_clamp, n_s1, n_s2, n_s3, n_latch, n_half, n_use_code;

  always_comb begin
    // reset state
    n_rst_pix = 1'b1; n_clamp = 1'b1; n_s1 = 1'b1; n_s3 = 1'b1; n_s2 = 1'b0;
    n_latch = 1'b0; n_half = 1'b1; n_use_code = 1'b0;
    case (mode)
      CAL: begin
        if (t < 7'd42) begin          // search transfer
          if (t >= 7'd18) n_clamp = 1'b0;
          if (t >= 7'd19) n_s3 = 1'b0;
          if (t >= 7'd20) n_s1 = 1'b0;
          if (t >= 7'd21) begin n_s2 = 1'b1; n_use_code = 1'b1; end
          if (t >= 7'd24) n_half = 1'b0;
        end else begin                // check transfer, from the reset state at 42
          if (t >= 7'd45) n_clamp = 1'b0;
          if (t >= 7'd49) n_s3 = 1'b0;
          if (t >= 7'd50) n_s1 = 1'b0;
          if (t >= 7'd51) begin n_s2 = 1'b1; n_use_code = 1'b1; n_half = 1'b0; end
        end
        case (t)
          7'd26, 7'd29, 7'd32, 7'd35, 7'd38, 7'd41, 7'd55, 7'd58: n_latch = 1'b1;
          default: ;
        endcase
      end
      FRAME: begin
        if (t >= 7'd5) n_rst_pix = 1'b0;
        if (t >= 7'd20) n_clamp = 1'b0;
        if (t >= 7'd120) n_s3 = 1'b0;
        if (t >= 7'd121) n_s1 = 1'b0;
        if (t >= 7'd122) begin n_s2 = 1'b1; n_use_code = 1'b1; end
        if (t >= 7'd123) begin n_rst_pix = 1'b1; n_clamp = 1'b1; end   // idle from here
      end
      default: begin  // IDLE
        n_s1 = 1'b0; n_s3 = 1'b0; n_s2 = 1'b1; n_use_code = 1'b1;
      end
    endcase
  end

  // The code that the trim plates take this cycle (the search register holds the trial).
  wire [5:0] decided = (cmp ? code : (code & ~bit_mask)) | (bit_mask >> 1);
  // The check transfer's two codes: c-1 until its first latch, c+2 after it (each held at the ends).
  wire [5:0] code_lo = (code == 6'd0) ? 6'd0 : code - 6'd1;
  wire [5:0] code_hi = (code > 6'd61) ? 6'd63 : code + 6'd2;
  wire [5:0] n_code  = (mode == CAL && t >= 7'd42) ? ((t >= 7'd56) ? code_hi : code_lo) : code;
  logic      check_ok;          // check A's result, until check B is made

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode <= CAL; t <= 7'd2;  // edges 0 and 1 pass in the synchroniser
      code <= REST; bit_mask <= 6'b100000; start_q <= 1'b0;
      rst_pix <= 1'b1; sel <= 1'b1; clamp <= 1'b1; s1 <= 1'b1; s2 <= 1'b0; s3 <= 1'b1;
      latch <= 1'b0; trim <= REST; half <= 1'b1; cal_done <= 1'b0; cal_sat <= 1'b0;
      cal_err <= 1'b0; check_ok <= 1'b1;
    end else if (run) begin
      start_q <= start;
      // outputs of this cycle
      rst_pix <= n_rst_pix; sel <= 1'b1; clamp <= n_clamp; s1 <= n_s1; s2 <= n_s2; s3 <= n_s3;
      latch <= n_latch; half <= n_half;
      trim <= n_use_code ? n_code : REST;
      t <= t + 7'd1;
      case (mode)
        CAL: begin
          if (latch && t < 7'd43) begin   // end of a search latch cycle: decide the bit on trial
            code <= decided;
            bit_mask <= bit_mask >> 1;
            if (bit_mask != 6'b000001) trim <= decided;   // after bit 0: rest for the check
          end
          if (latch && t == 7'd56)        // check A: OUT(c-1) above VREF
            check_ok <= cmp || (code == 6'd0);
          if (latch && t == 7'd59) begin  // check B: OUT(c+2) below VREF; then idle
            mode <= IDLE; half <= 1'b1; clamp <= 1'b1; trim <= code; cal_done <= 1'b1;
            cal_sat <= (code == 6'd63) || (code == 6'd0);
            cal_err <= !(check_ok && (!cmp || code > 6'd61));
          end
        end
        FRAME: begin
          if (t == 7'd123) mode <= IDLE;
        end
        default: begin  // IDLE: a rising edge of start begins a frame in its reset state
          if (start && !start_q) begin
            mode <= FRAME; t <= 7'd1;
            rst_pix <= 1'b1; clamp <= 1'b1; s1 <= 1'b1; s3 <= 1'b1; s2 <= 1'b0;
            trim <= REST; half <= 1'b1;
          end
        end
      endcase
    end
  end

endmodule
