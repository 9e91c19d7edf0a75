// arclume_channel_model -- real-number model of one arclume readout channel, for Icarus.
//
// The analog side of the channel as the controller (rtl/arclume_ctrl.sv) sees it: it takes the same
// 1.8 V controls that the transistor channel takes (with g4, the x4 gain, and cmp_en, the comparator
// awake), and answers with the comparator's decision. OUT is a real. Every figure is a parameter with
// its unit in its name; the model bench (arclume/bench/model.py) writes them from block simulations
// at one corner into a parameter file, and a test bench passes that file's overrides to this module.
// The defaults are the typical corner's figures of the schematic block benches (27 C, 3.3 V), so that
// the module runs on its own; the x4 figures (G_CA4 ... STEP4_V) are a first cut from the plan
// (architecture, Modes) until the x4 blocks have benches of their own, and CMP_WAKE_NS one until
// the comparator's sleep switch has one.
//
// Equations (q: charge integrated on the CTIA since the pixel reset opened, in fC). The gain mode g4
// picks one figure of each pair below: x2 (g4 = 0) or x4 (g4 = 1, the second C1 bank on B and the
// clamp's reference VCDS4; C2 and the trim array do not change):
//   g4 = 0:   VCDS = VCDS_V,  A = ALPHA,  G = G_CA,  CURV = CA_CURV_PER_V,  OFF = out_offset_v,
//             STEP = STEP_V
//   g4 = 1:   VCDS = VCDS4_V, A = ALPHA4, G = G_CA4, CURV = CA_CURV4_PER_V, OFF = out_offset4_v,
//             STEP = STEP4_V
// (out_offset_v, out_offset4_v start at OUT_OFFSET_V, OUT_OFFSET4_V). The clamp and its reference
// follow g4 as it is; a transfer keeps the g4 of its sample (S3's opening); the controller changes
// g4 only while the clamp and S3 are closed.
//
//   CTIA      v_cto = V_CTO_RESET - dv_rise(t) + (q / CINT_F) * (1 - FE_CURV_PER_V * q / CINT_F)
//             dv_rise(t): what the pixel still has to climb to its reset level after power-up:
//               PIX_RISE_V                                          before PIX_RISE_DELAY_S
//               PIX_RISE_V - PIX_SLEW_V_PER_S * (t - PIX_RISE_DELAY_S)   slewing, down to PIX_TAIL_V
//               PIX_TAIL_V * exp(-(t - t_tail) / PIX_RISE_TAU_S)    the tail, from t_tail on
//             (with PIX_SLEW_V_PER_S = 0: PIX_RISE_V * exp(-(t - PIX_RISE_DELAY_S) / PIX_RISE_TAU_S))
//   follower  v_col = GSF * v_cto                            (only its changes matter below)
//   clamp     v_b   = VCDS + CLAMP_INJ_V * A / ALPHA + A * (v_col - v_col(clamp opened))   clamp open
//             v_b   = VCDS                                                clamp closed
//             (the clamp switch's charge divides by B's capacitance, as A = Cc / C(B) does: in x4 its
//             step is CLAMP_INJ_V * ALPHA4 / ALPHA)
//   sample    v_1   = v_b when S3 opens: the summing node's charge is frozen then (bottom-plate
//             sampling; S1 opens one cycle later and moves nothing)
//   transfer  OUT   = VREF_V + OFF + G * (v_1 - VCDS) * (1 - CURV * G * (v_1 - VCDS))
//                     + STEP * (W(32) - W(trim)) + STEP * HALF_LSB * (1 - half) + n_frozen
//             while S2 is closed; W(c) = sum of the set bits' weights TRIM_Wk_LSB (nominally 2^k);
//             the plates sat at code 32 with the half unit at VSTEP when S3 opened, so OUT moves by
//             the difference (charge on the summing node is conserved)
//   reset     OUT   = VBIAS_V                                             S3 closed
//   limits    OUT clipped to [OUT_MIN_V, OUT_MAX_V]
//   noise     n_frozen ~ N(0, NOISE_OUT_V), one draw for each transfer (each opening of S3): the
//             noise of the single sample stays in every compare of that transfer (design review R8)
//   compare   on the rising edge of latch: cmp = (OUT - VREF_V - CMP_OFFSET_V + h) > 0 after
//             CMP_DELAY_NS, where h = +CMP_HYST_V/2 when the last decision was 1, else -CMP_HYST_V/2;
//             awake only while cmp_en = 1 and from CMP_WAKE_NS after cmp_en rose: a latch at any
//             other time gives the opposite decision (cmp = the inverse of the above), so that a latch
//             of a sleeping comparator shows as a wrong code, and counts in asleep_latches; between
//             latches cmp holds its last decision, asleep or awake
//
// The amplifier settles at once in this model: the controller gives every change two 100 ns cycles
// and the transistors settle in 0.3 us at the worst corner, which the model does not show.
// The mismatch and noise terms are also held in variables (cmp_offset_v, out_offset_v, out_offset4_v,
// clamp_inj_v, trim_w_lsb[], noise_out_v, seed) that a statistical bench may set before a calibration;
// clamp_inj_v stands for CLAMP_INJ_V in the equations.
`timescale 1ns/1ps

module arclume_channel_model #(
    // front end: CTIA, source follower, clamp CDS
    parameter real CINT_F          = 61.0e-15,  // effective integration capacitance (charge / CTIA swing)
    parameter real FE_CURV_PER_V   = 0.0,       // loss of slope per volt of CTIA swing
    parameter real GSF             = 0.93,      // column swing / CTIA swing
    parameter real ALPHA           = 0.89,      // clamp transfer dV(B)/dV(column)
    parameter real CLAMP_INJ_V     = 0.0,       // step of B as the clamp opens (its switch's charge)
    parameter real PIX_RISE_V      = 0.0,       // CTIA reset level still to climb at PIX_RISE_DELAY_S
    parameter real PIX_RISE_DELAY_S = 0.0,      // time (from the supplies' start) the climb starts
    parameter real PIX_SLEW_V_PER_S = 0.0,      // its slew (the load's current into the CTIA output)
    parameter real PIX_TAIL_V      = 0.0,       // climb left when the slew ends and the tail starts
    parameter real PIX_RISE_TAU_S  = 1.0e-6,    // the tail's time constant
    // charge amplifier and trim DAC (x2, g4 = 0)
    parameter real G_CA            = 1.86,      // C1/C2 with its deficit: dOUT/dV1
    parameter real CA_CURV_PER_V   = 0.0,       // loss of slope per volt of output swing
    parameter real OUT_OFFSET_V    = 0.022,     // pre-trim offset: OUT - VREF of a dark transfer at code 32
    parameter real STEP_V          = 2.0e-3,    // one trim step at OUT
    parameter real HALF_LSB        = 0.57,      // the half unit, in steps
    parameter real TRIM_W0_LSB     = 1.0,       // weights of the trim bits, in steps
    parameter real TRIM_W1_LSB     = 2.0,
    parameter real TRIM_W2_LSB     = 4.0,
    parameter real TRIM_W3_LSB     = 8.0,
    parameter real TRIM_W4_LSB     = 16.0,
    parameter real TRIM_W5_LSB     = 32.0,
    // x4 (g4 = 1): C1/C2 = 4 through a second C1 bank on B; first cut, before its block benches
    parameter real G_CA4           = 3.5,       // dOUT/dV1 in x4 (4 with the deficit of C2's overlap)
    parameter real CA_CURV4_PER_V  = 0.0,       // loss of slope per volt of output swing, x4
    parameter real ALPHA4          = 0.80,      // clamp transfer in x4: Cc / (Cc + 2 C1 + Cp)
    parameter real VCDS4_V         = 1.19,      // the clamp's reference in x4: VBIAS - (VBIAS - VREF) / 3.6
    parameter real OUT_OFFSET4_V   = 0.022,     // pre-trim offset in x4 (S3's charge on the same C2)
    parameter real STEP4_V         = 2.0e-3,    // one trim step at OUT in x4 (C2 does not change)
    parameter real OUT_MIN_V       = 0.35,      // output limits of the amplifier
    parameter real OUT_MAX_V       = 3.0,
    // references (the channel's pins)
    parameter real VREF_V          = 0.9,
    parameter real VCDS_V          = 1.088,
    parameter real VBIAS_V         = 1.30,
    // comparator
    parameter real CMP_OFFSET_V    = 0.0,       // input offset (OUT side positive)
    parameter real CMP_HYST_V      = 0.1e-3,    // hysteresis
    parameter real CMP_DELAY_NS    = 15.0,      // latch command to decision at the logic's input
    parameter real CMP_WAKE_NS     = 1000.0,    // cmp_en rising to decisions that hold (first cut)
    // noise frozen into each transfer, at OUT
    parameter real NOISE_OUT_V     = 0.0,
    parameter integer SEED         = 1
) (
    input  real        iph_a,      // photocurrent out of the detector node (A); positive raises OUT
    input  logic       rst_pix,
    input  logic       sel,
    input  logic       clamp,
    input  logic       s1,
    input  logic       s2,
    input  logic       s3,
    input  logic       latch,
    input  logic [5:0] trim,
    input  logic       half,
    input  logic       g4,         // x4 gain
    input  logic       cmp_en,     // comparator awake
    output logic       cmp,
    output real        out_v
);

  // mismatch and noise terms, from the parameters; a statistical bench may overwrite them
  real    cmp_offset_v = CMP_OFFSET_V;
  real    out_offset_v = OUT_OFFSET_V;
  real    out_offset4_v = OUT_OFFSET4_V;
  real    clamp_inj_v  = CLAMP_INJ_V;
  real    noise_out_v  = NOISE_OUT_V;
  real    trim_w_lsb [0:5];
  integer seed         = SEED;
  initial begin
    trim_w_lsb[0] = TRIM_W0_LSB; trim_w_lsb[1] = TRIM_W1_LSB; trim_w_lsb[2] = TRIM_W2_LSB;
    trim_w_lsb[3] = TRIM_W3_LSB; trim_w_lsb[4] = TRIM_W4_LSB; trim_w_lsb[5] = TRIM_W5_LSB;
  end

  // --- front end ---------------------------------------------------------------------------------
  real q_c = 0.0;          // charge integrated since the pixel reset opened (C)
  real t_last_s = 0.0;     // time of the last integration update
  real i_last_a = 0.0;

  // The climb of the reset level after power-up (0 once settled).
  function automatic real dv_rise(input real t_s);
    real t_tail;
    if (PIX_RISE_V == 0.0) return 0.0;
    if (t_s <= PIX_RISE_DELAY_S) return PIX_RISE_V;
    if (PIX_SLEW_V_PER_S <= 0.0)
      return PIX_RISE_V * $exp(-(t_s - PIX_RISE_DELAY_S) / PIX_RISE_TAU_S);
    t_tail = PIX_RISE_DELAY_S + (PIX_RISE_V - PIX_TAIL_V) / PIX_SLEW_V_PER_S;
    if (t_s < t_tail) return PIX_RISE_V - PIX_SLEW_V_PER_S * (t_s - PIX_RISE_DELAY_S);
    return PIX_TAIL_V * $exp(-(t_s - t_tail) / PIX_RISE_TAU_S);
  endfunction

  // CTIA output against its settled reset level, at time t_s with charge q_c integrated.
  function automatic real v_cto(input real t_s, input real q);
    real swing;
    swing = q / CINT_F;
    return -dv_rise(t_s) + swing * (1.0 - FE_CURV_PER_V * swing);
  endfunction

  // Integrate the photocurrent up to now, piecewise constant between its changes.
  task automatic integrate;
    real t_s;
    t_s = $realtime * 1.0e-9;
    if (!rst_pix) q_c = q_c + i_last_a * (t_s - t_last_s);
    t_last_s = t_s;
    i_last_a = iph_a;
  endtask

  always @(iph_a) integrate();
  always @(rst_pix) begin
    integrate();
    q_c = 0.0;             // reset closes: the charge is cleared; reset opens: integration starts
  end

  function automatic real v_col_now();
    real t_s;
    t_s = $realtime * 1.0e-9;
    return GSF * v_cto(t_s, q_c + (rst_pix ? 0.0 : i_last_a * (t_s - t_last_s)));
  endfunction

  real  v_col_clamped = 0.0;  // column level when the clamp opened
  real  v1 = 0.0;             // B, sampled when S3 opened
  logic g4_tx = 1'b0;         // the gain mode of that sample
  real  n_frozen = 0.0;       // the noise of this transfer

  // the gain mode's figures (g4 = 1: x4)
  function automatic real vcds(input logic g);
    return (g === 1'b1) ? VCDS4_V : VCDS_V;
  endfunction
  function automatic real alpha(input logic g);
    return (g === 1'b1) ? ALPHA4 : ALPHA;
  endfunction

  always @(clamp) if (!clamp) v_col_clamped = v_col_now();

  function automatic real v_b_now();
    if (clamp) return vcds(g4);
    return vcds(g4) + clamp_inj_v * alpha(g4) / ALPHA + alpha(g4) * (v_col_now() - v_col_clamped);
  endfunction

  always @(negedge s3) begin
    v1 = v_b_now();
    g4_tx = g4;
    n_frozen = noise_out_v * $dist_normal(seed, 0, 1000000) / 1.0e6;
  end

  // --- charge amplifier with the trim DAC on its summing node ----------------------------------
  function automatic real weight(input logic [5:0] c);
    real w;
    w = 0.0;
    for (int k = 0; k < 6; k++) if (c[k]) w = w + trim_w_lsb[k];
    return w;
  endfunction

  function automatic real clip(input real v);
    if (v < OUT_MIN_V) return OUT_MIN_V;
    if (v > OUT_MAX_V) return OUT_MAX_V;
    return v;
  endfunction

  real out_held = VBIAS_V;    // OUT while neither S3 nor S2 is closed: the last level held
  always @* begin
    real dv, o, step;
    if (s3) out_v = VBIAS_V;
    else if (s2) begin
      if (g4_tx === 1'b1) begin
        dv = G_CA4 * (v1 - VCDS4_V);
        o = out_offset4_v + dv * (1.0 - CA_CURV4_PER_V * dv);
        step = STEP4_V;
      end else begin
        dv = G_CA * (v1 - VCDS_V);
        o = out_offset_v + dv * (1.0 - CA_CURV_PER_V * dv);
        step = STEP_V;
      end
      o = VREF_V + o + step * (weight(6'd32) - weight(trim)) + step * HALF_LSB * (1.0 - half) + n_frozen;
      out_v = clip(o);
    end else out_v = out_held;
  end
  always @(negedge s2) out_held = out_v;
  always @(posedge s3) out_held = VBIAS_V;
  // OUT between S3 opening and S2 closing: the reset level (the model ignores the small step of
  // injection that the transistors show then)

  // --- comparator ----------------------------------------------------------------------------------
  logic    decision = 1'b0;
  realtime t_wake = 0.0;         // cmp_en's last rise
  integer  asleep_latches = 0;   // latches while asleep or still waking
  always @(posedge cmp_en) t_wake = $realtime;
  initial cmp = 1'b0;
  always @(posedge latch) begin
    real h;
    h = decision ? CMP_HYST_V / 2.0 : -CMP_HYST_V / 2.0;
    decision = (out_v - VREF_V - cmp_offset_v + h) > 0.0;
    if (cmp_en !== 1'b1 || $realtime - t_wake < CMP_WAKE_NS) begin
      decision = !decision;
      asleep_latches = asleep_latches + 1;
    end
    cmp <= #(CMP_DELAY_NS) decision;
  end

  // sel is taken for its port; a deselected pixel is not modelled (the channel keeps it selected).
  wire unused_sel = sel;

endmodule
