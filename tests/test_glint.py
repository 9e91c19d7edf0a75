"""Known answers of the overexposure measurement (arclume/measure/glint.py) on made-up records."""

import numpy as np
import pytest

from arclume.measure import glint
from arclume.measure.waveform import WaveformError

DT = 10e-9
PERIOD = 4.0e-6           # one frame
T_S3 = 3.0e-6             # S3's command falls this far into a frame
T_S2 = 3.2e-6             # S2's command rises this far into a frame (the frame's end)
DVDD = 1.8
HEADER = "time v(out) v(pd) v(s2_l) v(s3_l) v(cl_l) i(vphm)"


def record(levels, outs, pd_dip=None):
    """A record of len(levels) frames: frame k has photocurrent levels[k] (A) and reads outs[k] (V)
    from 0.1 us after S2 closes to the frame's end; PD sits at 1.5 V except a dip to pd_dip."""
    t = np.arange(0, len(levels) * PERIOD + 0.5e-6, DT)
    k = np.minimum((t // PERIOD).astype(int), len(levels) - 1)
    phase = t - k * PERIOD
    s2 = np.where(phase >= T_S2, DVDD, 0.0)
    s3 = np.where(phase < T_S3, DVDD, 0.0)
    cl = np.where(phase < 1.0e-6, DVDD, 0.0)
    iph = np.asarray(levels, dtype=float)[k]
    # OUT: the previous frame's value until 0.1 us after S2 closes, then this frame's
    prev = np.concatenate(([outs[0]], outs[:-1]))
    out = np.where(phase >= T_S2 + 0.1e-6, np.asarray(outs)[k], np.asarray(prev)[k])
    pd = np.full_like(t, 1.5)
    if pd_dip is not None:
        pd[len(t) // 2] = pd_dip
    return t, {"out": out, "pd": pd, "s2": s2, "s3": s3, "cl": cl, "iph": iph}


def write(folder, t, sig, header=HEADER):
    data = np.column_stack([t, sig["out"], sig["pd"], sig["s2"], sig["s3"], sig["cl"], sig["iph"]])
    np.savetxt(folder / glint.FILE, data, header=header, comments="")
    return folder


def run_main(folder, capsys):
    rc = glint.main([str(folder)])
    text = capsys.readouterr().out
    return rc, {k.strip(): float(v) for k, _, v in (line.partition("=") for line in text.splitlines())}


LEVELS = [0, 0, 4e-9, 40e-9, 400e-9, 1e-6, 0]
OUTS = [0.90, 0.91, 1.15, 2.40, 2.10, 2.30, 0.913]


def test_known_answer(tmp_path, capsys):
    t, sig = record(LEVELS, OUTS, pd_dip=-0.12)
    rc, fig = run_main(write(tmp_path, t, sig), capsys)
    assert rc == 0
    assert fig["glint_margin_mv"] == pytest.approx(950.0, abs=1e-6)     # 2.10 - 1.15
    assert fig["glint_worst_na"] == pytest.approx(400.0)
    assert fig["pd_min_v"] == pytest.approx(-0.12)
    assert fig["lag_mv"] == pytest.approx(3.0, abs=1e-6)                 # 0.913 - 0.910
    assert fig["lag_signed_mv"] == pytest.approx(3.0, abs=1e-6)
    assert fig["dark_out_v"] == pytest.approx(0.91)                      # the frame before the light
    assert fig["out_4na_mv"] == pytest.approx(240.0, abs=1e-6)
    assert fig["out_1000na_mv"] == pytest.approx(1390.0, abs=1e-6)


def test_a_glint_below_the_reference_gives_a_negative_margin(tmp_path, capsys):
    outs = list(OUTS)
    outs[4] = 1.10                                                        # 400 nA reads 50 mV low
    t, sig = record(LEVELS, outs)
    rc, fig = run_main(write(tmp_path, t, sig), capsys)
    assert rc == 0
    assert fig["glint_margin_mv"] == pytest.approx(-50.0, abs=1e-6)
    assert fig["lag_signed_mv"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("order", [[3, 4, 5], [5, 4, 3], [4, 5, 3]])
def test_the_worst_glint_whatever_the_order(order):
    frames = [(1e-6, 0.0, 0.91), (2e-6, 4e-9, 1.15)]
    frames += [(3e-6 + k * 1e-6, LEVELS[i], OUTS[i]) for k, i in enumerate(order)]
    frames.append((7e-6, 0.0, 0.905))
    fig = glint.figures(frames, 0.1)
    assert fig["glint_margin_mv"] == pytest.approx(950.0, abs=1e-6)
    assert fig["glint_worst_na"] == pytest.approx(400.0)
    assert fig["lag_mv"] == pytest.approx(5.0, abs=1e-6)
    assert fig["lag_signed_mv"] == pytest.approx(-5.0, abs=1e-6)


def test_frames_without_what_the_figures_need_fail():
    with pytest.raises(glint.GlintError):                # no dark frame before the light
        glint.figures([(1e-6, 4e-9, 1.1), (2e-6, 1e-6, 2.0), (3e-6, 0.0, 0.9)], 0.0)
    with pytest.raises(glint.GlintError):                # no dark frame after the light
        glint.figures([(1e-6, 0.0, 0.9), (2e-6, 4e-9, 1.1), (3e-6, 1e-6, 2.0)], 0.0)
    with pytest.raises(glint.GlintError):                # no reference frame
        glint.figures([(1e-6, 0.0, 0.9), (2e-6, 40e-9, 1.1), (3e-6, 1e-6, 2.0), (4e-6, 0.0, 0.9)],
                      0.0)
    with pytest.raises(glint.GlintError):                # no glint
        glint.figures([(1e-6, 0.0, 0.9), (2e-6, 4e-9, 1.1), (3e-6, 0.0, 0.9)], 0.0)
    with pytest.raises(glint.GlintError):                # PD not finite
        glint.figures([(1e-6, 0.0, 0.9), (2e-6, 4e-9, 1.1), (3e-6, 1e-6, 2.0), (4e-6, 0.0, 0.9)],
                      float("nan"))


def test_missing_and_garbled_inputs_fail(tmp_path, capsys):
    assert glint.main([str(tmp_path)]) == 1                               # no file
    t, sig = record(LEVELS, OUTS)
    write(tmp_path, t, sig, header=HEADER.replace("i(vphm)", "i(vx)"))
    assert glint.main([str(tmp_path)]) == 1                               # no photocurrent column
    write(tmp_path, t, sig)
    text = (tmp_path / glint.FILE).read_text().splitlines()
    text[50] = text[50].replace("e", "x", 1)
    (tmp_path / glint.FILE).write_text("\n".join(text) + "\n")
    assert glint.main([str(tmp_path)]) == 1                               # a word for a number
    sig["s2"] = np.zeros_like(t)
    write(tmp_path, t, sig)
    assert glint.main([str(tmp_path)]) == 1                               # S2 never switches
    capsys.readouterr()


def test_a_frame_cut_by_the_record_is_left_out():
    t, sig = record(LEVELS, OUTS)
    keep = t <= (len(LEVELS) - 1) * PERIOD + T_S2 + 0.2e-6               # last OUT not yet valid
    wave = {"time": t[keep]}
    for name, key in (("v(out)", "out"), ("v(s2_l)", "s2"), ("v(s3_l)", "s3"), ("i(vphm)", "iph")):
        wave[name] = sig[key][keep]
    frames = glint.frames(wave)
    assert len(frames) == len(LEVELS) - 1
    with pytest.raises(WaveformError):
        glint.figures(frames, 0.0)                        # and then no dark frame after the light
