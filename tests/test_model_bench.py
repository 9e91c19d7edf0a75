"""Tests of the model bench's own arithmetic and readings (arclume/bench/model.py); no simulation."""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from arclume.bench import model

ROOT = Path(__file__).resolve().parents[1]


def test_fit_through_origin_known_answer():
    q = [1.0, 2.0, 4.0]
    a, b = model.fit_through_origin(q, [3.0 * x - 0.5 * x * x for x in q])
    assert a == pytest.approx(3.0)
    assert b == pytest.approx(-0.5)


def test_pixel_params_known_answer():
    # CTIA on 65 fF, follower gain 0.95, 1 % loss of slope per volt of CTIA swing
    c, g, k = 65e-15, 0.95, 0.01
    pts = []
    for q in (20e-15, 40e-15, 75e-15):
        s = q / c
        pts.append((q, s, g * s * (1 - k * s)))
    p = model.pixel_params(pts)
    assert p["CINT_F"] == pytest.approx(c, rel=2e-2)   # the CTIA's own fit ignores the curvature term
    assert p["GSF"] == pytest.approx(g, rel=2e-2)
    assert p["FE_CURV_PER_V"] == pytest.approx(k, rel=5e-2)


def test_pixel_params_falling_swing_fails():
    with pytest.raises(model.ModelError):
        model.pixel_params([(1e-14, -0.1, -0.1), (2e-14, -0.2, -0.2)])


def test_amp_params_known_answer_and_order():
    vcds, vref = 1.088, 0.9
    g, k, off = 1.86, 0.002, 0.02

    def out(vb):
        y = vb - vcds
        return vref + off + g * y * (1 - k * g * y)
    mid = [(dv, 1.3 + dv, out(1.3 + dv)) for dv in (-0.2, 0.2, 0.6)]
    ends = [(-0.8, 0.5, 0.33), (1.6, 2.9, 3.29)]
    for pts in (ends + mid, list(reversed(ends + mid))):
        p = model.amp_params(pts, 1.3, vcds, vref)
        assert p["G_CA"] == pytest.approx(g, rel=1e-6)
        assert p["CA_CURV_PER_V"] == pytest.approx(k, rel=1e-4)
        assert p["OUT_OFFSET_V"] == pytest.approx(off, abs=1e-9)
        assert (p["OUT_MIN_V"], p["OUT_MAX_V"]) == (0.33, 3.29)


def test_amp_params_needs_five_points():
    with pytest.raises(model.ModelError):
        model.amp_params([(0.1, 1.4, 1.0)] * 4, 1.3, 1.088, 0.9)


def test_rise_params_slew_and_tail():
    # climb of 1.0 V from 2 us at 0.5 V/us to 2 mV left, then a 1 us tail
    t = np.arange(0.0, 30e-6, 10e-9)
    slew, t0, tail, tau = 0.5e6, 2e-6, 2e-3, 1e-6
    t_tail = t0 + (1.0 - tail) / slew
    d = np.where(t < t0, 1.0, np.where(t < t_tail, 1.0 - slew * (t - t0),
                                       tail * np.exp(-(t - t_tail) / tau)))
    p = model.rise_params(t, 1.5 - d)
    assert p["PIX_RISE_V"] == pytest.approx(1.0, rel=1e-3)
    assert p["PIX_SLEW_V_PER_S"] == pytest.approx(slew, rel=1e-3)
    assert p["PIX_RISE_DELAY_S"] == pytest.approx(t0, abs=20e-9)
    assert p["PIX_RISE_TAU_S"] == pytest.approx(tau, rel=2e-2)


def test_rise_params_settled_front_end():
    t = np.arange(0.0, 30e-6, 10e-9)
    p = model.rise_params(t, np.full_like(t, 1.48))
    assert p["PIX_RISE_V"] == 0.0


def test_rise_params_short_record_fails():
    with pytest.raises(model.ModelError):
        model.rise_params([0.0, 1e-6], [0.0, 1.0])


def test_gain_and_error_both_orders():
    tr = [(0.0, 0.90), (20e-15, 1.40), (40e-15, 1.90)]          # 25 mV/fC
    m = [(0.0, 0.90), (20e-15, 1.41), (40e-15, 1.92)]           # 25.5 mV/fC: 2 % high
    fig = model.compare(tr, m)
    assert fig["gain_transistors_mv_per_fc"] == pytest.approx(25.0)
    assert fig["gain_error_pct"] == pytest.approx(2.0)
    low = [(q, 0.9 + 0.98 * (o - 0.9)) for q, o in tr]          # 2 % low
    assert model.compare(tr, low)["gain_error_pct"] == pytest.approx(2.0)
    with pytest.raises(model.ModelError):
        model.compare(tr, m[:2])


def test_read_model_log_and_garbled():
    text = ("pretrim_mv 22.0000\n"
            "cal 16951.000 code 43 sat 0 err 0 residual_mv 0.7000\n"
            "frame 0 t_s2_ns 30251.000 q_fc 0.000000 out_v 0.9000000\n"
            "frame 1 t_s2_ns 43251.000 q_fc 20.000000 out_v 1.4047613\n"
            "model_run: done at 57000.0 ns\n")
    frames, cal = model.read_model_log(text)
    assert frames[1] == (pytest.approx(20e-15), pytest.approx(1.4047613))
    assert (cal["code"], cal["pretrim_mv"], cal["residual_mv"]) == (43, 22.0, 0.7)
    with pytest.raises(model.ModelError):
        model.read_model_log(text.replace("model_run: done", "model_run: stopped"))
    with pytest.raises(model.ModelError):
        model.read_model_log(text.replace("cal 16951.000 code 43", "cal 16951.000 code x"))


def test_read_figures_and_need():
    fig = model.read_figures("alpha = 8.9e-01\nvb_hi               =  1.1e+00\ngarbage\nout_hi = 0.94 from= 2e-6\n")
    assert fig == {"alpha": 0.89, "vb_hi": 1.1, "out_hi": 0.94}
    with pytest.raises(model.ModelError):
        model.need(fig, ("alpha", "gain"), "clamp")


def test_block_deck_places_overrides_before_control(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("* title\n.param iph=7.5n\nR1 a 0 1\n.control\ntran 1n 1u\n.endc\n.end\n")
    text = model.block_deck("d.sp", "/h.spice", "/n.spice", {"iph": "2n"}, root=tmp_path)
    lines = text.splitlines()
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert lines.index(".param iph=2n") < lines.index(".control")
    assert lines.index(".param iph=7.5n") < lines.index(".param iph=2n")
    bad = tmp_path / "e.sp"
    bad.write_text("* title\nR1 a 0 1\n")
    with pytest.raises(model.ModelError):
        model.block_deck("e.sp", "/h", "/n", None, root=tmp_path)


def test_write_params_rejects_insane(tmp_path):
    params = {k: (lo + hi) / 2 for k, (lo, hi) in model.SANE.items()}
    source = {k: "run" for k in params}
    model.write_params(tmp_path, params, source)
    svh = (tmp_path / "params.svh").read_text()
    assert ".G_CA(" in svh and svh.rstrip().endswith(".SEED(1)")
    params["G_CA"] = 2.0 * params["G_CA"]
    with pytest.raises(model.ModelError):
        model.write_params(tmp_path, params, source)


def test_model_runs_on_stimulus(tmp_path):
    """The model with the RTL in Icarus, typical defaults: frames of 0, 20, 40 fC read back with the
    charge the bench integrates, and OUT rising by CINT/GSF/ALPHA/G_CA's gain."""
    (tmp_path / "params.svh").write_text(".SEED(1)\n")
    frames, cal = model.run_model(tmp_path / "model_run", 11020.0)
    assert [round(q * 1e15, 3) for q, _ in frames] == [0.0, 20.0, 40.0]
    expected = 20e-15 / 61e-15 * 0.93 * 0.89 * 1.86
    assert frames[1][1] - frames[0][1] == pytest.approx(expected, rel=1e-3)
    assert cal["code"] == 43 and cal["sat"] == 0 and cal["err"] == 0


def test_calibration_errors_known_answer():
    tr = {"pretrim_mv": 22.63, "code": 43, "residual_mv": 1.05}
    m = {"pretrim_mv": 18.66, "code": 41, "residual_mv": 0.60}
    err = model.calibration_errors(tr, m)
    assert err["pretrim_error_mv"] == pytest.approx(3.97)
    assert err["code_error"] == 2
    assert model.calibration_errors(m, tr) == err                 # absolute either way
    same = model.calibration_errors(tr, dict(tr))
    assert same == {"pretrim_error_mv": 0.0, "code_error": 0}


@pytest.mark.parametrize("bad", [{"code": 41}, {"pretrim_mv": 18.66},
                                 {"pretrim_mv": float("nan"), "code": 41},
                                 {"pretrim_mv": "18.66", "code": 41},
                                 {"pretrim_mv": 18.66, "code": 41.5},
                                 {"pretrim_mv": 18.66, "code": 64},
                                 {"pretrim_mv": 18.66, "code": None}, None])
def test_calibration_errors_missing_or_garbled_fails(bad):
    tr = {"pretrim_mv": 22.63, "code": 43}
    with pytest.raises(model.ModelError):
        model.calibration_errors(tr, bad)
    with pytest.raises(model.ModelError):
        model.calibration_errors(bad, tr)
