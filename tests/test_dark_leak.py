"""Known answers of the dark-signal measurement (arclume/measure/dark_leak.py) on made-up records."""

import numpy as np
import pytest

from arclume.measure import dark_leak

DT = 20e-9
T_END = 81.5e-6


def record(cto_rate, b_rate, tau=1e-6, step=-2e-3):
    """CTO and B: an opening transient (exponential, tau) from the clamp's opening at 1.5 us, then a
    steady drift at the given rates (V/s)."""
    t = np.arange(0, T_END + DT / 2, DT)
    x = np.clip(t - 1.5e-6, 0, None)
    settle = step * np.exp(-x / tau)
    cto = 1.40 + settle + cto_rate * x
    b = 1.088 + 0.9 * settle + b_rate * x
    return t, cto, b


def write(folder, t, cto, b, header="time v(xpix.cto) v(b) v(pd)", gain=(1.12, 0.98, 1.08, 0.9)):
    np.savetxt(folder / dark_leak.FILE, np.column_stack([t, cto, b, np.full_like(t, 1.4)]),
               header=header, comments="")
    (folder / dark_leak.GAIN_P).write_text(f"b_p = {gain[0]}\nout_p = {gain[1]}\n")
    (folder / dark_leak.GAIN_M).write_text(f"b_m = {gain[2]}\nout_m = {gain[3]}\n")
    return folder


def run_main(folder, capsys):
    rc = dark_leak.main([str(folder)])
    text = capsys.readouterr().out
    return rc, {k.strip(): float(v) for k, _, v in (line.partition("=") for line in text.splitlines())}


@pytest.mark.parametrize("rate", [3e0, -3e0])     # 3 uV/us of either sign
def test_known_answer(tmp_path, capsys, rate):
    t, cto, b = record(rate, 0.9 * rate)
    rc, fig = run_main(write(tmp_path, t, cto, b), capsys)
    assert rc == 0
    assert fig["cto_rate_uv_per_us"] == pytest.approx(rate, rel=1e-4)
    assert fig["b_rate_uv_per_us"] == pytest.approx(0.9 * rate, rel=1e-4)
    assert fig["gain_b_out"] == pytest.approx(2.0, rel=1e-6)
    # 2.7 uV/us at B over 1 ms is 2.7 mV, times the gain 2
    assert fig["dark_1ms_mv"] == pytest.approx(5.4, rel=1e-4)
    assert fig["cto_1ms_mv"] == pytest.approx(3.0, rel=1e-4)


def test_a_quiet_record_gives_zero(tmp_path, capsys):
    t, cto, b = record(0.0, 0.0)
    rc, fig = run_main(write(tmp_path, t, cto, b), capsys)
    assert rc == 0
    assert abs(fig["dark_1ms_mv"]) < 1e-6


def test_a_record_still_settling_fails(tmp_path, capsys):
    t, cto, b = record(3.0, 2.7, tau=15e-6, step=-20e-3)     # 20 mV still settling at 21.5 us
    assert dark_leak.main([str(write(tmp_path, t, cto, b))]) == 1
    capsys.readouterr()


def test_a_record_short_of_the_window_fails(tmp_path, capsys):
    t, cto, b = record(3.0, 2.7)
    keep = t < 60e-6
    assert dark_leak.main([str(write(tmp_path, t[keep], cto[keep], b[keep]))]) == 1
    capsys.readouterr()


def test_missing_and_garbled_inputs_fail(tmp_path, capsys):
    assert dark_leak.main([str(tmp_path)]) == 1                                  # nothing there
    t, cto, b = record(3.0, 2.7)
    write(tmp_path, t, cto, b, header="time v(cto) v(b) v(pd)")
    assert dark_leak.main([str(tmp_path)]) == 1                                  # no CTIA column
    write(tmp_path, t, cto, b)
    (tmp_path / dark_leak.GAIN_M).unlink()
    assert dark_leak.main([str(tmp_path)]) == 1                                  # no second transfer
    write(tmp_path, t, cto, b, gain=(1.10, 0.95, 1.10, 0.90))
    assert dark_leak.main([str(tmp_path)]) == 1                                  # B did not move
    write(tmp_path, t, cto, b)
    (tmp_path / dark_leak.GAIN_P).write_text("b_p = x\nout_p = 0.98\n")
    assert dark_leak.main([str(tmp_path)]) == 1                                  # garbled
    capsys.readouterr()
