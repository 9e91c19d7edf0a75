// logic_bench -- self-checking Icarus bench of arclume_ctrl with the real-number channel model.
//
// The controller (rtl/arclume_ctrl.sv, as it is) drives the model (model/arclume_channel_model.sv),
// whose comparator answers it. The bench runs many channels side by side on one 10 MHz clock (rising
// edges at 50 ns + k * 100 ns), each a controller with a model of its own parameters (a "lane"):
//
//   main lanes (one reset, start, cal, gain4 and tint, and one photocurrent for all; each judged on
//   its own)
//     0 ideal       HALF_LSB 0.5, nominal trim weights, no comparator offset or hysteresis, no noise:
//                   the search must end on the nearest code, exactly (x2 and x4)
//     1 typical     the model's defaults (HALF_LSB 0.57, hysteresis 0.1 mV)
//     2 weights_hi  HALF_LSB 0.5, trim weights 1.04 2.06 3.92 8.20 15.70 32.60 steps (MSB 1.9 % high);
//                   G_CA4 3.4
//     3 weights_lo  HALF_LSB 0.5, trim weights 1.02 1.97 4.10 7.90 16.30 31.40 steps (MSB 1.9 % low)
//     4 cmp_pos     HALF_LSB 0.57, comparator offset +0.7 mV, hysteresis 0.5 mV
//     5 cmp_neg     HALF_LSB 0.43, comparator offset -0.9 mV, hysteresis 0.3 mV
//     6 noise       HALF_LSB 0.57, 0.3 mV rms frozen into each transfer, fixed seed
//     7 combined    HALF_LSB 0.57, weights_hi, offset +0.4 mV, hysteresis 0.2 mV, noise 0.3 mV rms,
//                   front-end and amplifier curvature (lit frames; CA_CURV4_PER_V too)
//     8 x4_step     as ideal in x2; in x4 its own figures: STEP4_V 2.1 mV (not STEP_V's 2.0 mV),
//                   G_CA4 3.6, ALPHA4 0.78: the search must end on the nearest x4 code, exactly
//   early lanes (each its own reset and start, dark; 564 of them): the pixel still climbing to its
//     reset level after power-up (PIX_RISE_V, PIX_RISE_DELAY_S, PIX_SLEW_V_PER_S, PIX_TAIL_V,
//     PIX_RISE_TAU_S; six climbs, p_rise_v below) with rst_n released 0.5 to 12 us after the supplies
//     (time 0) in steps of 0.25 us, at pre-trim offsets of +22 and -15 mV. Their clock stops once
//     every one has been judged (about 31 us).
//   mode lanes (732, each its own pins; ideal figures, dark, pre-trim +13.37 mV in x2 and -9.1 mV in
//     x4, codes 39 and 27): one request, or a gain4 change, in one state of the controller each (see
//     "mode" below). Each lane's clock stops once it has been judged (27 to 60 us).
//
// What a lane's search must end on. The compares see
//   x(c) = OFF + G * B0 (1 - CURV G B0) + STEP*(W(32) - W(c)) + STEP*HALF + n
// (OUT - VREF of a dark transfer with the half unit dropped; B0 = CLAMP_INJ * A / ALPHA the clamp's
// step at B; n the noise of the transfer, read from the model; OFF, G, CURV, A and STEP the figures of
// the calibration's gain, x2 or x4, as the model's head comment pairs them; the model's figures are
// read from each instance) against the comparator's threshold, which lies within CMP_OFFSET +-
// CMP_HYST/2. A binary search that keeps a bit when OUT(trial) > VREF ends on a code c with
//   x(c) > CMP_OFFSET - CMP_HYST/2                                 unless c = 0  (lowest set bit kept)
//   x(c) <= CMP_OFFSET + CMP_HYST/2 + STEP*(W(c+1) - W(c))         unless c = 63 (lowest clear bit dropped)
// which for the ideal lanes is one code: the largest c with x(c) > 0. The residual OUT - VREF in idle
// is then x(c) - STEP*HALF with the check transfer's noise, within +-1 mV plus STEP*|HALF - 0.5| (and
// the comparator's offset and hysteresis) for nominal weights. cal_sat must be set exactly at codes 0
// and 63. cal_err must be what the check transfer's two compares give on this settled front end
// (OUT(c-1) > VREF and OUT(c+2) < VREF, half unit dropped, with the check's own noise and the
// comparator's last decision for its hysteresis); every settled lane here must end with it clear.
//
// The controller's table (its head comment) is held cycle by cycle: every output at every edge,
// 19 bits (rst_pix, sel, clamp, s1, s3, s2, latch, half, trim, g4, cmp_en, cal_done, cal_sat,
// cal_err), against want_cal / want_frame / want_idle / want_reset below.
//
// Cases (one line each, "PASS name" or "FAIL name"):
//   power-up     rst_n held low 10 us from time 0, then calibration: sequence, code, flags, residual
//   known        pre-trim +4.9 -> 34, -4.9 -> 30, +10.9 -> 37, +11.1 -> 38, -10.9 -> 27 mV (ideal lane)
//   sweep        pre-trim -70.05..+69.05 mV in 1.3 mV, -6.987..+6.013 mV in 0.1 mV, the ends near
//                +-62 mV and beyond, each in every main lane: cal_done within 64 cycles, the
//                calibration's every output at every cycle as the controller's table, code, cal_sat,
//                cal_err, residual
//   lit          photocurrent 4 nA through the whole calibration: the same code as dark, no flag
//   frame        dark, 40 pA, 1 nA, 4 nA, light switched off mid-integration, light only before the
//                clamp opens, 20 nA (OUT at its limit): OUT 400 ns after S2 closes against the model's
//                OUT for the charge that the bench integrates from the clamp's opening to S3's (and
//                from the pixel reset's opening to the clamp's, for the front end's curvature); every
//                output at every frame cycle as the table; the charge of a steady light is the
//                photocurrent times N cycles of 100 ns
//   idle         100 us idle at 4 nA (the idle state at every cycle), then a 4 nA frame reads as back
//                to back
//   start        during calibration (held: one frame from cycle 63), seen at the edge of cycle 62 and
//                of cycle 63 (a frame from 63), held high across the end of calibration (one frame
//                from 63, none more), twice in one frame (cycles 50 and 115: held as one, the next
//                frame from 122), at frame cycles 116 and 121 (the next from 122), 122 and 123 (from
//                there), held high across a frame's end (one frame), a one-cycle pulse
//   exposure     tint 0, 9, 10, 100, 10000, 10001 and 16383 at 10 pA: the clamp-to-S3 interval counted
//                in cycles (10, 10, 10, 100, 10000, 10000, 10000), every output at every frame cycle,
//                the charge and OUT; tint changed during the frame changes nothing
//   on demand    cal raised in idle: the whole calibration from the edge that sees it (cycle 0) as the
//                table, cal_done low from that edge, code, flags, residual, within 64 cycles
//   x4           gain4 raised in idle: cal_done low, g4 held; a calibration on demand takes it (g4 = 1
//                from cycle 2); known answers with the pre-trim offset made by the clamp's step at B
//                through the x4 transfer (G_CA4 * B0 = +4.9 -> 34, -4.9 -> 30, +10.9 -> 37, +11.1 ->
//                38, -10.9 -> 27 mV on the ideal lane; 34, 30, 37, 37, 27 on x4_step's 2.1 mV step);
//                sweeps of the x4 pre-trim offset; x4 frames; rst_n in x4 (g4 = 0 at once, the
//                power-up calibration in x4 again); gain4 back to 0 and a calibration to x2
//   reset        rst_n asserted in a frame and in a calibration: the reset state at once and at the
//                following edges, then a fresh calibration to the same code
//   early        rst_n released early on a climbing pixel: cal_done within 64 cycles, and either
//                cal_err or cal_sat, or the first dark frame's OUT within 4 mV of VREF; on climbs 4
//                and 5 (exponential, not the channel's) a wrong unflagged ending is a listed miss
//   mode         each mode lane: one of cal, start, gain4 (0 to 1), cal and start together, raised
//                so that the controller sees it (after the synchronisers of cal and gain4) in one of:
//                rst_n low (the pin high at the release), every edge 0..63 of the power-up
//                calibration, every edge 0..63 of a calibration on demand, every edge 0..40 of a
//                frame at tint 10, edges 1, 11, 12, 60, 111..115, 118, 121 and 122 of a frame at tint
//                100, and idle (lane edge 340); around it a background of requests (cal seen at lane
//                edges 70 and 200, start at 140 with tint 10; for the states in the tint 100 frame and
//                idle, cal at 70 and 360, start at 140 with tint 10 and at 190 with tint 100), the
//                lane judged once that has all run and nothing is held. Every
//                output at every edge must be what a reference of the head comment's rules gives (a
//                request held while a calibration or a frame runs, the calibration first, cal_done,
//                g4 taken at cycle 2, cmp_en); the line names the calibrations and frames it ran
//   comparator   no latch while cmp_en is low, no latch before the comparator's wake time, in any
//                lane (the model counts them; such a latch decides wrong)
// Then "checks = M", "failures = N" (N = the FAIL lines) and "listed_misses = L" (the MISS lines),
// and $finish. Seeds are fixed.
//
// Build: iverilog -g2012 -s logic_bench rtl/arclume_ctrl.sv model/arclume_channel_model.sv
//        benches/logic/logic_bench.sv; run: vvp -n (arclume/bench/logic.py does both).
`timescale 1ns/1ps

module logic_bench;
  localparam real    TCLK  = 100.0;
  localparam integer FLEN  = 122;               // a frame at tint 100 to the earliest next one (N + 22)
  localparam integer DONE  = 62;                // a calibration's cal_done edge: its first idle cycle
  localparam integer CALN  = DONE + 7;          // edges a calibration is run and traced for
  localparam integer NM    = 9;                 // main lanes
  localparam integer NT    = 47;                // early lanes: release times
  localparam integer NP    = 6;                 // early lanes: climbs (4 and 5: listed misses)
  localparam integer NO    = 2;                 // early lanes: pre-trim offsets
  localparam integer NE    = NT * NP * NO;
  localparam integer S_CAL = DONE + 2;          // mode lanes, last state: power-up calibration, edges 0..DONE+1
  localparam integer S_DEM = S_CAL + DONE + 2;  //   calibration on demand, its edges 0..DONE+1
  localparam integer S_F10 = S_DEM + 41;        //   frame at tint 10, its cycles 0..40
  localparam integer S_F100 = S_F10 + 12;       //   frame at tint 100, twelve cycles (x_seen)
  localparam integer NS    = S_F100 + 2;        // mode lanes: states (rst_n low first, idle last)
  localparam integer NX    = 4 * NS;            // mode lanes: four kinds of request in each state
  localparam integer XM    = NM + NE;           // the first mode lane
  localparam integer NL    = NM + NE + NX;
  localparam integer DEPTH = 16384;             // cycles kept of each main lane's outputs
  localparam real    EPS   = 1.0e-9;            // volts: a compare this close to its threshold may go either way
  localparam real    VTOL  = 1.0e-6;            // volts: bench arithmetic against the model's
  localparam real    FTOL  = 20.0e-6;           // volts: a frame's OUT against the model's equations
  localparam integer X_REL = 6;                 // mode lanes: rst_n released 30 ns after this edge count
  localparam integer X_END = 650;               // mode lanes: judged by this lane edge

  function automatic bit is_x(input integer i);
    return i >= XM;
  endfunction

  // --- the lanes' parameters (constant functions: the instances take them, the checks read the
  //     instances' own values back) -------------------------------------------------------------------
  function automatic real p_half(input integer i);
    if (is_x(i)) return 0.5;
    case (i)
      0, 2, 3, 8: return 0.5;
      5:       return 0.43;
      default: return 0.57;
    endcase
  endfunction
  function automatic real p_w(input integer i, input integer k);
    real hi [0:5], lo [0:5];
    hi[0] = 1.04; hi[1] = 2.06; hi[2] = 3.92; hi[3] = 8.20; hi[4] = 15.70; hi[5] = 32.60;
    lo[0] = 1.02; lo[1] = 1.97; lo[2] = 4.10; lo[3] = 7.90; lo[4] = 16.30; lo[5] = 31.40;
    if (is_x(i)) return 1.0 * (1 << k);
    case (i)
      2, 7:    return hi[k];
      3:       return lo[k];
      default: return 1.0 * (1 << k);
    endcase
  endfunction
  function automatic real p_cmp_off(input integer i);
    if (is_x(i)) return 0.0;
    case (i)
      4:       return 0.7e-3;
      5:       return -0.9e-3;
      7:       return 0.4e-3;
      default: return 0.0;
    endcase
  endfunction
  function automatic real p_hyst(input integer i);
    if (is_x(i)) return 0.0;
    case (i)
      0, 2, 3, 8: return 0.0;
      4:       return 0.5e-3;
      5:       return 0.3e-3;
      7:       return 0.2e-3;
      default: return 0.1e-3;
    endcase
  endfunction
  function automatic real p_noise(input integer i);
    return (i == 6 || i == 7) ? 0.3e-3 : 0.0;
  endfunction
  function automatic integer p_seed(input integer i);
    case (i)
      6:       return 20261;
      7:       return 4242;
      default: return 1;
    endcase
  endfunction
  function automatic real p_fe_curv(input integer i);
    return (i == 7) ? 0.05 : 0.0;
  endfunction
  function automatic real p_ca_curv(input integer i);
    return (i == 7) ? 0.02 : 0.0;
  endfunction
  // x4 figures: the model's first cut, but for these lanes
  function automatic real p_gca4(input integer i);
    case (i)
      2:       return 3.4;
      8:       return 3.6;
      default: return 3.5;
    endcase
  endfunction
  function automatic real p_alpha4(input integer i);
    return (i == 8) ? 0.78 : 0.80;
  endfunction
  function automatic real p_step4(input integer i);
    return (i == 8) ? 2.1e-3 : 2.0e-3;
  endfunction
  // early lanes: j = i - NM; release time j % NT, climb (j / NT) % NP, offset j / (NT * NP).
  // Climbs: 0 and 1 the channel's own at tt and ss, as the model bench (arclume/bench/model.py) fitted
  // them from benches/model/pixel_rise.sp on 2026-12-23 (rounded): a slew down to 2 mV left, then an
  // exponential tail; 2 and 3 a constant drift (the check transfer's premise,
  // doc/notes/early-reset-check.md) of 1.85 and 1.23 mV a cycle at OUT with the model's default gains,
  // either side of the 1.33 mV a cycle from which the check flags a drift that lasts, each ending in a
  // 1 mV tail before 7 us. Climbs 4 and 5 are exponential, which the channel's pixel does not show:
  // -0.3 V from 2 us with tau 1.5 us, and +0.5 V from 4 us with tau 2.5 us. The check transfer looks
  // about 3 us after the search, when such a climb has slowed so much that its four cycles move OUT
  // about as far as the search's one: some releases end unflagged and wrong
  // (doc/notes/check-transfer-decaying-climb.md). Their checks stay in as listed misses: a miss prints
  // "MISS name" and counts in listed_misses, not in failures.
  function automatic integer e_climb(input integer i);
    return ((i - NM) / NT) % NP;
  endfunction
  function automatic real p_rise_v(input integer i);
    if (i < NM || is_x(i)) return 0.0;
    case (e_climb(i))
      0:       return 1.425;
      1:       return 1.528;
      2:       return 0.060;
      3:       return 0.040;
      4:       return -0.300;
      default: return 0.500;
    endcase
  endfunction
  function automatic real p_rise_delay(input integer i);
    if (i < NM || is_x(i)) return 0.0;
    case (e_climb(i))
      0:       return 2.467e-6;
      1:       return 3.624e-6;
      5:       return 4.0e-6;
      default: return 2.0e-6;
    endcase
  endfunction
  function automatic real p_slew(input integer i);
    if (i < NM || is_x(i)) return 0.0;
    case (e_climb(i))
      0:       return 0.538e6;
      1:       return 0.418e6;
      2:       return 0.012e6;
      3:       return 0.008e6;
      default: return 0.0;      // 4, 5: exponential from the start
    endcase
  endfunction
  function automatic real p_tail(input integer i);
    if (i < NM || is_x(i)) return 0.0;
    return (e_climb(i) < 2) ? 2.0e-3 : 1.0e-3;
  endfunction
  function automatic real p_rise_tau(input integer i);
    if (i < NM || is_x(i)) return 1.0e-6;
    case (e_climb(i))
      0:       return 0.54e-6;
      1:       return 1.51e-6;
      4:       return 1.5e-6;
      5:       return 2.5e-6;
      default: return 0.5e-6;
    endcase
  endfunction
  function automatic real p_out_offset(input integer i);
    if (is_x(i)) return 13.37e-3;
    if (i < NM) return 0.022;
    return ((i - NM) / (NT * NP) == 0) ? 0.022 : -0.015;
  endfunction
  function automatic real p_out_offset4(input integer i);
    return is_x(i) ? -9.1e-3 : 0.022;
  endfunction
  function automatic real p_trel_ns(input integer i);
    return 500.0 + 250.0 * ((i - NM) % NT);     // 0.5 .. 12 us after the supplies
  endfunction

  // mode lanes: j = i - XM; kind j % 4 (0 cal, 1 start, 2 gain4, 3 cal and start), state j / 4: the
  // lane edge (0 = the first edge after rst_n's release) at which the controller sees the request,
  // -1 for a pin raised while rst_n is low
  function automatic integer x_kind(input integer i);
    return (i - XM) % 4;
  endfunction
  function automatic integer x_seen(input integer i);
    integer s;
    integer f100 [0:11];
    f100[0] = 1;   f100[1] = 11;  f100[2] = 12;  f100[3] = 60;  f100[4] = 111; f100[5] = 112;
    f100[6] = 113; f100[7] = 114; f100[8] = 115; f100[9] = 118; f100[10] = 121; f100[11] = 122;
    s = (i - XM) / 4;
    if (s == 0) return -1;                       // rst_n low
    if (s <= S_CAL) return s - 1;                          // power-up calibration
    if (s <= S_DEM) return 70 + (s - S_CAL - 1);           // calibration on demand from lane edge 70
    if (s <= S_F10) return 140 + (s - S_DEM - 1);          // frame at tint 10 from lane edge 140
    if (s <= S_F100) return 190 + f100[s - S_F10 - 1];     // frame at tint 100 from lane edge 190
    return 340;                                  // idle
  endfunction
  function automatic string x_state(input integer i);
    integer s, l;
    s = (i - XM) / 4;
    l = x_seen(i);
    if (s == 0) return "with rst_n low (high at the release)";
    if (s <= S_CAL) return $sformatf("at power-up calibration edge %0d", l);
    if (s <= S_DEM) return $sformatf("at edge %0d of a calibration on demand", l - 70);
    if (s <= S_F10) return $sformatf("at frame cycle %0d (tint 10)", l - 140);
    if (s <= S_F100) return $sformatf("at frame cycle %0d (tint 100)", l - 190);
    return "in idle";
  endfunction
  function automatic string x_kind_name(input integer i);
    case (x_kind(i))
      0:       return "cal";
      1:       return "start";
      2:       return "gain4 0 to 1";
      default: return "cal and start";
    endcase
  endfunction

  function automatic string lane_name(input integer i);
    if (is_x(i)) return $sformatf("mode lane %0d: %s seen %s", i - XM, x_kind_name(i), x_state(i));
    case (i)
      0: return "ideal";
      1: return "typical";
      2: return "weights_hi";
      3: return "weights_lo";
      4: return "cmp_pos";
      5: return "cmp_neg";
      6: return "noise";
      7: return "combined";
      8: return "x4_step";
      default: return $sformatf("climb %0d (%0.3f V from %0.2f us at %0.3f V/us, tail %0.0f mV tau %0.2f us), pre-trim %+0.0f mV, rst_n released %0.2f us",
                                e_climb(i), p_rise_v(i), p_rise_delay(i) * 1e6, p_slew(i) * 1e-6, p_tail(i) * 1e3,
                                p_rise_tau(i) * 1e6, p_out_offset(i) * 1e3, p_trel_ns(i) / 1000.0);
    endcase
  endfunction

  // --- clock, controls and the lanes --------------------------------------------------------------
  // clk_e, the early lanes' clock, is clk until every early lane has been judged, then stops; clk_x,
  // the mode lanes', likewise
  logic clk = 1'b0, clk_e = 1'b0, clk_x = 1'b0;
  integer e_fin = 0, x_fin = 0;
  always #(TCLK / 2) begin
    clk = ~clk;
    if (e_fin < NE) clk_e = clk;
    if (x_fin < NX) clk_x = clk;
  end

  logic [NL-1:0] rst_n_v = '0, start_v = '0;
  real iph_m = 0.0;                               // photocurrent of the main lanes (A)
  logic        cal_m = 1'b0, gain4_m = 1'b0;      // the main lanes' cal and gain4
  logic [13:0] tint_m = 14'd100;                  // and their tint
  // the main lanes' outputs (the other lanes' stay in their own scopes)
  wire [NM-1:0] rst_pix_v, sel_v, clamp_v, s1_v, s2_v, s3_v, latch_v, half_v, g4_v, en_v, done_v, sat_v,
                err_v, cmp_v;
  wire [6*NM-1:0] trim_v;

  // the model's figures of each lane, read from the instance
  real out_l [0:NL-1], vref_l [0:NL-1], step_l [0:NL-1], half_l [0:NL-1], vos_l [0:NL-1], hyst_l [0:NL-1];
  real cint_l [0:NL-1], fec_l [0:NL-1], gsf_l [0:NL-1], alpha_l [0:NL-1], gca_l [0:NL-1], cac_l [0:NL-1];
  real omin_l [0:NL-1], omax_l [0:NL-1];
  real gca4_l [0:NL-1], cac4_l [0:NL-1], alpha4_l [0:NL-1], step4_l [0:NL-1];
  real w_l [0:6*NL-1];
  // what the bench sets: the pre-trim offsets (model variables out_offset_v, out_offset4_v), the
  // clamp's step (clamp_inj_v) and a seed to restart from
  real    off_l [0:NL-1], off4_l [0:NL-1], inj_l [0:NL-1];
  integer seed_l [0:NL-1];
  integer apply_n = 0;
  // what the bench records
  real    t_done_l [0:NL-1], n_srch_l [0:NL-1], n_chk_l [0:NL-1], n_frm_l [0:NL-1];
  real    fr_out_l [0:NL-1], fr_qpre_l [0:NL-1], fr_qwin_l [0:NL-1], fr_n_l [0:NL-1];
  integer fr_cnt_l [0:NL-1];
  integer e_cl_l [0:NM-1], e_s3_l [0:NM-1];       // main lanes: edges where the clamp and S3 last opened
  integer asleep_l [0:NL-1];                      // latches the model took asleep or waking
  // early lanes' results
  bit     e_done_l [0:NL-1], e_sat_l [0:NL-1], e_err_l [0:NL-1], e_frame_l [0:NL-1];
  integer e_code_l [0:NL-1], e_cyc_l [0:NL-1];
  real    e_out_l [0:NL-1];

  integer cyc = 0;                                // clock edges so far (the main lanes' count)

  for (genvar i = 0; i < NL; i++) begin : ln
    real iph = 0.0;
    real out_v;
    wire [5:0] trim;
    // the lane's own nets (a process waiting on a bit of a wide vector wakes on every bit of it)
    wire rst_n = rst_n_v[i], start = start_v[i];
    wire rst_pix, sel, clamp, s1, s2, s3, latch, half, g4, cmp_en, done, sat, err, cmp;
    wire lclk, cal, gain4;
    wire [13:0] tint;
    logic cal_p = 1'b0, gain4_p = 1'b0;           // a mode lane's own pins
    logic x_stop = 1'b0;                          // and the end of its run
    logic [13:0] tint_p = 14'd100;
    if (i < NM) begin : main_clk
      assign lclk = clk;
      assign cal = cal_m, gain4 = gain4_m, tint = tint_m;
    end else if (i < XM) begin : early_clk
      assign lclk = clk_e;
      assign cal = 1'b0, gain4 = 1'b0, tint = 14'd100;
    end else begin : mode_clk
      assign lclk = clk_x & ~x_stop;            // stops once the lane is judged
      assign cal = cal_p, gain4 = gain4_p, tint = tint_p;
    end

    arclume_ctrl ctrl (
      .clk(lclk), .rst_n, .start, .cal, .gain4, .tint, .cmp, .rst_pix, .sel, .clamp, .s1, .s2, .s3,
      .latch, .trim, .half, .g4, .cmp_en, .cal_done(done), .cal_sat(sat), .cal_err(err));

    arclume_channel_model #(
      .HALF_LSB(p_half(i)), .CMP_OFFSET_V(p_cmp_off(i)), .CMP_HYST_V(p_hyst(i)),
      .TRIM_W0_LSB(p_w(i, 0)), .TRIM_W1_LSB(p_w(i, 1)), .TRIM_W2_LSB(p_w(i, 2)),
      .TRIM_W3_LSB(p_w(i, 3)), .TRIM_W4_LSB(p_w(i, 4)), .TRIM_W5_LSB(p_w(i, 5)),
      .NOISE_OUT_V(p_noise(i)), .SEED(p_seed(i)), .FE_CURV_PER_V(p_fe_curv(i)), .CA_CURV_PER_V(p_ca_curv(i)),
      .PIX_RISE_V(p_rise_v(i)), .PIX_RISE_DELAY_S(p_rise_delay(i)), .PIX_SLEW_V_PER_S(p_slew(i)),
      .PIX_TAIL_V(p_tail(i)), .PIX_RISE_TAU_S(p_rise_tau(i)),
      .OUT_OFFSET_V(p_out_offset(i)), .OUT_OFFSET4_V(p_out_offset4(i)),
      .G_CA4(p_gca4(i)), .CA_CURV4_PER_V(p_ca_curv(i)), .ALPHA4(p_alpha4(i)), .STEP4_V(p_step4(i))
    ) chan (
      .iph_a(iph), .rst_pix, .sel, .clamp, .s1, .s2, .s3, .latch, .trim, .half, .g4, .cmp_en, .cmp, .out_v);

    if (i < NM) begin : main_out
      assign trim_v[6*i +: 6] = trim;
      assign rst_pix_v[i] = rst_pix; assign sel_v[i] = sel; assign clamp_v[i] = clamp; assign s1_v[i] = s1;
      assign s2_v[i] = s2; assign s3_v[i] = s3; assign latch_v[i] = latch; assign half_v[i] = half;
      assign g4_v[i] = g4; assign en_v[i] = cmp_en;
      assign done_v[i] = done; assign sat_v[i] = sat; assign err_v[i] = err; assign cmp_v[i] = cmp;
      always @(negedge clamp) e_cl_l[i] = cyc;
      always @(negedge s3) e_s3_l[i] = cyc;
    end
    always @(out_v) out_l[i] = out_v;
    always @(chan.asleep_latches) asleep_l[i] = chan.asleep_latches;

    initial begin
      vref_l[i] = chan.VREF_V;   step_l[i] = chan.STEP_V;   half_l[i] = chan.HALF_LSB;
      vos_l[i] = chan.CMP_OFFSET_V; hyst_l[i] = chan.CMP_HYST_V;
      cint_l[i] = chan.CINT_F;   fec_l[i] = chan.FE_CURV_PER_V; gsf_l[i] = chan.GSF; alpha_l[i] = chan.ALPHA;
      gca_l[i] = chan.G_CA;      cac_l[i] = chan.CA_CURV_PER_V; omin_l[i] = chan.OUT_MIN_V; omax_l[i] = chan.OUT_MAX_V;
      gca4_l[i] = chan.G_CA4;    cac4_l[i] = chan.CA_CURV4_PER_V; alpha4_l[i] = chan.ALPHA4; step4_l[i] = chan.STEP4_V;
      inj_l[i] = chan.CLAMP_INJ_V;
      w_l[6*i+0] = chan.TRIM_W0_LSB; w_l[6*i+1] = chan.TRIM_W1_LSB; w_l[6*i+2] = chan.TRIM_W2_LSB;
      w_l[6*i+3] = chan.TRIM_W3_LSB; w_l[6*i+4] = chan.TRIM_W4_LSB; w_l[6*i+5] = chan.TRIM_W5_LSB;
      off_l[i] = chan.OUT_OFFSET_V; off4_l[i] = chan.OUT_OFFSET4_V; seed_l[i] = 0; fr_cnt_l[i] = 0;
      t_done_l[i] = -1.0; asleep_l[i] = 0;
      n_srch_l[i] = 0.0; n_chk_l[i] = 0.0; n_frm_l[i] = 0.0;
    end

    always @(posedge done) t_done_l[i] = $realtime;

    // the noise frozen into each transfer: the search's and the check's (the comparator awake), a
    // frame's (asleep)
    integer s3k = 0;
    always @(posedge cmp_en) s3k = 0;
    always @(negedge s3) begin
      #1;
      if (cmp_en) begin
        if (s3k == 0) n_srch_l[i] = chan.n_frozen;
        else          n_chk_l[i] = chan.n_frozen;
        s3k = s3k + 1;
      end else n_frm_l[i] = chan.n_frozen;
    end

    // charge of a frame, integrated by the bench: reset opening to clamp opening, clamp to S3
    real qpre = 0.0, qwin = 0.0, t_q = 0.0, i_q = 0.0;
    integer win = 0;
    task automatic acc;
      if (win == 1) qpre = qpre + i_q * ($realtime - t_q) * 1.0e-9;
      if (win == 2) qwin = qwin + i_q * ($realtime - t_q) * 1.0e-9;
      t_q = $realtime;
      i_q = iph;
    endtask
    always @(iph) acc();
    always @(negedge rst_pix) begin acc(); qpre = 0.0; qwin = 0.0; win = 1; end   // frames only
    always @(negedge clamp) if (win == 1) begin acc(); win = 2; end
    always @(negedge s3) if (win == 2) begin acc(); win = 0; end
    always @(posedge rst_pix) if (win != 0) win = 0;    // a reset in the middle of a frame

    // a frame's reading: OUT 400 ns after S2 closes (in a frame: the comparator asleep)
    integer fr_cnt = 0;
    always @(posedge s2) if (!cmp_en) begin
      #400.0;
      fr_out_l[i] = out_v; fr_qpre_l[i] = qpre; fr_qwin_l[i] = qwin; fr_n_l[i] = n_frm_l[i];
      fr_cnt = fr_cnt + 1;
      fr_cnt_l[i] = fr_cnt;
    end

    if (i < NM) begin : main_lane
      always @(iph_m) iph = iph_m;
      always @(apply_n) begin
        chan.out_offset_v = off_l[i];
        chan.out_offset4_v = off4_l[i];
        chan.clamp_inj_v = inj_l[i];
        if (seed_l[i] != 0) chan.seed = seed_l[i];
      end
    end else if (i < XM) begin : early_lane
      // its own power-up: rst_n low from time 0, released early, then one dark frame
      initial begin
        integer k;
        realtime t_rel;
        #(p_trel_ns(i));
        rst_n_v[i] = 1'b1;
        t_rel = $realtime;
        k = 0;
        while (done !== 1'b1 && k < 100) begin
          @(posedge clk);
          #20;
          k = k + 1;
        end
        e_done_l[i] = (done === 1'b1);
        e_cyc_l[i] = e_done_l[i] ? $rtoi($ceil((t_done_l[i] - t_rel) / TCLK)) : -1;
        e_code_l[i] = trim; e_sat_l[i] = sat; e_err_l[i] = err;
        e_frame_l[i] = 1'b0;
        if (e_done_l[i]) begin
          #10 start_v[i] = 1'b1;
          @(posedge clk) #10 start_v[i] = 1'b0;
          k = 0;
          while (fr_cnt < 1 && k < 200) begin
            @(posedge clk);
            k = k + 1;
          end
          #450;
          e_frame_l[i] = (fr_cnt == 1);
          e_out_l[i] = fr_out_l[i];
        end
        e_fin = e_fin + 1;
      end
    end else begin : mode_lane
      // Pins, as functions of the lane edge m at which they are sampled. start is set 10 ns, tint
      // 10 ns, cal and gain4 37 ns after edge m - 1. cal and gain4 reach the logic two edges after
      // they are sampled (their synchronisers): a cal high at samples L-2..L is seen at edge L.
      localparam integer KIND = (i - XM) % 4;
      localparam bit     LONG = ((i - XM) / 4) > S_F10;           // states in the tint 100 frame, idle
      localparam integer LAST = LONG ? 360 : 200;                 // the background's last calibration
      integer   sn;                               // the state's edge (x_seen)
      function automatic bit start_at(input integer m);
        if (m == 140 || (LONG && m == 190)) return 1'b1;          // the background's frames
        if (KIND == 1 || KIND == 3) begin
          if (sn < 0) return m >= -5 && m <= 5;                   // high through the release
          return m == sn;
        end
        return 1'b0;
      endfunction
      function automatic bit cal_at(input integer m);
        if ((m >= 68 && m <= 70) || (m >= LAST - 2 && m <= LAST)) return 1'b1;   // calibrations on demand
        if (KIND == 0 || KIND == 3) begin
          if (sn < 0) return m >= -5 && m <= 5;
          return m >= sn - 2 && m <= sn;
        end
        return 1'b0;
      endfunction
      function automatic bit gain4_at(input integer m);
        if (KIND != 2) return 1'b0;
        if (sn < 0) return m >= -5;
        return m >= sn - 2;
      endfunction
      function automatic [13:0] tint_at(input integer m);
        return (m <= 160) ? 14'd10 : 14'd100;
      endfunction

      // The reference: the head comment's rules, edge by edge.
      integer     lx = -X_REL - 1;                // lane edge (0: the first edge after the release)
      integer     seg = 0, kc = -1, nx = 10;      // segment (0 calibration, 1 frame, 2 idle), its cycle, a frame's N
      bit         pc = 0, ps = 0, gx = 0, satx = 0, errx = 0, latx = 0;
      integer     slx = 100;                      // edges since the last latch (the comparator's wake)
      bit         hc1 = 1, hc2 = 1, hc3 = 1, hg1 = 0, hg2 = 0, hs = 1;   // pin samples of the last edges
      logic [5:0] cx = 6'd32, c2x, c4x;           // the code of the last calibration; x2's and x4's
      integer     bad = 0;
      string      first = "", story = " C0";
      logic [18:0] want, got;

      initial begin
        sn = x_seen(i);
        #1;
        c2x = exact_code(i, 1'b0);
        c4x = exact_code(i, 1'b1);
      end

      always @(posedge lclk) begin
        bit cal_rise, start_rise, gs, free, dn;
        lx = lx + 1;
        if (lx >= 0) begin
          // requests seen at this edge
          cal_rise = hc2 && !hc3;
          start_rise = start && !hs;
          gs = hg2;
          free = (seg == 2) || (seg == 0 && kc >= DONE) || (seg == 1 && kc >= nx + 21);
          pc = pc | cal_rise;
          ps = ps | start_rise;
          if (free) begin
            if (pc) begin
              seg = 0; kc = 0; pc = 0; satx = 0; errx = 0;
              story = {story, $sformatf(" C%0d", lx)};
            end else if (ps) begin
              seg = 1; kc = 0; ps = 0;
              nx = (tint < 10) ? 10 : (tint > 10000) ? 10000 : tint;
              story = {story, $sformatf(" F%0d", lx)};
            end else seg = 2;
          end else kc = kc + 1;
          if (seg == 0 && kc == 2) begin gx = gs; cx = gs ? c4x : c2x; end
          if (seg == 0 && kc == DONE) begin satx = (cx == 6'd0) || (cx == 6'd63); errx = 1'b0; end
          dn = !(seg == 0 && kc < DONE) && !pc && (gs == gx);
          case (seg)
            0:       want = (kc < DONE) ? {want_cal(kc, cx, gx), 2'b00} : {want_idle(cx, gx, dn), satx, errx};
            1:       want = {want_frame(kc, cx, gx, nx, dn), satx, errx};
            default: want = {want_idle(cx, gx, dn), satx, errx};
          endcase
          // the comparator stays awake 5 edges after a calibration's last latch (SLEEP_CYCLES)
          slx = latx ? 1 : slx + 1;
          if (slx <= 5) want[3] = 1'b1;
          // the synchronisers' samples, for the edges to come
          hc3 = hc2; hc2 = hc1; hc1 = cal; hg2 = hg1; hg1 = gain4; hs = start;
        end else begin
          want = {want_reset(), 2'b00};
          slx = 100;
        end
        // the pins for the next edge
        #10;
        start_v[i] = start_at(lx + 1);
        tint_p = tint_at(lx + 1);
        #10;
        got = {rst_pix, sel, clamp, s1, s3, s2, latch, half, trim, g4, cmp_en, done, sat, err};
        latx = (lx >= 0) && (latch === 1'b1);
        if (lx >= -5 && got !== want) begin
          if (bad == 0) first = $sformatf("lane edge %0d: %s; want %s", lx, show(got), show(want));
          bad = bad + 1;
        end
        #10;
        if (lx == -1) rst_n_v[i] = 1'b1;        // 30 ns after the edge
        #7;
        cal_p = cal_at(lx + 1);
        gain4_p = gain4_at(lx + 1);
        // judged once the background's last calibration has run and nothing is held
        if (lx == X_END || (lx >= LAST + DONE + 1 && seg == 2 && !pc && !ps)) begin
          check(bad == 0 && asleep_l[i] == 0 && done === 1'b1 && g4 === gain4_at(X_END) && lx < X_END,
                $sformatf("mode [%s]: ran%s (C: a calibration, F: a frame, from that lane edge), idle at %0d, %0d edges off the table%s, cal_done %b, g4 %b, %0d latches asleep",
                          lane_name(i), story, lx, bad, pick(bad == 0, "", {", first at ", first}), done, g4, asleep_l[i]));
          x_fin = x_fin + 1;
          x_stop = 1'b1;
        end
      end
    end
  end

  // --- the outputs of every main lane at every clock edge ---------------------------------------------
  // {rst_pix, sel, clamp, s1, s3, s2, latch, half, trim[5:0], g4, cmp_en, cal_done, cal_sat, cal_err},
  // sampled 20 ns after edge number cyc
  logic [18:0] tr [0:NM*DEPTH-1];
  integer      sl [0:NM*DEPTH-1];                // edges since the lane's last latch pulse, at that edge
  integer      sl_now [0:NM-1];
  initial for (int k = 0; k < NM; k++) sl_now[k] = 100;
  function automatic [18:0] outputs_of(input integer k);
    return {rst_pix_v[k], sel_v[k], clamp_v[k], s1_v[k], s3_v[k], s2_v[k], latch_v[k], half_v[k],
            trim_v[6*k +: 6], g4_v[k], en_v[k], done_v[k], sat_v[k], err_v[k]};
  endfunction
  always @(posedge clk) begin
    cyc = cyc + 1;
    #20;
    for (int k = 0; k < NM; k++) begin
      tr[k * DEPTH + (cyc % DEPTH)] = outputs_of(k);
      sl_now[k] = (latch_v[k] === 1'b1) ? 0 : (sl_now[k] < 100 ? sl_now[k] + 1 : 100);
      if (rst_n_v[k] !== 1'b1) sl_now[k] = 100;
      sl[k * DEPTH + (cyc % DEPTH)] = sl_now[k];
    end
  end

  // --- the controller's table (rtl/arclume_ctrl.sv, head comment) -------------------------------------
  // {rst_pix, sel, clamp, s1, s3, s2, latch, half, trim, g4, cmp_en, cal_done}
  function automatic [16:0] pack(input bit rp, input bit cl, input bit s1, input bit s3, input bit s2,
                                 input bit la, input bit hf, input [5:0] tr, input bit g, input bit en,
                                 input bit dn);
    return {rp, 1'b1, cl, s1, s3, s2, la, hf, tr, g, en, dn};
  endfunction
  // rst_n low
  function automatic [16:0] want_reset();
    return pack(1, 1, 1, 1, 0, 0, 1, 6'd32, 0, 0, 0);
  endfunction
  // idle with code c and gain g; dn = cal_done (0 while a cal is held or gain4 differs from g4)
  function automatic [16:0] want_idle(input [5:0] c, input bit g, input bit dn);
    return pack(1, 1, 0, 0, 1, 0, 1, c, g, 0, dn);
  endfunction
  // calibration cycle e = 0..61 (from 62: idle); c = the code the search ends on; g = g4 in that cycle
  function automatic [16:0] want_cal(input integer e, input [5:0] c, input bit g);
    bit cl, s1, s3, s2, la, hf;
    logic [5:0] tr;
    integer k;
    cl = 1; s1 = 1; s3 = 1; s2 = 0; la = 0; hf = 1; tr = 6'd32;
    if (e < 42) begin                     // search transfer
      if (e >= 18) cl = 0;
      if (e >= 19) s3 = 0;
      if (e >= 20) s1 = 0;
      if (e >= 21) s2 = 1;
      if (e >= 24) hf = 0;
      if (e >= 27) begin                  // trial of bit 4-k after bit 5-k was decided
        k = (e - 27) / 3;
        tr = (c & (6'h3f << (5 - k))) | (6'd1 << (4 - k));
      end
    end else begin                        // check transfer
      if (e >= 48) cl = 0;
      if (e >= 52) s3 = 0;
      if (e >= 53) s1 = 0;
      if (e >= 54) begin s2 = 1; hf = 0; tr = (c == 6'd0) ? 6'd0 : c - 6'd1; end
      if (e >= 58) tr = (c > 6'd61) ? 6'd63 : c + 6'd2;
    end
    if (e == 26 || e == 29 || e == 32 || e == 35 || e == 38 || e == 41 || e == 57 || e == 61) la = 1;
    return pack(1, cl, s1, s3, s2, la, hf, tr, g, 1, 0);
  endfunction
  // frame cycle f (0: the edge that begins it) with n cycles of exposure: reset 0-4, pixel reset open
  // from 5, clamp open from 12 (HOLD_CYCLES 7), S3 open from n+12, S1 from n+13, S2 closed from n+14,
  // idle from n+15
  function automatic [16:0] want_frame(input integer f, input [5:0] c, input bit g, input integer n, input bit dn);
    if (f >= n + 15) return want_idle(c, g, dn);
    return pack(f < 5, f < 12, f < n + 13, f < n + 12, f >= n + 14, 0, 1, (f >= n + 14) ? c : 6'd32, g, 0, dn);
  endfunction

  function automatic string show(input [18:0] v);
    return $sformatf("rst_pix %b sel %b clamp %b s1 %b s3 %b s2 %b latch %b half %b trim %0d g4 %b cmp_en %b done %b sat %b err %b",
                     v[18], v[17], v[16], v[15], v[14], v[13], v[12], v[11], v[10:5], v[4], v[3], v[2], v[1], v[0]);
  endfunction

  // Compare n recorded cycles of lane k from edge e0 on with the table.
  // kind: 0 calibration (e0 = its cycle 0; g0 = g4 before it, g1 = the gain it takes at cycle 2),
  // 1 frame (e0 = frame cycle 0, nf cycles of exposure), 2 idle, 3 reset; dn = cal_done in idle
  localparam integer K_CAL = 0, K_FRAME = 1, K_IDLE = 2, K_RESET = 3;
  task automatic trace_check(input integer k, input integer kind, input integer e0, input integer n,
                             input [5:0] c, input bit g0, input bit g1, input integer nf, input bit dn,
                             input bit sat_f, input bit err_f, output integer bad, output string first);
    logic [18:0] got, want;
    bad = 0;
    first = "";
    for (int j = 0; j < n; j++) begin
      got = tr[k * DEPTH + ((e0 + j) % DEPTH)];
      case (kind)
        K_CAL:   want = (j < DONE) ? {want_cal(j, c, (j < 2) ? g0 : g1), 2'b00} : {want_idle(c, g1, dn), sat_f, err_f};
        K_FRAME: want = {want_frame(j, c, g1, nf, dn), sat_f, err_f};
        K_IDLE:  want = {want_idle(c, g1, dn), sat_f, err_f};
        default: want = {want_reset(), 2'b00};
      endcase
      // the comparator stays awake 5 edges after a calibration's last latch (SLEEP_CYCLES)
      if (kind != K_RESET && sl[k * DEPTH + ((e0 + j) % DEPTH)] >= 1 && sl[k * DEPTH + ((e0 + j) % DEPTH)] <= 5)
        want[3] = 1'b1;
      if (got !== want) begin
        if (bad == 0) first = $sformatf("cycle %0d: %s; want %s", j, show(got), show(want));
        bad = bad + 1;
      end
    end
  endtask

  // --- the model's equations, for the expectations (g: the gain, 0 x2, 1 x4) -----------------------
  function automatic real wsum(input integer k, input [5:0] c);
    real s;
    s = 0.0;
    for (int b = 0; b < 6; b++) if (c[b]) s = s + w_l[6 * k + b];
    return s;
  endfunction
  // the amplifier's OUT step for B moved by d from the clamp's reference when S3 opened
  function automatic real amp(input integer k, input real d, input bit g);
    real dv;
    dv = (g ? gca4_l[k] : gca_l[k]) * d;
    return dv * (1.0 - (g ? cac4_l[k] : cac_l[k]) * dv);
  endfunction
  function automatic real b0(input integer k, input bit g);        // the clamp's step at B
    return inj_l[k] * (g ? alpha4_l[k] / alpha_l[k] : 1.0);
  endfunction
  function automatic real stp(input integer k, input bit g);
    return g ? step4_l[k] : step_l[k];
  endfunction
  function automatic real offs(input integer k, input bit g);
    return g ? off4_l[k] : off_l[k];
  endfunction
  // OUT - VREF of a dark transfer at code c (B moved by the clamp's step alone), half unit dropped
  // (hd = 1) or at rest, noise n
  function automatic real xdark(input integer k, input [5:0] c, input bit hd, input real n, input bit g);
    return offs(k, g) + amp(k, b0(k, g), g) + stp(k, g) * (wsum(k, 6'd32) - wsum(k, c))
           + (hd ? stp(k, g) * half_l[k] : 0.0) + n;
  endfunction
  // the pre-trim offset: OUT - VREF at code 32, half unit at rest, no noise
  function automatic real pretrim(input integer k, input bit g);
    return xdark(k, 6'd32, 0, 0.0, g);
  endfunction
  // W(c+1) - W(c), in steps (c < 63): the weight of the lowest clear bit less those below it
  function automatic real gap(input integer k, input [5:0] c);
    integer z;
    real s;
    z = 0;
    while (z < 5 && c[z]) z = z + 1;
    s = w_l[6 * k + z];
    for (int b = 0; b < z; b++) s = s - w_l[6 * k + b];
    return s;
  endfunction
  // the code an ideal search ends on: the largest c with x(c) above the comparator's offset
  function automatic [5:0] exact_code(input integer k, input bit g);
    for (int cc = 63; cc >= 1; cc--)
      if (xdark(k, cc[5:0], 1, 0.0, g) - vos_l[k] > 0.0) return cc[5:0];
    return 6'd0;
  endfunction
  function automatic real fe(input integer k, input real q);
    real s;
    s = q / cint_l[k];
    return s * (1.0 - fec_l[k] * s);
  endfunction
  // OUT of a frame: charge qpre before the clamp opened, qwin from the clamp to S3, code c, noise n
  function automatic real frame_out(input integer k, input real qpre, input real qwin, input [5:0] c,
                                    input real n, input bit g);
    real o;
    o = vref_l[k] + offs(k, g)
        + amp(k, b0(k, g) + (g ? alpha4_l[k] : alpha_l[k]) * gsf_l[k] * (fe(k, qpre + qwin) - fe(k, qpre)), g)
        + stp(k, g) * (wsum(k, 6'd32) - wsum(k, c)) + n;
    if (o < omin_l[k]) o = omin_l[k];
    if (o > omax_l[k]) o = omax_l[k];
    return o;
  endfunction
  function automatic string pick(input bit c, input string a, input string b);
    if (c) return a;
    return b;
  endfunction
  function automatic real fabs(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // --- checks ---------------------------------------------------------------------------------------
  integer checks = 0, failures = 0;
  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (ok) $display("PASS %s", what);
    else begin
      failures = failures + 1;
      $display("FAIL %s", what);
    end
  endtask

  // A case known to fail, kept as a listed miss: it counts in listed_misses, not in failures.
  integer misses = 0;
  task automatic check_listed(input bit ok, input string what);
    checks = checks + 1;
    if (ok) $display("PASS %s", what);
    else begin
      misses = misses + 1;
      $display("MISS %s", what);
    end
  endtask

  // --- driving the main lanes ---------------------------------------------------------------------------
  task automatic main_rst(input logic v);
    for (int k = 0; k < NM; k++) rst_n_v[k] = v;
  endtask
  task automatic main_start(input logic v);
    for (int k = 0; k < NM; k++) start_v[k] = v;
  endtask
  // the same pre-trim offset in every main lane, in both gains, the clamp's step at 0; reseed: restart
  // the noise lanes' draws from their seeds
  task automatic apply(input real off, input bit reseed);
    for (int k = 0; k < NM; k++) begin
      off_l[k] = off;
      off4_l[k] = off;
      inj_l[k] = 0.0;
      seed_l[k] = (reseed && p_noise(k) > 0.0) ? p_seed(k) + 1000 : 0;
    end
    apply_n = apply_n + 1;
    #1;
  endtask
  // x4's pre-trim offset made by the clamp's step alone: the step at B that the x4 transfer takes to
  // pre (G_CA4 * CLAMP_INJ * ALPHA4 / ALPHA = pre; curvature apart), x4's OUT_OFFSET at 0
  task automatic apply_b4(input real pre);
    for (int k = 0; k < NM; k++) begin
      off4_l[k] = 0.0;
      inj_l[k] = pre / (gca4_l[k] * alpha4_l[k] / alpha_l[k]);
      seed_l[k] = 0;
    end
    apply_n = apply_n + 1;
    #1;
  endtask

  // the last calibration of each main lane
  integer     e_rel;                   // cycle 0 of the calibration is edge e_rel + 1
  realtime    t_rel;                   // the release of rst_n, or the edge of cycle 0 on demand
  logic [5:0] code_l [0:NM-1];
  bit         done_l [0:NM-1], sat_l [0:NM-1], err_l [0:NM-1], g_l [0:NM-1];
  integer     cyc_l [0:NM-1];
  real        res_l [0:NM-1];
  bit         g_prev = 1'b0, g_cal = 1'b0;   // g4 before the calibration, and the gain it must take
  bit         dn_m = 1'b1;                   // cal_done in idle and frames (0 while gain4 differs)
  initial for (int k = 0; k < NM; k++) begin g_l[k] = 1'b0; code_l[k] = 6'd32; end

  task automatic take();
    for (int k = 0; k < NM; k++) begin
      done_l[k] = (done_v[k] === 1'b1);
      code_l[k] = trim_v[6*k +: 6];
      sat_l[k] = sat_v[k];
      err_l[k] = err_v[k];
      g_l[k] = g4_v[k];
      cyc_l[k] = (done_l[k] && t_done_l[k] > t_rel) ? $rtoi($ceil((t_done_l[k] - t_rel) / TCLK - 1.0e-6)) : 999;
      res_l[k] = out_l[k] - vref_l[k];
    end
  endtask

  // Release rst_n 30 ns after an edge and run n_edges edges; start is high at edge e when seen[e] is
  // set. A request (seen[e] after seen[e-1] low, e >= 1) up to edge 63 begins a frame at edge 63: the
  // calibration's results are then taken 10 ns after edge 62 and judge_cal compares 63 edges with the
  // table; else 10 ns after edge 65, and 69 edges.
  integer cal_trace_n = CALN;
  task automatic release_run(input logic [255:0] seen, input integer n_edges);
    integer e_take;
    bit fr_end;
    fr_end = 1'b0;
    for (int e = 1; e <= DONE + 1; e++) if (seen[e] && !seen[e - 1]) fr_end = 1'b1;
    e_take = fr_end ? DONE : DONE + 3;
    cal_trace_n = fr_end ? DONE + 1 : CALN;
    g_prev = 1'b0;
    g_cal = gain4_m;
    @(posedge clk);
    #30;
    e_rel = cyc;
    t_rel = $realtime;
    main_start(seen[0]);
    main_rst(1'b1);
    for (int j = 0; j < n_edges; j++) begin
      @(posedge clk);
      #10;
      main_start(seen[j + 1]);
      if (j == e_take) take();
    end
    #15;
  endtask

  task automatic calibrate(input real hold_ns, input real off, input bit reseed);
    main_rst(1'b0);
    apply(off, reseed);
    #(hold_ns);
    release_run('0, CALN);
  endtask

  // A calibration on demand: cal high 37 ns after an edge for three edges; the controller sees it at
  // the third (its synchroniser), cycle 0. Results 10 ns after its edge 65; 69 edges in all.
  task automatic cal_run();
    g_prev = g4_v[0];
    g_cal = gain4_m;
    cal_trace_n = CALN;
    @(posedge clk);
    #37;
    cal_m = 1'b1;
    e_rel = cyc + 2;
    after_edge(e_rel + 1, 37.0);
    t_rel = $realtime - 37.0;               // the edge of cycle 0
    cal_m = 1'b0;
    after_edge(e_rel + 1 + DONE + 3, 10.0);
    take();
    after_edge(e_rel + 1 + DONE + 6, 25.0);
  endtask

  // Judge lane k's last calibration (the whole of it: sequence, code, flags, residual); returns ok.
  task automatic judge_cal(input integer k, input string tag, output bit ok);
    logic [5:0] c, c_exp, lo, hi;
    real h2, vos, xs, xa, xb, va, vb, r_exp, tol, st;
    bit lo_ok, hi_ok, exact, d_a, d_b, amb, err_exp, g;
    integer bad;
    string first, why;
    c = code_l[k];
    g = g_cal;
    st = stp(k, g);
    h2 = hyst_l[k] / 2.0;
    vos = vos_l[k];
    why = "";
    // sequence: every output at every edge from cycle 0 to 7 cycles into idle
    trace_check(k, K_CAL, e_rel + 1, cal_trace_n, c, g_prev, g_cal, 100, 1'b1, sat_l[k], err_l[k], bad, first);
    if (bad != 0) why = {why, $sformatf(" [sequence: %0d cycles off the table, first %s]", bad, first)};
    if (g_l[k] !== g_cal) why = {why, $sformatf(" [g4 %b after the calibration, gain4 was %b]", g_l[k], g_cal)};
    if (!done_l[k] || cyc_l[k] > 64) why = {why, $sformatf(" [cal_done after %0d cycles]", cyc_l[k])};
    // code
    xs = xdark(k, c, 1, n_srch_l[k], g) - vos;
    lo_ok = (c == 6'd0) || (xs + h2 > -EPS);
    hi_ok = (c == 6'd63) || (xs - h2 <= st * gap(k, c) + EPS);
    exact = (k == 0 || k == 8);
    c_exp = c;
    if (exact) begin
      c_exp = 6'd0;
      for (int cc = 63; cc >= 1; cc--)
        if (xdark(k, cc[5:0], 1, n_srch_l[k], g) - vos > 0.0) begin c_exp = cc[5:0]; break; end
    end
    if (!lo_ok || !hi_ok || c !== c_exp)
      why = {why, $sformatf(" [code %0d: OUT(code) - VREF with the half unit dropped = %+0.4f mV, %s]", c, xs * 1e3,
                            pick(exact, $sformatf("want code %0d", c_exp), "outside the search's bound"))};
    // flags
    if (sat_l[k] !== ((c == 6'd0) || (c == 6'd63))) why = {why, " [cal_sat]"};
    lo = (c == 6'd0) ? 6'd0 : c - 6'd1;
    hi = (c > 6'd61) ? 6'd63 : c + 6'd2;
    xa = xdark(k, lo, 1, n_chk_l[k], g) - vos;
    va = xa + (c[0] ? h2 : -h2);           // the search's last decision was bit 0's
    d_a = va > 0.0;
    xb = xdark(k, hi, 1, n_chk_l[k], g) - vos;
    vb = xb + (d_a ? h2 : -h2);
    d_b = vb > 0.0;
    amb = fabs(va) < EPS || fabs(vb) < EPS;  // a compare on its threshold: either result stands
    err_exp = !((c == 6'd0 || d_a) && (c > 6'd61 || !d_b));
    if (!amb && err_l[k] !== err_exp) why = {why, $sformatf(" [cal_err %b, the check's compares give %b]", err_l[k], err_exp)};
    if (err_l[k] !== 1'b0) why = {why, " [cal_err on a settled front end]"};
    // residual in idle
    r_exp = xdark(k, c, 0, n_chk_l[k], g);
    if (fabs(res_l[k] - r_exp) > VTOL) why = {why, $sformatf(" [residual %+0.4f mV, the model gives %+0.4f mV at this code]",
                                                          res_l[k] * 1e3, r_exp * 1e3)};
    tol = st / 2.0 + st * fabs(half_l[k] - 0.5) + h2 + fabs(vos) + fabs(n_chk_l[k] - n_srch_l[k]);
    if ((k == 0 || k == 1 || k == 4 || k == 5 || k == 6 || k == 8) && c != 6'd0 && c != 6'd63 && fabs(res_l[k]) > tol + EPS)
      why = {why, $sformatf(" [|residual| over %0.3f mV]", tol * 1e3)};
    ok = (why == "");
    check(ok, $sformatf("%s[%s] %s pre-trim %+0.3f mV: code %0d, cycles %0d, sat %b, err %b, residual %+0.3f mV%s",
                        tag, lane_name(k), pick(g, "x4", "x2"), pretrim(k, g) * 1e3, c, cyc_l[k], sat_l[k],
                        err_l[k], res_l[k] * 1e3, why));
  endtask

  task automatic judge_all(input string tag);
    bit ok;
    for (int k = 0; k < NM; k++) judge_cal(k, tag, ok);
  endtask

  // A frame in every main lane: start seen at edge e_frame (pulse of one cycle unless held elsewhere).
  integer e_frame;
  task automatic start_pulse(input integer cycles_high);
    @(posedge clk);
    #10;
    main_start(1'b1);
    e_frame = cyc + 1;
    repeat (cycles_high) @(posedge clk);
    #10;
    main_start(1'b0);
  endtask

  // Wait until edge number n has passed, then d ns more (d >= 1): edge n + d.
  task automatic after_edge(input integer n, input real d);
    while (cyc < n) begin
      @(posedge clk);
      #1;
    end
    #(d - 1.0);
  endtask

  // Wait until frame cycle n of the frame that began at e_frame has passed (and its reading is in).
  task automatic wait_frame_cycle(input integer n);
    after_edge(e_frame + n, 25.0);
  endtask

  // Judge the last frame of each main lane: reading against the model, sequence against the table,
  // the clamp-to-S3 interval (nf cycles of exposure). q_want >= 0: the charge of a steady light
  // (A * nf * 100 ns) that the window must hold.
  integer fr_seen [0:NM-1];
  real    fr_last [0:NM-1];             // OUT - its noise, of the last judged frame
  task automatic judge_frame(input string tag, input integer n_trace, input real q_want, input integer nf);
    real o_exp;
    integer bad;
    string first, why;
    for (int k = 0; k < NM; k++) begin
      why = "";
      if (fr_cnt_l[k] != fr_seen[k] + 1)
        why = {why, $sformatf(" [%0d readings, want 1]", fr_cnt_l[k] - fr_seen[k])};
      fr_seen[k] = fr_cnt_l[k];
      o_exp = frame_out(k, fr_qpre_l[k], fr_qwin_l[k], code_l[k], fr_n_l[k], g_l[k]);
      if (fabs(fr_out_l[k] - o_exp) > FTOL)
        why = {why, $sformatf(" [OUT - VREF %+0.4f mV, want %+0.4f mV]", (fr_out_l[k] - vref_l[k]) * 1e3,
                              (o_exp - vref_l[k]) * 1e3)};
      if (q_want >= 0.0 && fabs(fr_qwin_l[k] - q_want) > 1.0e-3 * q_want + 1.0e-21)
        why = {why, $sformatf(" [charge %0.4f fC, want %0.4f fC: the window is not %0d cycles]", fr_qwin_l[k] * 1e15,
                              q_want * 1e15, nf)};
      if (e_s3_l[k] - e_cl_l[k] != nf)
        why = {why, $sformatf(" [clamp opening to S3 opening %0d cycles, want %0d]", e_s3_l[k] - e_cl_l[k], nf)};
      trace_check(k, K_FRAME, e_frame, n_trace, code_l[k], g_l[k], g_l[k], nf, dn_m, sat_l[k], err_l[k], bad, first);
      if (bad != 0) why = {why, $sformatf(" [sequence: %0d cycles off the table, first %s]", bad, first)};
      fr_last[k] = fr_out_l[k] - fr_n_l[k];
      check(why == "", $sformatf("%s[%s]: %s, clamp to S3 %0d cycles, q %0.4f fC, OUT - VREF %+0.4f mV%s", tag,
                                 lane_name(k), pick(g_l[k], "x4", "x2"), e_s3_l[k] - e_cl_l[k],
                                 fr_qwin_l[k] * 1e15, (fr_out_l[k] - vref_l[k]) * 1e3, why));
    end
  endtask

  // Every main lane idle from edge e0 for n cycles, and no frame reading in that time.
  task automatic judge_idle(input string tag, input integer e0, input integer n);
    integer bad;
    string first;
    for (int k = 0; k < NM; k++) begin
      trace_check(k, K_IDLE, e0, n, code_l[k], g_l[k], g_l[k], 100, dn_m, sat_l[k], err_l[k], bad, first);
      check(bad == 0 && fr_cnt_l[k] == fr_seen[k],
            $sformatf("%s[%s]: idle state (rst_pix 1, clamp 1, s1 0, s3 0, s2 1, trim %0d, half 1, g4 %b, cmp_en 0, cal_done %b) for %0d cycles%s%s",
                      tag, lane_name(k), code_l[k], g_l[k], dn_m, n,
                      pick(bad == 0, "", $sformatf(" [%0d cycles off, first %s]", bad, first)),
                      pick(fr_cnt_l[k] == fr_seen[k], "", " [a frame ran]")));
      fr_seen[k] = fr_cnt_l[k];
    end
  endtask

  // Every main lane in the reset state 1 ns after rst_n fell (no clock edge needed: kept by
  // keep_at_once), and in the record from edge e0 for n edges.
  logic [18:0] at_once [0:NM-1];
  task automatic keep_at_once();
    for (int k = 0; k < NM; k++) at_once[k] = outputs_of(k);
  endtask
  task automatic judge_reset(input string tag, input integer e0, input integer n);
    integer bad;
    string first;
    logic [18:0] now;
    for (int k = 0; k < NM; k++) begin
      now = at_once[k];
      trace_check(k, K_RESET, e0, n, 6'd32, 1'b0, 1'b0, 100, 1'b0, 1'b0, 1'b0, bad, first);
      check(now === {want_reset(), 2'b00} && bad == 0,
            $sformatf("%s[%s]: reset state at once (%s) and at the %0d edges after%s", tag, lane_name(k), show(now), n,
                      pick(bad == 0, "", $sformatf(" [%0d cycles off, first %s]", bad, first))));
    end
  endtask

  // --- the cases ------------------------------------------------------------------------------------------
  logic [5:0] ref_code [0:NM-1];
  real        ref_res [0:NM-1];
  real        b2b_4na [0:NM-1];

  task automatic keep_reference();
    for (int k = 0; k < NM; k++) begin ref_code[k] = code_l[k]; ref_res[k] = res_l[k]; end
  endtask
  task automatic judge_same_code(input string tag);
    for (int k = 0; k < NM; k++)
      check(code_l[k] === ref_code[k] && sat_l[k] === 1'b0 && err_l[k] === 1'b0 && fabs(res_l[k] - ref_res[k]) < VTOL,
            $sformatf("%s[%s]: code %0d (want %0d as before), sat %b, err %b, residual %+0.3f mV (want %+0.3f mV)",
                      tag, lane_name(k), code_l[k], ref_code[k], sat_l[k], err_l[k], res_l[k] * 1e3, ref_res[k] * 1e3));
  endtask

  // the reading of a frame that began right after the last judged one came in with it
  task automatic fr_seen_minus_one();
    for (int k = 0; k < NM; k++) fr_seen[k] = fr_cnt_l[k] - 1;
  endtask
  task automatic fr_seen_now();
    for (int k = 0; k < NM; k++) fr_seen[k] = fr_cnt_l[k];
  endtask
  // a start pulse seen at edge e (high 10 ns after edge e - 1, low 10 ns after edge e)
  task automatic start_at_edge(input integer e);
    after_edge(e - 1, 10.0);
    main_start(1'b1);
    after_edge(e, 10.0);
    main_start(1'b0);
  endtask

  real known_pre [0:4];
  integer known_code [0:4], known4_step [0:4];
  real off_now;
  bit ok;
  logic [255:0] seen;
  integer e_mark;

  initial begin : main
    for (int k = 0; k < NM; k++) fr_seen[k] = 0;
    #1;

    // --- power-up: rst_n low 10 us from time 0 (the datasheet's hold), the model's own offset ---------
    apply(22.0e-3, 1'b0);
    #(10000.0 - $realtime);
    release_run('0, CALN);
    judge_all("power-up");

    // --- known answers of the half-unit rounding (architecture, R1) ----------------------------------
    known_pre[0] = 4.9e-3;   known_code[0] = 34;  known4_step[0] = 34;
    known_pre[1] = -4.9e-3;  known_code[1] = 30;  known4_step[1] = 30;
    known_pre[2] = 10.9e-3;  known_code[2] = 37;  known4_step[2] = 37;
    known_pre[3] = 11.1e-3;  known_code[3] = 38;  known4_step[3] = 37;
    known_pre[4] = -10.9e-3; known_code[4] = 27;  known4_step[4] = 27;
    for (int a = 0; a < 5; a++) begin
      calibrate(1000.0, known_pre[a], 1'b0);
      judge_all("known");
      check(code_l[0] == known_code[a] && !sat_l[0] && !err_l[0],
            $sformatf("known answer [ideal]: pre-trim %+0.1f mV -> code %0d (want %0d)", known_pre[a] * 1e3,
                      code_l[0], known_code[a]));
    end

    // --- sweeps of the pre-trim offset ---------------------------------------------------------------
    for (int a = 0; a <= 107; a++) begin                     // -70.05 .. +69.05 mV in 1.3 mV
      calibrate(1000.0, (-70.05 + 1.3 * a) * 1e-3, 1'b0);
      judge_all("sweep");
    end
    for (int a = 0; a <= 130; a++) begin                     // -6.987 .. +6.013 mV in 0.1 mV
      calibrate(1000.0, (-6.987 + 0.1 * a) * 1e-3, 1'b0);
      judge_all("sweep fine");
    end
    begin : ends
      real ends_mv [0:11];
      ends_mv[0] = 60.5; ends_mv[1] = 61.3; ends_mv[2] = 61.9; ends_mv[3] = 62.2; ends_mv[4] = 62.7;
      ends_mv[5] = 63.4; ends_mv[6] = 64.1; ends_mv[7] = 64.8; ends_mv[8] = 65.6; ends_mv[9] = 75.0;
      ends_mv[10] = 100.0; ends_mv[11] = 300.0;
      for (int a = 0; a < 12; a++) begin
        calibrate(1000.0, ends_mv[a] * 1e-3, 1'b0);
        judge_all("range end");
        calibrate(1000.0, -ends_mv[a] * 1e-3, 1'b0);
        judge_all("range end");
      end
    end
    // both ends saturate in the ideal lane (code 63 above +61 mV, code 0 at -63 mV and below)
    calibrate(1000.0, 61.3e-3, 1'b0);
    check(code_l[0] == 63 && sat_l[0] && !err_l[0], $sformatf("range [ideal]: +61.3 mV -> code %0d, sat %b (want 63, 1)", code_l[0], sat_l[0]));
    calibrate(1000.0, 60.9e-3, 1'b0);
    check(code_l[0] == 62 && !sat_l[0] && !err_l[0], $sformatf("range [ideal]: +60.9 mV -> code %0d, sat %b (want 62, 0)", code_l[0], sat_l[0]));
    calibrate(1000.0, -63.1e-3, 1'b0);
    check(code_l[0] == 0 && sat_l[0] && !err_l[0], $sformatf("range [ideal]: -63.1 mV -> code %0d, sat %b (want 0, 1)", code_l[0], sat_l[0]));
    calibrate(1000.0, -62.9e-3, 1'b0);
    check(code_l[0] == 1 && !sat_l[0] && !err_l[0], $sformatf("range [ideal]: -62.9 mV -> code %0d, sat %b (want 1, 0)", code_l[0], sat_l[0]));

    // --- a lit detector at power-up: the pixel stays in reset through calibration --------------------
    off_now = 13.37e-3;
    calibrate(1000.0, off_now, 1'b1);
    judge_all("dark reference");
    keep_reference();
    iph_m = 4.0e-9;
    calibrate(1000.0, off_now, 1'b1);
    judge_all("lit 4 nA");
    judge_same_code("lit 4 nA, same code as dark");

    // --- frames after the lit calibration --------------------------------------------------------------
    iph_m = 0.0;
    fr_seen_now();
    start_pulse(1);
    wait_frame_cycle(FLEN);
    judge_frame("frame dark", FLEN, 0.0, 100);
    for (int k = 0; k < NM; k++)
      check(fabs((fr_out_l[k] - vref_l[k]) - (res_l[k] - n_chk_l[k] + fr_n_l[k])) < VTOL,
            $sformatf("frame dark [%s]: OUT - VREF %+0.4f mV = the calibration's residual %+0.4f mV (noise of the two transfers apart)",
                      lane_name(k), (fr_out_l[k] - vref_l[k]) * 1e3, res_l[k] * 1e3));
    begin : lit_frames
      real iphs [0:2];
      iphs[0] = 40.0e-12; iphs[1] = 1.0e-9; iphs[2] = 4.0e-9;
      for (int a = 0; a < 3; a++) begin
        iph_m = iphs[a];
        start_pulse(1);
        wait_frame_cycle(FLEN);
        judge_frame($sformatf("frame %0.3g nA", iphs[a] * 1e9), FLEN, iphs[a] * 10.0e-6, 100);
      end
      for (int k = 0; k < NM; k++) b2b_4na[k] = fr_last[k];
    end
    // light switched off in the middle of the integration (frame cycle 62, 37 ns into it)
    iph_m = 4.0e-9;
    start_pulse(1);
    after_edge(e_frame + 62, 37.0);
    iph_m = 0.0;
    wait_frame_cycle(FLEN);
    judge_frame("frame 4 nA to dark mid-integration", FLEN, 4.0e-9 * (50.0 * TCLK + 37.0) * 1e-9, 100);
    // light only between the reset's opening and the clamp's: CDS removes it
    start_pulse(1);
    after_edge(e_frame + 6, 13.0);
    iph_m = 4.0e-9;
    after_edge(e_frame + 8, 41.0);
    iph_m = 0.0;
    wait_frame_cycle(FLEN);
    judge_frame("frame lit before the clamp opens only", FLEN, 0.0, 100);
    // a bright frame: OUT at the amplifier's upper limit
    iph_m = 20.0e-9;
    start_pulse(1);
    wait_frame_cycle(FLEN);
    judge_frame("frame 20 nA (OUT limited)", FLEN, 20.0e-9 * 10.0e-6, 100);

    // --- long idle at 4 nA, then a 4 nA frame: the same as back to back ------------------------------
    iph_m = 4.0e-9;
    @(posedge clk);
    #1;
    e_mark = cyc + 1;
    repeat (1000) @(posedge clk);
    #25;
    judge_idle("idle 100 us at 4 nA", e_mark, 1000);
    start_pulse(1);
    wait_frame_cycle(FLEN);
    judge_frame("frame 4 nA after 100 us idle", FLEN, 4.0e-9 * 10.0e-6, 100);
    for (int k = 0; k < NM; k++)
      check(fabs(fr_last[k] - b2b_4na[k]) < FTOL,
            $sformatf("idle [%s]: 4 nA frame after 100 us idle %+0.4f mV against back to back %+0.4f mV (noise apart)",
                      lane_name(k), (fr_last[k] - vref_l[k]) * 1e3, (b2b_4na[k] - vref_l[k]) * 1e3));
    iph_m = 0.0;

    // --- start at awkward times ---------------------------------------------------------------------
    // pulses seen at calibration edges 5, 20, 30, 48 and 60: held as one request, the calibration as
    // without them, then one frame from edge 63
    main_rst(1'b0);
    apply(off_now, 1'b1);
    #1000;
    seen = '0;
    seen[5] = 1; seen[20] = 1; seen[30] = 1; seen[48] = 1; seen[60] = 1;
    fr_seen_now();
    release_run(seen, CALN);
    judge_all("start during calibration");
    judge_same_code("start during calibration, same code");
    e_frame = e_rel + 1 + DONE + 1;
    wait_frame_cycle(FLEN);
    judge_frame("start during calibration: held, its frame from cycle 63", FLEN, 0.0, 100);
    repeat (200) @(posedge clk);
    #25;
    judge_idle("start during calibration: one frame for five pulses, then idle", e_frame + FLEN, 200);

    // seen at edge 62, where the calibration ends: held; a frame from edge 63
    main_rst(1'b0);
    apply(off_now, 1'b1);
    #1000;
    seen = '0;
    seen[DONE] = 1;
    fr_seen_now();
    release_run(seen, CALN);
    judge_all("start at the edge of cal_done");
    e_frame = e_rel + 1 + DONE + 1;
    wait_frame_cycle(FLEN);
    judge_frame("start seen at the edge where cal_done rises: held, a frame from cycle 63", FLEN, 0.0, 100);

    // rising in the cycle where cal_done rose (seen at edge 63, the first idle edge): a frame from there
    main_rst(1'b0);
    apply(off_now, 1'b1);
    #1000;
    seen = '0;
    seen[DONE + 1] = 1;
    fr_seen_now();
    release_run(seen, CALN);
    judge_all("start as cal_done rises");
    e_frame = e_rel + 1 + DONE + 1;
    wait_frame_cycle(FLEN);
    judge_frame("frame started in the cycle cal_done rose", FLEN, 0.0, 100);

    // held high from calibration edge 30 to 20 cycles after cal_done: its rise at 30 is held, one
    // frame from edge 63, and no other (no other rising edge)
    main_rst(1'b0);
    apply(off_now, 1'b1);
    #1000;
    seen = '0;
    for (int e = 30; e <= DONE + 20; e++) seen[e] = 1;
    fr_seen_now();
    release_run(seen, 100);
    judge_all("start held across the end of calibration");
    e_frame = e_rel + 1 + DONE + 1;
    wait_frame_cycle(FLEN);
    judge_frame("start held across the end of calibration: one frame from cycle 63", FLEN, 0.0, 100);
    repeat (200) @(posedge clk);
    #25;
    judge_idle("start held across the end of calibration: no second frame", e_frame + FLEN, 200);
    start_pulse(1);
    wait_frame_cycle(FLEN);
    judge_frame("a pulse after the held start: a frame", FLEN, 0.0, 100);

    // twice in one frame: seen again at frame cycles 50 and 115, held as one request: the next frame
    // from cycle 122 (READ_CYCLES after S2), then idle
    start_pulse(1);
    e_mark = e_frame;
    start_at_edge(e_mark + 50);
    start_at_edge(e_mark + 115);
    wait_frame_cycle(FLEN);
    judge_frame("start twice in a frame: the first frame", FLEN, 0.0, 100);
    e_frame = e_mark + FLEN;
    wait_frame_cycle(FLEN);
    judge_frame("start twice in a frame (cycles 50 and 115): one more frame, from cycle 122", FLEN, 0.0, 100);
    repeat (200) @(posedge clk);
    #25;
    judge_idle("start twice in a frame: idle after the two frames", e_frame + FLEN, 200);
    // seen at frame cycles 116 and 121 (idle outputs, the frame still reading): from cycle 122; seen
    // at 122 and 123: from there
    begin : at_frame_end
      integer ss [0:3];
      ss[0] = 116; ss[1] = 121; ss[2] = 122; ss[3] = 123;
      for (int a = 0; a < 4; a++) begin
        start_pulse(1);
        e_mark = e_frame;
        start_at_edge(e_mark + ss[a]);
        wait_frame_cycle(FLEN);
        judge_frame($sformatf("start seen at frame cycle %0d: the frame before it", ss[a]), FLEN, 0.0, 100);
        e_frame = e_mark + ((ss[a] < FLEN) ? FLEN : ss[a]);
        wait_frame_cycle(FLEN);
        judge_frame($sformatf("start seen at frame cycle %0d: the next frame from cycle %0d", ss[a],
                              (ss[a] < FLEN) ? FLEN : ss[a]), FLEN, 0.0, 100);
        repeat (20) @(posedge clk);
      end
    end

    // held high across a frame's end: one frame, then idle
    start_pulse(250);
    e_mark = e_frame;
    wait_frame_cycle(FLEN);
    judge_frame("start held across a frame's end", FLEN, 0.0, 100);
    repeat (200) @(posedge clk);
    #25;
    judge_idle("start held across a frame's end: no second frame", e_mark + FLEN, 300);

    // a one-cycle pulse, with light
    iph_m = 1.0e-9;
    start_pulse(1);
    wait_frame_cycle(FLEN);
    judge_frame("one-cycle start pulse, 1 nA", FLEN, 1.0e-9 * 10.0e-6, 100);
    iph_m = 0.0;

    // --- exposure: tint read at frame cycle 0, taken into [10, 10000] ------------------------------
    iph_m = 10.0e-12;
    begin : exposure
      integer tints [0:6], nn [0:6];
      tints[0] = 0;     nn[0] = 10;
      tints[1] = 9;     nn[1] = 10;
      tints[2] = 10;    nn[2] = 10;
      tints[3] = 100;   nn[3] = 100;
      tints[4] = 10000; nn[4] = 10000;
      tints[5] = 10001; nn[5] = 10000;
      tints[6] = 16383; nn[6] = 10000;
      for (int a = 0; a < 7; a++) begin
        tint_m = tints[a][13:0];
        start_pulse(1);
        after_edge(e_frame + 2, 10.0);
        tint_m = 14'd37;                          // a change after frame cycle 0 changes nothing
        wait_frame_cycle(nn[a] + 22);
        judge_frame($sformatf("exposure tint %0d -> %0d cycles, 10 pA", tints[a], nn[a]), nn[a] + 22,
                    10.0e-12 * nn[a] * TCLK * 1.0e-9, nn[a]);
      end
      tint_m = 14'd100;
    end
    iph_m = 0.0;

    // --- calibration on demand: no rst_n ----------------------------------------------------------------
    apply(-20.3e-3, 1'b1);                      // the offset moved since the last calibration
    fr_seen_now();
    cal_run();
    judge_all("cal on demand");
    apply(4.9e-3, 1'b1);
    cal_run();
    judge_all("cal on demand");
    check(code_l[0] == 34, $sformatf("cal on demand [ideal]: pre-trim +4.9 mV -> code %0d (want 34)", code_l[0]));
    apply(off_now, 1'b1);
    cal_run();
    judge_all("cal on demand");
    start_pulse(1);
    wait_frame_cycle(FLEN);
    judge_frame("frame dark after a calibration on demand", FLEN, 0.0, 100);

    // --- x4 -----------------------------------------------------------------------------------------------
    // gain4 raised in idle: seen (its synchroniser) at the third edge: cal_done low from there, g4 held
    @(posedge clk);
    #37;
    gain4_m = 1'b1;
    e_mark = cyc + 3;
    dn_m = 1'b0;
    after_edge(e_mark + 40, 25.0);
    judge_idle("gain4 raised in idle: cal_done low, g4 held at 0", e_mark, 40);
    iph_m = 1.0e-9;
    start_pulse(1);
    wait_frame_cycle(FLEN);
    judge_frame("gain4 raised: a frame in the gain of the last calibration (x2), cal_done low", FLEN, 1.0e-9 * 10.0e-6, 100);
    iph_m = 0.0;
    dn_m = 1'b1;
    cal_run();                                  // takes gain4: x4 from cycle 2
    judge_all("x4 calibration on demand");
    // known answers: the pre-trim offset made by the clamp's step at B, through the x4 transfer
    for (int a = 0; a < 5; a++) begin
      apply_b4(known_pre[a]);
      cal_run();
      judge_all("known x4");
      check(code_l[0] == known_code[a] && !sat_l[0] && !err_l[0] && g_l[0],
            $sformatf("known answer x4 [ideal]: clamp step at B %+0.4f mV, G_CA4 %0.2f, ALPHA4 / ALPHA %0.4f -> pre-trim %+0.3f mV -> code %0d (want %0d)",
                      b0(0, 1) * 1e3, gca4_l[0], alpha4_l[0] / alpha_l[0], pretrim(0, 1) * 1e3, code_l[0], known_code[a]));
      check(code_l[8] == known4_step[a] && !sat_l[8] && !err_l[8] && g_l[8],
            $sformatf("known answer x4 [x4_step]: clamp step at B %+0.4f mV, G_CA4 %0.2f, ALPHA4 / ALPHA %0.4f, STEP4 %0.2f mV -> pre-trim %+0.3f mV -> code %0d (want %0d)",
                      b0(8, 1) * 1e3, gca4_l[8], alpha4_l[8] / alpha_l[8], step4_l[8] * 1e3, pretrim(8, 1) * 1e3,
                      code_l[8], known4_step[a]));
    end
    // sweeps of the x4 pre-trim offset (power-up calibrations with gain4 high: x4 from cycle 2)
    for (int a = 0; a <= 35; a++) begin                      // -70.013 .. +66.487 mV in 3.9 mV
      calibrate(1000.0, (-70.013 + 3.9 * a) * 1e-3, 1'b0);
      judge_all("sweep x4");
    end
    for (int a = 0; a <= 60; a++) begin                      // -3.013 .. +2.987 mV in 0.1 mV
      calibrate(1000.0, (-3.013 + 0.1 * a) * 1e-3, 1'b0);
      judge_all("sweep fine x4");
    end
    // x4 frames
    calibrate(1000.0, off_now, 1'b1);
    judge_all("x4 power-up calibration");
    fr_seen_now();
    begin : x4_frames
      real iphs [0:3];
      iphs[0] = 0.0; iphs[1] = 0.4e-9; iphs[2] = 2.0e-9; iphs[3] = 20.0e-9;
      for (int a = 0; a < 4; a++) begin
        iph_m = iphs[a];
        start_pulse(1);
        wait_frame_cycle(FLEN);
        judge_frame($sformatf("frame x4 %0.3g nA", iphs[a] * 1e9), FLEN, iphs[a] * 10.0e-6, 100);
      end
    end
    iph_m = 0.0;
    // rst_n in x4 idle: g4 = 0 at once; the power-up calibration takes x4 again
    @(posedge clk);
    #37;
    main_rst(1'b0);
    #1;
    keep_at_once();
    e_mark = cyc + 1;
    repeat (5) @(posedge clk);
    #25;
    judge_reset("rst_n in x4 idle", e_mark, 5);
    apply(off_now, 1'b1);
    #1000;
    release_run('0, CALN);
    judge_all("power-up calibration with gain4 high: x4 again");
    // gain4 back to 0: cal_done low, g4 held at 1; a calibration on demand back to x2
    @(posedge clk);
    #37;
    gain4_m = 1'b0;
    e_mark = cyc + 3;
    dn_m = 1'b0;
    after_edge(e_mark + 20, 25.0);
    judge_idle("gain4 back to 0: cal_done low, g4 held at 1", e_mark, 20);
    dn_m = 1'b1;
    apply(off_now, 1'b1);
    cal_run();
    judge_all("back to x2 on demand");
    judge_same_code("back to x2, the code of x2 at this offset");

    // --- rst_n again in the middle of a frame, and of a calibration --------------------------------
    fr_seen_now();
    start_pulse(1);
    after_edge(e_frame + 62, 37.0);
    main_rst(1'b0);
    #1;
    keep_at_once();
    e_mark = cyc + 1;
    repeat (5) @(posedge clk);
    #25;
    judge_reset("rst_n in a frame (cycle 70)", e_mark, 5);
    apply(off_now, 1'b1);
    #1000;
    release_run('0, CALN);
    judge_all("calibration after rst_n in a frame");
    judge_same_code("calibration after rst_n in a frame, same code");

    main_rst(1'b0);
    apply(off_now, 1'b1);
    #1000;
    @(posedge clk);
    #30;
    e_rel = cyc;
    main_rst(1'b1);
    after_edge(e_rel + 1 + 33, 37.0);
    main_rst(1'b0);                           // in the search, bit 3's settling
    #1;
    keep_at_once();
    e_mark = cyc + 1;
    repeat (4) @(posedge clk);
    #25;
    judge_reset("rst_n in a calibration (cycle 33)", e_mark, 4);
    apply(off_now, 1'b1);
    #1000;
    release_run('0, CALN);
    judge_all("calibration after rst_n in a calibration");
    judge_same_code("calibration after rst_n in a calibration, same code");

    // --- early releases of rst_n on a climbing pixel -----------------------------------------------
    wait (e_fin == NE);
    for (int i = NM; i < XM; i++) begin
      bit flagged;
      flagged = e_sat_l[i] || e_err_l[i];
      if (e_climb(i) >= 4 && !(flagged || fabs(e_out_l[i] - vref_l[i]) <= 4.0e-3)) check_listed(1'b0,
            $sformatf("early [%s]: cal_done after %0d cycles, code %0d, sat %b, err %b, dark frame OUT - VREF %+0.3f mV (unflagged: limit 4 mV)",
                      lane_name(i), e_cyc_l[i], e_code_l[i], e_sat_l[i], e_err_l[i], (e_out_l[i] - vref_l[i]) * 1e3));
      else check(e_done_l[i] && e_cyc_l[i] <= 64 && e_frame_l[i] &&
            (flagged || fabs(e_out_l[i] - vref_l[i]) <= 4.0e-3),
            $sformatf("early [%s]: cal_done after %0d cycles, code %0d, sat %b, err %b, dark frame OUT - VREF %+0.3f mV%s",
                      lane_name(i), e_cyc_l[i], e_code_l[i], e_sat_l[i], e_err_l[i],
                      (e_out_l[i] - vref_l[i]) * 1e3, pick(flagged, " (flagged)", " (unflagged: limit 4 mV)")));
    end

    // --- the mode lanes judge themselves; the comparator over every lane ---------------------------
    wait (x_fin == NX);
    begin : comparator
      integer n_asleep, n_lanes;
      n_asleep = 0;
      n_lanes = 0;
      for (int i = 0; i < NL; i++) begin
        n_asleep = n_asleep + asleep_l[i];
        if (asleep_l[i] != 0) n_lanes = n_lanes + 1;
      end
      check(n_asleep == 0, $sformatf("comparator: %0d latches while asleep or waking (cmp_en low, or less than CMP_WAKE_NS since it rose), in %0d of %0d lanes",
                                     n_asleep, n_lanes, NL));
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("listed_misses = %0d", misses);
    $finish;
  end

  // A bench that hangs is a failure too.
  initial begin
    #50_000_000;
    $display("FAIL time-out at %0.1f us", $realtime / 1000.0);
    $display("checks = %0d", checks + 1);
    $display("failures = %0d", failures + 1);
    $display("listed_misses = %0d", misses);
    $finish;
  end
endmodule
