"""Overexposure figures of the `glint` bench: frames lit from 4 nA to 1 uA (benches/glint.sp).

The deck runs frames back to back in the controller's order and writes

    wrdata glint.txt v(out) v(pd) v(s2_l) v(s3_l) v(cl_l) i(vphm)

in its run folder ($SIGNOFF_DIR): OUT, PD, the 1.8 V commands of S2, S3 and
the clamp, and the photocurrent drawn out of PD. Definitions:

  * a frame ends where S2's command rises (S2 closes; the channel then idles holding OUT); its output
    is OUT READ_DELAY_S later, and its photocurrent is |i(vphm)| where S3's command fell before it
    (S3 opens at the end of the integration);
  * the dark frame before the light is the last frame with no photocurrent (below DARK_A) ahead of the
    first lit frame; the dark frame after the light is the first dark frame after the last lit one;
  * OUT above dark = OUT(frame) - OUT(dark frame before the light);
  * the reference is the lit frame at REFERENCE_A (4 nA); the glints are the lit frames brighter
    than it;
  * glint_margin_mv = the least OUT(glint) - OUT(reference) over the glints (>= 0: no glint reads
    below the reference); glint_worst_na names the glint where it is least;
  * pd_min_v = PD's lowest value over the whole record;
  * lag_mv = |OUT(dark after) - OUT(dark before)|, lag_signed_mv the same with its sign.

Each lit frame's OUT above dark is printed as out_<n>na_mv. Usage, as the bench's post script:

    python3 -m arclume.measure.glint [run folder]      (default $SIGNOFF_DIR)

A missing or garbled input, a record without a dark frame before and after the light, without the
reference frame or without a glint, is an error (exit 1): no figure is printed then.
"""

import os
import sys

import numpy as np

from arclume.measure.waveform import (WaveformError, column, crossings, print_figures, read_wrdata,
                                      value_at)

FILE = "glint.txt"
READ_DELAY_S = 400e-9     # OUT is valid 400 ns after S2 closes
REFERENCE_A = 4e-9        # the reference frame's photocurrent
REFERENCE_TOL = 0.02      # relative tolerance that names a frame the reference
DARK_A = 1e-12            # below this a frame is dark
MIN_SWING_V = 0.5         # a 1.8 V command that swings less never switched


class GlintError(WaveformError):
    """The record lacks a frame the figures need, or a frame cannot be read."""


def falling_or_rising(t, v, rising):
    lo, hi = float(np.min(v)), float(np.max(v))
    if hi - lo < MIN_SWING_V:
        raise GlintError("a command never switches (swing under 0.5 V)")
    return crossings(t, v, 0.5 * (lo + hi), rising=rising)


def frames(wave):
    """[(end time s, photocurrent A, OUT V)] of every complete frame in the record, in time order."""
    t = column(wave, "time")
    out = column(wave, "v(out)")
    iph = column(wave, "i(vphm)")
    s2_close = falling_or_rising(t, column(wave, "v(s2_l)"), rising=True)
    s3_open = falling_or_rising(t, column(wave, "v(s3_l)"), rising=False)
    result = []
    for t_end in s2_close:
        before = s3_open[s3_open < t_end]
        if len(before) == 0:
            raise GlintError(f"S2 closes at {t_end:.4g} s with no S3 opening before it")
        if t_end + READ_DELAY_S > t[-1]:
            break                           # the record ends before this frame's output is valid
        current = abs(value_at(t, iph, float(before[-1])))
        result.append((float(t_end), current, value_at(t, out, t_end + READ_DELAY_S)))
    if not result:
        raise GlintError("no complete frame in the record")
    return result


def figures(frame_list, pd_min):
    """The bench's figures from [(end time, photocurrent, OUT)] in time order and PD's minimum."""
    lit = [k for k, (_, i, _) in enumerate(frame_list) if i >= DARK_A]
    if not lit:
        raise GlintError("no lit frame")
    first, last = lit[0], lit[-1]
    dark_before = [k for k in range(first) if frame_list[k][1] < DARK_A]
    dark_after = [k for k in range(last + 1, len(frame_list)) if frame_list[k][1] < DARK_A]
    if not dark_before:
        raise GlintError("no dark frame before the light")
    if not dark_after:
        raise GlintError("no dark frame after the light")
    dark = frame_list[dark_before[-1]][2]
    after = frame_list[dark_after[0]][2]
    refs = [k for k in lit if abs(frame_list[k][1] / REFERENCE_A - 1) <= REFERENCE_TOL]
    if len(refs) != 1:
        raise GlintError(f"{len(refs)} frames at the reference's {REFERENCE_A * 1e9:g} nA, expected one")
    ref_out = frame_list[refs[0]][2]
    glints = [k for k in lit if frame_list[k][1] > REFERENCE_A * (1 + REFERENCE_TOL)]
    if not glints:
        raise GlintError("no frame brighter than the reference")
    worst = min(glints, key=lambda k: frame_list[k][2])
    if not np.isfinite(pd_min):
        raise GlintError("PD's minimum is not finite")
    result = {
        "glint_margin_mv": 1e3 * (frame_list[worst][2] - ref_out),
        "glint_worst_na": 1e9 * frame_list[worst][1],
        "pd_min_v": pd_min,
        "lag_mv": 1e3 * abs(after - dark),
        "lag_signed_mv": 1e3 * (after - dark),
        "dark_out_v": dark,
    }
    for k in lit:
        result[f"out_{1e9 * frame_list[k][1]:.0f}na_mv"] = 1e3 * (frame_list[k][2] - dark)
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        wave = read_wrdata(os.path.join(folder, FILE))
        result = figures(frames(wave), float(np.min(column(wave, "v(pd)"))))
    except WaveformError as exc:
        print(f"glint: {exc}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
