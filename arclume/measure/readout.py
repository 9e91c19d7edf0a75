"""Figures of the whole-channel benches (cal, frame, supply, early, modes, long_frame, first_frame),
from their waveforms; the range bench, without the logic, has its own (arclume.measure.range_path).

Each bench writes `<bench>.txt` in its run folder ($SIGNOFF_DIR) with ngspice's wrdata; this module
reads it and prints `name = number` lines that signoff judges. Usage, as a bench's post script:

    python3 -m arclume.measure.readout {cal|frame|supply|early|modes|long_frame|first_frame} [folder]

Vectors it reads (1.8 V logic nets at the channel's ports, except OUT, VREF and the currents):
    v(clk) v(rst_n) v(start) v(cal_done) v(clamp) v(s2) v(s3) v(half) v(out) v(vrefc)
    v(cal_sat) v(cal_err)   (cal, frame, early) the calibration's flags
    v(cmp_en) v(g4)         (cal, modes) the comparator's wake and the gain register
    i(vphm)   photocurrent, positive when it is drawn out of the pixel's input
    i(vavdd)  analog supply current (ngspice's sign: negative while the source delivers)

Times follow the logic's own edges, never fixed instants:
  * calibration: rst_n rises at t_rst; cal_done rises at t_done; cal_cycles counts clk rising edges in
    (t_rst, t_done]; the pre-trim offset is OUT - VREF 10 ns before the half unit first drops (code 32,
    half at rest, S2 closed for 3 cycles); the residual is OUT - VREF 400 ns after t_done (final code,
    half back at rest, S2 still closed); the flags cal_err and cal_sat are read there too.
  * a calibration on demand (the cal bench's second): it starts at the clock edge where cmp_en rises
    (the comparator wakes in a calibration's first cycle) after the one before has ended; its cycles
    count the clk rising edges from that edge to its cal_done, and its other figures are read as the
    first's. v(g4), the logic's gain register, must be high when it ends (the bench asks for x4).
  * a frame: its S2 rising edge after t_done; OUT is read 400 ns later (output valid); its charge is
    the photocurrent integrated from the clamp's opening to S3's opening before that edge, and its
    exposure is that interval.
"""

import os
import sys

import numpy as np

from arclume.measure import linearity, settling
from arclume.measure.waveform import (WaveformError, column, crossings, integral_over, mean_over,
                                      print_figures, read_wrdata, value_at)

VALID_NS = 400.0          # output valid after S2 closes
PRETRIM_LEAD_NS = 10.0    # read the pre-trim offset this long before the half unit drops
SPAN_V = 1.4              # the range row's span above dark
MAX_INL = 0.01            # 1 % of the span


def _level(v):
    """Logic threshold: halfway between the net's low and high over the record."""
    lo, hi = float(np.min(v)), float(np.max(v))
    if hi - lo < 0.5:
        raise WaveformError("a logic net never switches (swing under 0.5 V)")
    return 0.5 * (lo + hi)


def edges(wave, name, rising=True):
    t, v = column(wave, "time"), column(wave, name)
    return crossings(t, v, _level(v), rising)


def first_after(times, t0, what):
    later = times[times > t0]
    if len(later) == 0:
        raise WaveformError(f"no {what} after t = {t0 * 1e6:.3f} us")
    return float(later[0])


def last_before(times, t0, what):
    earlier = times[times < t0]
    if len(earlier) == 0:
        raise WaveformError(f"no {what} before t = {t0 * 1e6:.3f} us")
    return float(earlier[-1])


def offset_at(wave, when):
    """OUT - VREF at a time, in volts."""
    t = column(wave, "time")
    return value_at(t, column(wave, "v(out)"), when) - value_at(t, column(wave, "v(vrefc)"), when)


def _calibration_from(wave, t_start, t_count):
    """The calibration that starts at t_start: {pretrim_mv, residual_mv (signed), cal_cycles, t_done}.
    Its cycles are the clk rising edges after t_count up to its cal_done."""
    t_done = first_after(edges(wave, "v(cal_done)"), t_start, "rise of cal_done")
    clk = edges(wave, "v(clk)")
    cycles = int(np.count_nonzero((clk > t_count) & (clk <= t_done)))
    t_half = first_after(edges(wave, "v(half)", rising=False), t_start, "drop of the half unit")
    if t_half > t_done:
        raise WaveformError("the half unit did not drop before cal_done")
    pretrim = offset_at(wave, t_half - PRETRIM_LEAD_NS * 1e-9)
    residual = offset_at(wave, t_done + VALID_NS * 1e-9)
    return {"pretrim_mv": 1e3 * pretrim, "residual_mv": 1e3 * residual,
            "cal_cycles": cycles, "t_done": t_done}


def calibration(wave):
    """The power-up calibration: {pretrim_mv, residual_mv (signed), cal_cycles, t_done}."""
    t_rst = first_after(edges(wave, "v(rst_n)"), 0.0, "release of rst_n")
    return _calibration_from(wave, t_rst, t_rst)


def calibration_on_demand(wave, t_after):
    """The first calibration that starts after t_after (where cmp_en rises): the power-up
    calibration's figures, with its cycles counted from the clock edge that began it."""
    t_wake = first_after(edges(wave, "v(cmp_en)"), t_after, "rise of cmp_en (a calibration's start)")
    t_edge = last_before(edges(wave, "v(clk)"), t_wake, "clock edge that starts the calibration")
    cal = _calibration_from(wave, t_wake, t_edge - 1e-12)
    cal["t_start"] = t_edge
    return cal


def frames(wave, t_after):
    """[(charge_C, out_V, t_s2)] for each frame whose S2 closes after t_after."""
    t = column(wave, "time")
    iph = column(wave, "i(vphm)")
    out = column(wave, "v(out)")
    s2_up = edges(wave, "v(s2)")
    clamp_down = edges(wave, "v(clamp)", rising=False)
    s3_down = edges(wave, "v(s3)", rising=False)
    result = []
    for t_s2 in s2_up[s2_up > t_after]:
        t_s3 = last_before(s3_down, t_s2, "opening of S3")
        t_cl = last_before(clamp_down, t_s3, "opening of the clamp")
        charge = integral_over(t, iph, t_cl, t_s3)
        result.append((charge, value_at(t, out, t_s2 + VALID_NS * 1e-9), t_s2))
    return result


def cal_figures(wave):
    """The power-up calibration (x2), then the calibration on demand (x4) that follows it."""
    cal = calibration(wave)
    err, sat = calibration_flags(wave, cal)
    cal4 = calibration_on_demand(wave, cal["t_done"])
    err4, sat4 = calibration_flags(wave, cal4)
    g4 = flag_at(wave, "v(g4)", cal4["t_done"] + VALID_NS * 1e-9)
    if not g4:
        raise WaveformError("the gain register g4 is low after the calibration on demand: it did not run in x4")
    return {"pretrim_offset_mv": abs(cal["pretrim_mv"]), "pretrim_signed_mv": cal["pretrim_mv"],
            "residual_offset_mv": abs(cal["residual_mv"]), "residual_signed_mv": cal["residual_mv"],
            "cal_cycles": cal["cal_cycles"], "cal_err": err, "cal_sat": sat, "cal_flagged": err or sat,
            "pretrim4_offset_mv": abs(cal4["pretrim_mv"]), "pretrim4_signed_mv": cal4["pretrim_mv"],
            "residual4_offset_mv": abs(cal4["residual_mv"]), "residual4_signed_mv": cal4["residual_mv"],
            "cal4_cycles": cal4["cal_cycles"], "cal4_err": err4, "cal4_sat": sat4,
            "cal4_flagged": err4 or sat4}


def exposures(wave, t_after):
    """[exposure_s] for each frame whose S2 closes after t_after: its clamp-open to S3-open interval."""
    s2_up = edges(wave, "v(s2)")
    clamp_down = edges(wave, "v(clamp)", rising=False)
    s3_down = edges(wave, "v(s3)", rising=False)
    result = []
    for t_s2 in s2_up[s2_up > t_after]:
        t_s3 = last_before(s3_down, t_s2, "opening of S3")
        result.append(t_s3 - last_before(clamp_down, t_s3, "opening of the clamp"))
    return result


FRAME_ORDER = ("dark", "weak (40 pA)", "strong (4 nA)", "strong (4 nA) after 100 us idle",
               "dark at tint 25", "strong (4 nA) at tint 25")


def frame_figures(wave):
    cal = calibration(wave)
    fr = frames(wave, cal["t_done"])
    if len(fr) != len(FRAME_ORDER):
        raise WaveformError(f"{len(fr)} frames read, expected {len(FRAME_ORDER)}: "
                            + ", ".join(FRAME_ORDER))
    (q0, dark, _), (q1, weak, _), (q2, strong, _), (q3, after_idle, _), (_, dark25, _), (q5, strong25, _) = fr
    ex = exposures(wave, cal["t_done"])
    # exposure: the 4 nA signal at tint 25 against the one at 100, each over its own dark frame, in
    # proportion to the two frames' clamp-to-S3 intervals
    proportion = ((strong25 - dark25) / (strong - dark)) / (ex[5] / ex[2])
    t = column(wave, "time")
    vref = value_at(t, column(wave, "v(vrefc)"), fr[0][2] + VALID_NS * 1e-9)
    err, sat = calibration_flags(wave, cal)
    return {"cal_cycles": cal["cal_cycles"],
            "pretrim_signed_mv": cal["pretrim_mv"],
            "cal_residual_signed_mv": cal["residual_mv"],
            "cal_err": err, "cal_sat": sat, "cal_flagged": err or sat,
            "dark_offset_mv": abs(1e3 * (dark - vref)),
            "dark_offset_signed_mv": 1e3 * (dark - vref),
            "weak_charge_fc": 1e15 * q1, "strong_charge_fc": 1e15 * q2,
            "weak_signal_mv": 1e3 * (weak - dark),
            "signal_v": strong - dark,
            "signal_after_idle_v": after_idle - dark,
            "idle_frame_error_mv": abs(1e3 * (after_idle - strong)),
            "exposure_us": 1e6 * ex[2], "exposure25_us": 1e6 * ex[5],
            "signal25_v": strong25 - dark25, "dark25_offset_mv": 1e3 * (dark25 - vref),
            "exposure_error_pct": abs(100.0 * (proportion - 1.0))}


def supply_figures(wave):
    """Mean AVDD current over the first frame after calibration: its start pulse to output valid."""
    cal = calibration(wave)
    fr = frames(wave, cal["t_done"])
    if not fr:
        raise WaveformError("no frame after calibration")
    t_s2 = fr[0][2]
    t_start = last_before(edges(wave, "v(start)"), t_s2, "start pulse")
    t = column(wave, "time")
    i_avdd = -column(wave, "i(vavdd)")
    return {"iavdd_ua": abs(1e6 * mean_over(t, i_avdd, t_start, t_s2 + VALID_NS * 1e-9)),
            "frame_us": 1e6 * (t_s2 + VALID_NS * 1e-9 - t_start)}


FIRST_FINAL_US = (2.2, 2.4)   # OUT's final value: its mean over this window after S2 closes, S2 holding
FIRST_MIN_STEP_V = 1.0        # the specification's settling case: a 1 V step


def first_frame_figures(wave):
    """The first frame after the power-up calibration, lit: OUT's settling to 0.1 % of its step from
    S2's closing edge (the logic's S2), its final value the mean over FIRST_FINAL_US after that edge."""
    cal = calibration(wave)
    fr = frames(wave, cal["t_done"])
    if len(fr) != 1:
        raise WaveformError(f"{len(fr)} frames read, expected one lit frame after calibration")
    t_s2 = fr[0][2]
    t, out = column(wave, "time"), column(wave, "v(out)")
    t_end = t_s2 + FIRST_FINAL_US[1] * 1e-6
    if t[-1] < t_end:
        raise WaveformError(f"the record ends {1e6 * (t[-1] - t_s2):.2f} us after S2 closes, "
                            f"before the final window's end ({FIRST_FINAL_US[1]} us)")
    keep = t <= t_end
    window = (FIRST_FINAL_US[1] - FIRST_FINAL_US[0]) * 1e-6
    ts, step, v_final = settling.settling_time(t[keep], out[keep], t_s2, final_window=window)
    if step < FIRST_MIN_STEP_V:
        raise WaveformError(f"OUT stepped {step:.4f} V, less than the {FIRST_MIN_STEP_V} V of the settling case")
    err, sat = calibration_flags(wave, cal)
    return {"cal_flagged": err or sat, "settling_ns": 1e9 * ts, "step_v": step, "out_final_v": v_final,
            "valid_error_mv": 1e3 * (fr[0][1] - v_final)}


def flag_at(wave, name, when):
    """A status output (cal_sat, cal_err) at a time: 1 above the clock's logic threshold. A flag may
    stay low through a whole record, so its threshold comes from the clock, which always switches."""
    t = column(wave, "time")
    return int(value_at(t, column(wave, name), when) > _level(column(wave, "v(clk)")))


def calibration_flags(wave, cal):
    """(cal_err, cal_sat) as the calibration leaves them: at output valid after cal_done."""
    when = cal["t_done"] + VALID_NS * 1e-9
    return flag_at(wave, "v(cal_err)", when), flag_at(wave, "v(cal_sat)", when)


def early_figures(wave):
    """A calibration whose rst_n was released early, then one dark frame. The calibration either ends
    flagged (cal_err or cal_sat high at output valid after cal_done) or its dark frame must be right:
    unflagged_offset_mv is the dark frame's |OUT - VREF| when no flag is up, and 0 when one is (a
    flagged code is not used: the camera calibrates again)."""
    cal = calibration(wave)
    err, sat = calibration_flags(wave, cal)
    fr = frames(wave, cal["t_done"])
    if len(fr) != 1:
        raise WaveformError(f"{len(fr)} frames read, expected one dark frame after calibration")
    t = column(wave, "time")
    t_read = fr[0][2] + VALID_NS * 1e-9
    dark = 1e3 * (fr[0][1] - value_at(t, column(wave, "v(vrefc)"), t_read))
    flagged = err or sat
    return {"cal_cycles": cal["cal_cycles"], "pretrim_signed_mv": cal["pretrim_mv"],
            "cal_err": err, "cal_sat": sat, "cal_flagged": flagged,
            "dark_offset_signed_mv": dark, "dark_offset_mv": abs(dark),
            "unflagged_offset_mv": 0.0 if flagged else abs(dark)}


MODES_X2 = ("dark at tint 25", "strong (4 nA) at tint 25")
MODES_X4 = ("dark at tint 100", "strong (4 nA) at tint 25", "weak (40 pA) at tint 100")


def modes_figures(wave):
    """The modes bench: x2 frames after the power-up calibration, a calibration on demand in x4, x4
    frames after it. The gain ratio compares the 4 nA frames at tint 25 of both gains, each less its
    gain's dark frame and scaled by the two frames' exposures; the x4 weak signal is judged over it."""
    cal = calibration(wave)
    cal4 = calibration_on_demand(wave, cal["t_done"])
    fr2 = [f for f in frames(wave, cal["t_done"]) if f[2] < cal4["t_start"]]
    ex2 = exposures(wave, cal["t_done"])[:len(fr2)]
    fr4 = frames(wave, cal4["t_done"])
    ex4 = exposures(wave, cal4["t_done"])
    for got, want, gain in ((fr2, MODES_X2, "x2"), (fr4, MODES_X4, "x4")):
        if len(got) != len(want):
            raise WaveformError(f"{len(got)} {gain} frames read, expected {len(want)}: " + ", ".join(want))
    g4 = flag_at(wave, "v(g4)", fr4[0][2])
    if not g4 or flag_at(wave, "v(g4)", fr2[-1][2]):
        raise WaveformError("the gain register g4 is not low in the x2 frames and high in the x4 frames")
    (_, dark2, _), (_, strong2, _) = fr2
    (_, dark4, t_dark4), (_, strong4, _), (q_weak4, weak4, _) = fr4
    ratio = ((strong4 - dark4) / ex4[1]) / ((strong2 - dark2) / ex2[1])
    t = column(wave, "time")
    vref = value_at(t, column(wave, "v(vrefc)"), t_dark4 + VALID_NS * 1e-9)
    err4, sat4 = calibration_flags(wave, cal4)
    weak = 1e3 * (weak4 - dark4)
    return {"cal4_cycles": cal4["cal_cycles"], "pretrim4_signed_mv": cal4["pretrim_mv"],
            "cal4_err": err4, "cal4_sat": sat4, "cal4_flagged": err4 or sat4,
            "signal2_v": strong2 - dark2, "signal4_v": strong4 - dark4, "gain_ratio": ratio,
            "dark4_offset_signed_mv": 1e3 * (dark4 - vref), "dark4_offset_mv": abs(1e3 * (dark4 - vref)),
            "weak4_charge_fc": 1e15 * q_weak4, "weak4_signal_mv": weak,
            "weak4_per_ratio_mv": weak / ratio}


def long_frame_figures(wave):
    """A dark frame at tint 100, then one at tint 10000: the dark signal that the long exposure adds."""
    cal = calibration(wave)
    fr = frames(wave, cal["t_done"])
    ex = exposures(wave, cal["t_done"])
    if len(fr) != 2:
        raise WaveformError(f"{len(fr)} frames read, expected two dark frames (tint 100, then 10000)")
    t = column(wave, "time")
    off = [1e3 * (o - value_at(t, column(wave, "v(vrefc)"), ts + VALID_NS * 1e-9)) for _, o, ts in fr]
    err, sat = calibration_flags(wave, cal)
    return {"cal_flagged": err or sat, "exposure100_us": 1e6 * ex[0], "exposure_us": 1e6 * ex[1],
            "dark100_offset_mv": off[0], "dark10000_offset_mv": off[1], "dark_1ms_mv": off[1] - off[0]}


BENCHES = {"cal": cal_figures, "frame": frame_figures,
           "supply": supply_figures, "early": early_figures, "modes": modes_figures,
           "long_frame": long_frame_figures, "first_frame": first_frame_figures}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m arclume.measure.readout {{{'|'.join(BENCHES)}}} [run folder]",
              file=sys.stderr)
        return 2
    bench = argv[0]
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        wave = read_wrdata(os.path.join(folder, f"{bench}.txt"))
        figures = BENCHES[bench](wave)
    except (WaveformError, linearity.LinearityError) as exc:
        print(f"readout {bench}: {exc}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
