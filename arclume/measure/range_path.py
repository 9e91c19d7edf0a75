"""The linear range from the `range` bench (benches/range.sp): the readout path, no logic, twelve
charge levels in frames of the controller's order, in either gain.

The deck writes range.txt in its run folder ($SIGNOFF_DIR) with the vectors
v(out) v(pd) v(s2_l) v(s3_l) v(cl_l) i(vphm). Each frame is read as the glint
bench reads it (arclume.measure.glint.frames: OUT 400 ns after S2 closes, the photocurrent where S3
opens); its charge is that photocurrent times its exposure, the interval from the clamp's command
falling to S3's (the clamp opens, then S3 opens). The first frame, from the operating point, is not
read. OUT above dark against charge gives linear_range_v and inl_pct
(arclume.measure.linearity, 1 % INL, 1.4 V span), with each frame's point; where no point reaches
1.4 V above dark, inl_pct is not printed (its row then fails as not measured) and linear_range_v is.

Usage, as the bench's post script: python3 -m arclume.measure.range_path [run folder]
"""

import os
import sys

import numpy as np

from arclume.measure import glint, linearity
from arclume.measure.readout import MAX_INL, SPAN_V
from arclume.measure.waveform import WaveformError, column, print_figures, read_wrdata

FILE = "range.txt"
LEVELS = 12               # frames read, the first of them dark


def points(wave):
    """(charge C, OUT V) of the twelve frames read, in frame order, the first of them dark."""
    t = column(wave, "time")
    frames = glint.frames(wave)[1:]            # the first frame settles from the operating point
    if len(frames) != LEVELS:
        raise WaveformError(f"{len(frames)} frames read after the first, expected {LEVELS}")
    clamp_open = glint.falling_or_rising(t, column(wave, "v(cl_l)"), rising=False)
    s3_open = glint.falling_or_rising(t, column(wave, "v(s3_l)"), rising=False)
    q, out = [], []
    for t_end, current, o in frames:
        t_s3 = s3_open[s3_open < t_end][-1]
        earlier = clamp_open[clamp_open < t_s3]
        if len(earlier) == 0:
            raise WaveformError(f"no clamp opening before S3 opens at {t_s3:.4g} s")
        q.append(current * (t_s3 - earlier[-1]))
        out.append(o)
    q, out = np.array(q), np.array(out)
    if q[0] != 0.0 and q[0] > 1e-17:
        raise WaveformError("the first frame read is not dark")
    return q, out


def figures(wave):
    q, out = points(wave)
    result = {}
    for k, (qk, ok) in enumerate(zip(q, out)):
        result[f"frame{k:02d}_charge_fc"] = qk * 1e15
        result[f"frame{k:02d}_out_v"] = ok
    result["dark_v"] = out[0]
    result["linear_range_v"] = linearity.linear_range(q, out, MAX_INL)
    # INL is quoted over the 1.4 V span only: where no point reaches it (a channel whose gain has
    # fallen) inl_pct is left out, so that its row reads "not measured" and fails, while the linear
    # range is printed and fails its own limit
    try:
        result["inl_pct"] = 100.0 * linearity.inl_over_span(q, out, SPAN_V)
    except linearity.LinearityError as exc:
        print(f"range: inl_pct not printed: {exc}", file=sys.stderr)
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(read_wrdata(os.path.join(folder, FILE)))
    except (WaveformError, linearity.LinearityError) as exc:
        print(f"range: {exc}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
