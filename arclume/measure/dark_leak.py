"""The readout's own dark signal over a long exposure, from the `dark_leak` bench's drift rates
(benches/dark_leak.sp).

The deck holds the front end and the charge amplifier in the integrating state with the photodiode
dark, and writes

    wrdata dark.txt v(xpix.cto) v(b) v(pd)            (run 1, no clock)
    print b_p out_p > dark_gain_p.txt                  (runs 2, 3: a transfer with VCDS 20 mV up
    print b_m out_m > dark_gain_m.txt                   and down)

in its run folder ($SIGNOFF_DIR). Definitions:

  * the drift rates of the CTIA output and of node B are the slopes of straight lines fitted (least
    squares) to them over FIT_START_S .. FIT_STOP_S, which starts 20 us after the clamp opened, when
    the opening transients have settled; the fit must follow the record within LINEARITY_V (its worst
    residual), or the record is still settling and no figure is made;
  * the gain from B to OUT is the difference of OUT over the difference of B of the two transfers
    (arclume.measure.noise.gain_b_to_out);
  * dark_1ms_mv = |B's rate| x EXPOSURE_S x gain: what a 1 ms exposure adds at OUT in the dark;
    cto_1ms_mv = |the CTIA output's rate| x EXPOSURE_S, at the CTIA output.

Usage, as the bench's post script:

    python3 -m arclume.measure.dark_leak [run folder]      (default $SIGNOFF_DIR)

A missing or garbled input, a record that does not cover the fit window, or a fit that does not
follow the record is an error (exit 1).
"""

import os
import sys

import numpy as np

from arclume.measure.noise import NoiseError, gain_b_to_out, read_scalar
from arclume.measure.waveform import WaveformError, column, print_figures, read_wrdata

FILE = "dark.txt"
GAIN_P = "dark_gain_p.txt"
GAIN_M = "dark_gain_m.txt"
FIT_START_S = 21.5e-6       # 20 us after the clamp opens (1.5 us)
FIT_STOP_S = 81.5e-6        # the record's end
EXPOSURE_S = 1e-3           # the longest exposure, 10,000 cycles
LINEARITY_V = 50e-6         # a settled record stays within 50 uV of its fitted line
MIN_POINTS = 20


class DarkLeakError(WaveformError):
    """The record does not cover the fit window, or it is not a steady drift there."""


def drift_rate(t, v, start=FIT_START_S, stop=FIT_STOP_S, linearity=LINEARITY_V):
    """Slope (V/s) of the least-squares line through v over [start, stop]; the fit's worst residual
    must stay within `linearity`."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t[0] > start or t[-1] < stop:
        raise DarkLeakError(f"the record ({t[0]:.4g} .. {t[-1]:.4g} s) does not cover the fit "
                            f"window {start:.4g} .. {stop:.4g} s")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < MIN_POINTS:
        raise DarkLeakError(f"fewer than {MIN_POINTS} points in the fit window")
    ts, vs = t[inside], v[inside]
    slope, offset = np.polyfit(ts - start, vs, 1)
    worst = float(np.max(np.abs(vs - (offset + slope * (ts - start)))))
    if worst > linearity:
        raise DarkLeakError(f"the record leaves its fitted line by {worst * 1e6:.3g} uV (more than "
                            f"{linearity * 1e6:.3g}): still settling, not a steady drift")
    return float(slope)


def figures(cto_rate, b_rate, gain, exposure=EXPOSURE_S):
    """The bench's figures from the drift rates (V/s) and the gain from B to OUT."""
    return {
        "cto_rate_uv_per_us": cto_rate * 1e6 * 1e-6,
        "b_rate_uv_per_us": b_rate * 1e6 * 1e-6,
        "gain_b_out": gain,
        "cto_1ms_mv": abs(cto_rate) * exposure * 1e3,
        "dark_1ms_mv": abs(b_rate) * exposure * gain * 1e3,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        wave = read_wrdata(os.path.join(folder, FILE))
        t = column(wave, "time")
        cto_rate = drift_rate(t, column(wave, "v(xpix.cto)"))
        b_rate = drift_rate(t, column(wave, "v(b)"))
        p, m = os.path.join(folder, GAIN_P), os.path.join(folder, GAIN_M)
        gain = gain_b_to_out(read_scalar(p, "b_p"), read_scalar(p, "out_p"),
                             read_scalar(m, "b_m"), read_scalar(m, "out_m"))
        result = figures(cto_rate, b_rate, gain)
    except (WaveformError, NoiseError) as exc:
        print(f"dark_leak: {exc}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
