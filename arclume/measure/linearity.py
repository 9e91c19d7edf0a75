"""Linear output range and INL of the readout path.

The bench reads frames at charge levels Q[0] = 0 (dark) < Q[1] < ... and takes OUT[k] of each. For the
first k + 1 points a least-squares line is fitted, OUT = a + b Q, and

    INL_k = max |OUT[i] - (a + b Q[i])|  /  (OUT[k] - OUT[0])        (i <= k)

is the worst deviation in parts of that span. The linear range is the largest span OUT[k] - OUT[0]
whose INL_k is at most 1 %. The INL row is INL_k of the first point at or past dark + 1.4 V (so the
span it is quoted over is at least 1.4 V); if no point reaches dark + 1.4 V the stimulus was too small
and that is an error, never a pass.
"""

import numpy as np


class LinearityError(Exception):
    """The points cannot give the figure (too few, unsorted, or the top is not reached)."""


def inl_of_prefix(q, out, k):
    """INL, as a fraction of the span, of the best-fit line through points 0..k."""
    qs, ys = np.asarray(q[: k + 1], float), np.asarray(out[: k + 1], float)
    span = ys[-1] - ys[0]
    if span <= 0:
        return float("inf")
    slope, intercept = np.polyfit(qs, ys, 1)
    return float(np.max(np.abs(ys - (intercept + slope * qs))) / span)


def _checked(q, out):
    q, out = np.asarray(q, float), np.asarray(out, float)
    if q.shape != out.shape or q.ndim != 1 or len(q) < 3:
        raise LinearityError("need at least three (charge, output) points of equal count")
    if not (np.all(np.isfinite(q)) and np.all(np.isfinite(out))):
        raise LinearityError("a point is not finite")
    if np.any(np.diff(q) <= 0):
        raise LinearityError("charge levels must rise strictly from the dark point")
    return q, out


def linear_range(q, out, max_inl=0.01):
    """Largest span above dark (same unit as out) whose INL stays within max_inl."""
    q, out = _checked(q, out)
    best = 0.0
    for k in range(2, len(q)):
        if inl_of_prefix(q, out, k) <= max_inl:
            best = max(best, float(out[k] - out[0]))
    return best


def inl_over_span(q, out, span):
    """INL (fraction) up to the first point at or past out[0] + span."""
    q, out = _checked(q, out)
    reach = np.nonzero(out - out[0] >= span)[0]
    if len(reach) == 0:
        raise LinearityError(
            f"no point reaches dark + {span:g}: top is {out.max() - out[0]:.4g} above dark")
    k = max(int(reach[0]), 2)
    return inl_of_prefix(q, out, k)
