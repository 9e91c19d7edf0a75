"""Figures of the whole-channel benches (range, cal, frame, supply, early), from their waveforms.

Each bench writes `<bench>.txt` in its run folder ($SIGNOFF_DIR) with ngspice's wrdata; this module
reads it and prints `name = number` lines that signoff judges. Usage, as a bench's post script:

    python3 -m arclume.measure.readout {range|cal|frame|supply|early} [run folder]

Vectors it reads (1.8 V logic nets at the channel's ports, except OUT, VREF and the currents):
    v(clk) v(rst_n) v(start) v(cal_done) v(clamp) v(s2) v(s3) v(half) v(out) v(vrefc)
    v(cal_sat) v(cal_err)   (frame, early) the calibration's flags
    i(vphm)   photocurrent, positive when it is drawn out of the pixel's input
    i(vavdd)  analog supply current (ngspice's sign: negative while the source delivers)

Times follow the logic's own edges, never fixed instants:
  * calibration: rst_n rises at t_rst; cal_done rises at t_done; cal_cycles counts clk rising edges in
    (t_rst, t_done]; the pre-trim offset is OUT - VREF 10 ns before the half unit first drops (code 32,
    half at rest, S2 closed for 3 cycles); the residual is OUT - VREF 400 ns after t_done (final code,
    half back at rest, S2 still closed).
  * a frame: its S2 rising edge after t_done; OUT is read 400 ns later (output valid); its charge is
    the photocurrent integrated from the clamp's opening to S3's opening before that edge.
"""

import os
import sys

import numpy as np

from arclume.measure import linearity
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


def calibration(wave):
    """{pretrim_offset_mv, residual_offset_mv (signed), cal_cycles, t_done}."""
    t_rst = first_after(edges(wave, "v(rst_n)"), 0.0, "release of rst_n")
    t_done = first_after(edges(wave, "v(cal_done)"), t_rst, "rise of cal_done")
    clk = edges(wave, "v(clk)")
    cycles = int(np.count_nonzero((clk > t_rst) & (clk <= t_done)))
    t_half = first_after(edges(wave, "v(half)", rising=False), t_rst, "drop of the half unit")
    if t_half > t_done:
        raise WaveformError("the half unit did not drop before cal_done")
    pretrim = offset_at(wave, t_half - PRETRIM_LEAD_NS * 1e-9)
    residual = offset_at(wave, t_done + VALID_NS * 1e-9)
    return {"pretrim_mv": 1e3 * pretrim, "residual_mv": 1e3 * residual,
            "cal_cycles": cycles, "t_done": t_done}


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


def range_figures(wave):
    cal = calibration(wave)
    fr = frames(wave, cal["t_done"])
    q = np.array([f[0] for f in fr])
    out = np.array([f[1] for f in fr])
    if len(fr) < 3:
        raise WaveformError(f"{len(fr)} frames read; the range bench needs its dozen")
    figures = {}
    for k, (qk, ok) in enumerate(zip(q, out)):
        figures[f"frame{k:02d}_charge_fc"] = qk * 1e15
        figures[f"frame{k:02d}_out_v"] = ok
    figures["dark_v"] = out[0]
    figures["linear_range_v"] = linearity.linear_range(q, out, MAX_INL)
    figures["inl_pct"] = 100.0 * linearity.inl_over_span(q, out, SPAN_V)
    return figures


def cal_figures(wave):
    cal = calibration(wave)
    return {"pretrim_offset_mv": abs(cal["pretrim_mv"]), "pretrim_signed_mv": cal["pretrim_mv"],
            "residual_offset_mv": abs(cal["residual_mv"]), "residual_signed_mv": cal["residual_mv"],
            "cal_cycles": cal["cal_cycles"]}


FRAME_ORDER = ("dark", "weak (40 pA)", "strong (4 nA)", "strong (4 nA) after 100 us idle")


def frame_figures(wave):
    cal = calibration(wave)
    fr = frames(wave, cal["t_done"])
    if len(fr) != len(FRAME_ORDER):
        raise WaveformError(f"{len(fr)} frames read, expected {len(FRAME_ORDER)}: "
                            + ", ".join(FRAME_ORDER))
    (q0, dark, _), (q1, weak, _), (q2, strong, _), (q3, after_idle, _) = fr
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
            "idle_frame_error_mv": abs(1e3 * (after_idle - strong))}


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


BENCHES = {"range": range_figures, "cal": cal_figures, "frame": frame_figures,
           "supply": supply_figures, "early": early_figures}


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
