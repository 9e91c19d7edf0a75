"""The range bench's measurement (arclume.measure.range_path) on records made here: known answers, and a
channel whose gain has fallen short of the 1.4 V span."""

import numpy as np
import pytest

from arclume.measure import range_path

PERIOD = 4.0e-6           # one frame
T_CL = 1.005e-6           # the clamp's command falls (the clamp opens), between samples
T_S3 = 3.005e-6           # S3's command falls (S3 opens): the exposure is 2 us
T_S2 = 3.2e-6             # S2's command rises: the frame's end
DT = 10e-9
LEVELS = [0.0, 0.0, 0.8e-9, 1.6e-9, 2.4e-9, 3.2e-9, 4.0e-9, 4.6e-9, 5.2e-9, 5.8e-9, 6.4e-9, 7.0e-9, 7.5e-9]


def record(tmp_path, volts_per_fc):
    """13 frames (the first from the operating point), OUT = 0.9 V + volts_per_fc * charge."""
    t = np.arange(0, len(LEVELS) * PERIOD + 0.5e-6, DT)
    k = np.minimum((t // PERIOD).astype(int), len(LEVELS) - 1)
    phase = t - k * PERIOD
    iph = np.asarray(LEVELS)[k]
    outs = 0.9 + volts_per_fc * np.asarray(LEVELS) * (T_S3 - T_CL) * 1e15
    prev = np.concatenate(([outs[0]], outs[:-1]))
    out = np.where(phase >= T_S2 + 0.1e-6, outs[k], prev[k])
    cols = [t, out, np.full_like(t, 1.5), np.where(phase >= T_S2, 1.8, 0.0),
            np.where(phase < T_S3, 1.8, 0.0), np.where(phase < T_CL, 1.8, 0.0), iph]
    np.savetxt(tmp_path / range_path.FILE, np.column_stack(cols), comments="",
               header="time v(out) v(pd) v(s2_l) v(s3_l) v(cl_l) i(vphm)")
    return tmp_path


def run(folder, capsys):
    rc = range_path.main([str(folder)])
    cap = capsys.readouterr()
    return rc, {k.strip(): float(v) for k, _, v in (line.partition("=") for line in cap.out.splitlines())}, cap.err


def test_linear_channel(tmp_path, capsys):
    rc, fig, _ = run(record(tmp_path, 0.1), capsys)          # 0.1 V/fC: 15 fC top, 1.5 V
    assert rc == 0
    assert fig["frame11_charge_fc"] == pytest.approx(15.0)
    assert fig["linear_range_v"] == pytest.approx(1.5)
    assert fig["inl_pct"] == pytest.approx(0.0, abs=1e-9)


def test_gain_fallen_prints_range_not_inl(tmp_path, capsys):
    rc, fig, err = run(record(tmp_path, 0.03), capsys)       # a third of the gain: 0.45 V top
    assert rc == 0
    assert fig["linear_range_v"] == pytest.approx(0.45)
    assert "inl_pct" not in fig
    assert "inl_pct not printed" in err
