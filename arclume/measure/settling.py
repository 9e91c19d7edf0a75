"""Settling time of the charge amplifier's output step, from the `settle` bench's waveform.

The bench closes S2 once, so OUT steps from its reset level to VBIAS + (C1/C2)(V1 - VBIAS), and writes

    wrdata settle.txt v(out) v(s2)

in its run folder ($SIGNOFF_DIR). Definitions:

  * t_edge  -- the first rising crossing of v(s2) (S2's AVDD-level gate) through half its swing;
  * v_start -- OUT at t_edge;
  * v_final -- the mean of OUT over the record's last FINAL_WINDOW_NS;
  * band    -- |OUT - v_final| <= TOLERANCE * |v_final - v_start| (0.1 % of the step);
  * settling time -- the last time after t_edge at which OUT leaves the band (interpolated), minus
    t_edge.

A step that is still moving is not settled: OUT must stay inside the band over the whole final window
and must enter it before that window starts; otherwise the measurement fails rather than print a
figure. Usage, as the bench's post script:

    python3 -m arclume.measure.settling [run folder]

prints settling_ns, step_v and out_final_v, and exits non-zero on a missing or garbled input or an
output that does not settle within the record.
"""

import os
import sys

import numpy as np

from arclume.measure.waveform import (WaveformError, column, crossings, print_figures, read_wrdata,
                                      value_at)

TOLERANCE = 1e-3          # 0.1 % of the step
FINAL_WINDOW_NS = 200.0   # OUT's final value is its mean over the record's last 200 ns
MIN_STEP_V = 0.05         # a smaller step means the transfer did not happen


class SettlingError(WaveformError):
    """OUT did not step, or did not settle within the record."""


def edge_time(t, ctrl):
    """First rising crossing of a switch control through half its swing."""
    lo, hi = float(np.min(ctrl)), float(np.max(ctrl))
    if hi - lo < 0.5:
        raise SettlingError("the S2 control never switches (swing under 0.5 V)")
    times = crossings(t, ctrl, 0.5 * (lo + hi), rising=True)
    if len(times) == 0:
        raise SettlingError("the S2 control never rises")
    return float(times[0])


def settling_time(t, v, t_edge, tolerance=TOLERANCE, final_window=FINAL_WINDOW_NS * 1e-9):
    """(settling time in s, step in V, final value in V) of v after t_edge."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    t_final = t[-1] - final_window
    if t_final <= t_edge:
        raise SettlingError("the record ends less than the final window after the edge")
    v_start = value_at(t, v, t_edge)
    tail = t >= t_final
    v_final = float(np.mean(v[tail]))
    step = v_final - v_start
    if abs(step) < MIN_STEP_V:
        raise SettlingError(f"OUT stepped only {step * 1e3:.1f} mV")
    band = tolerance * abs(step)
    err = np.abs(v - v_final)
    if np.max(err[tail]) > band:
        raise SettlingError("OUT is still moving in the final window: not settled within the record")
    after = np.nonzero((t > t_edge) & (err > band))[0]
    if len(after) == 0:
        return 0.0, step, v_final
    i = int(after[-1])
    if i + 1 >= len(t) or t[i + 1] >= t_final:
        raise SettlingError("OUT enters its final band only inside the final window")
    # interpolate the band exit between samples i (outside) and i + 1 (inside)
    e0, e1 = err[i], err[i + 1]
    frac = (e0 - band) / (e0 - e1) if e0 != e1 else 0.0
    t_out = t[i] + frac * (t[i + 1] - t[i])
    return max(0.0, t_out - t_edge), step, v_final


def figures(wave):
    t = column(wave, "time")
    t_edge = edge_time(t, column(wave, "v(s2)"))
    ts, step, v_final = settling_time(t, column(wave, "v(out)"), t_edge)
    return {"settling_ns": ts * 1e9, "step_v": step, "out_final_v": v_final}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        fig = figures(read_wrdata(os.path.join(folder, "settle.txt")))
    except WaveformError as exc:
        print(f"settling: {exc}", file=sys.stderr)
        return 1
    print_figures(fig)
    return 0


if __name__ == "__main__":
    sys.exit(main())
