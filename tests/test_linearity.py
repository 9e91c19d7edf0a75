"""Known answers of the range row's INL and linear range (arclume/measure/linearity.py)."""

import numpy as np
import pytest

from arclume.measure import linearity

Q = np.array([0.0, 1.0, 2.0, 3.0, 4.0])


def test_straight_line_has_no_inl_and_its_whole_span():
    out = 0.9 + 0.4 * Q
    assert linearity.inl_of_prefix(Q, out, 4) == pytest.approx(0.0, abs=1e-12)
    assert linearity.linear_range(Q, out) == pytest.approx(1.6)


@pytest.mark.parametrize("bump", [0.05, -0.05])
def test_centre_bump_gives_four_fifths_of_it_over_the_span(bump):
    # A bump e at the centre point leaves the slope alone and lifts the line by e/5: the centre
    # deviates by 0.8 e. Over a span of 4: INL = 0.8 * 0.05 / 4 = 1.0 %, of either sign.
    out = Q.copy()
    out[2] += bump
    assert linearity.inl_of_prefix(Q, out, 4) == pytest.approx(0.010, rel=1e-9)


def test_compression_at_the_top_ends_the_range():
    q = np.linspace(0.0, 2.0, 21)
    out = 0.9 + np.where(q <= 1.5, q, 1.5 + 0.3 * (q - 1.5))   # gain falls to 30 % past 1.5
    rng = linearity.linear_range(q, out)
    assert 1.5 <= rng < 1.65
    assert linearity.inl_over_span(q, out, 1.4) == pytest.approx(0.0, abs=1e-9)


def test_the_span_is_measured_from_dark_not_from_zero():
    out = 2.0 + 0.5 * Q           # dark at 2.0 V: the span is 2.0 V, not 4.0
    assert linearity.linear_range(Q, out) == pytest.approx(2.0)


def test_inl_over_span_fails_when_the_top_is_not_reached():
    with pytest.raises(linearity.LinearityError):
        linearity.inl_over_span(Q, 0.9 + 0.3 * Q, 1.4)    # top at 1.2 V above dark


@pytest.mark.parametrize("q,out", [
    ([0, 1], [0, 1]),                         # too few points
    ([0, 2, 1, 3], [0, 1, 2, 3]),             # charges out of order
    ([0, 1, 2, 3], [0, 1, float("nan"), 3]),  # garbled value
])
def test_bad_points_fail(q, out):
    with pytest.raises(linearity.LinearityError):
        linearity.linear_range(q, out)
