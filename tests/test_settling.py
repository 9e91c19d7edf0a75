"""Known answers of the settling measurement (arclume/measure/settling.py) on made-up waveforms."""

import math

import numpy as np
import pytest

from arclume.measure import settling
from arclume.measure.waveform import WaveformError

DT = 0.1e-9
T_EDGE = 1.2e-6           # S2's control crosses half its swing here
T_END = 2.4e-6


def s2_control(t, avdd=3.0):
    """S2's AVDD-level gate: a 2 ns edge centred on T_EDGE."""
    return avdd * np.clip((t - T_EDGE) / 2e-9 + 0.5, 0, 1)


def exp_step(t, v0, step, tau):
    """OUT: v0 before the edge, then an exponential of time constant tau towards v0 + step."""
    x = np.clip(t - T_EDGE, 0, None)
    return v0 + step * (1 - np.exp(-x / tau))


def write(tmp_path, t, out, ctrl, header="time v(out) v(s2)"):
    path = tmp_path / "settle.txt"
    np.savetxt(path, np.column_stack([t, out, ctrl]), header=header, comments="")
    return tmp_path


def run_main(folder, capsys):
    rc = settling.main([str(folder)])
    out = capsys.readouterr().out
    fig = {}
    for line in out.splitlines():
        name, value = line.split("=")
        fig[name.strip()] = float(value)
    return rc, fig


@pytest.mark.parametrize("tau", [20e-9, 40e-9])
def test_exponential_settles_at_tau_ln1000(tmp_path, capsys, tau):
    t = np.arange(0, T_END, DT)
    rc, fig = run_main(write(tmp_path, t, exp_step(t, 1.3, 1.0, tau), s2_control(t)), capsys)
    assert rc == 0
    assert fig["settling_ns"] == pytest.approx(tau * math.log(1000) * 1e9, abs=0.3)
    assert fig["step_v"] == pytest.approx(1.0, abs=1e-6)
    assert fig["out_final_v"] == pytest.approx(2.3, abs=1e-6)


def test_falling_step_gives_the_same_time_and_a_negative_step(tmp_path, capsys):
    t = np.arange(0, T_END, DT)
    rc, fig = run_main(write(tmp_path, t, exp_step(t, 2.3, -1.0, 30e-9), s2_control(t)), capsys)
    assert rc == 0
    assert fig["settling_ns"] == pytest.approx(30e-9 * math.log(1000) * 1e9, abs=0.3)
    assert fig["step_v"] == pytest.approx(-1.0, abs=1e-6)


@pytest.mark.parametrize("t_glitch, expected_ns", [
    (100e-9, 30 * math.log(1000)),   # a glitch before the exponential enters its band: no effect
    (500e-9, 500.0),                 # a glitch after it: the last exit from the band counts
])
def test_last_exit_from_the_band_counts(tmp_path, capsys, t_glitch, expected_ns):
    t = np.arange(0, T_END, DT)
    out = exp_step(t, 1.3, 1.0, 30e-9)
    glitch = (t > T_EDGE + t_glitch - 5e-9) & (t < T_EDGE + t_glitch)
    out = np.where(glitch, out + 5e-3, out)
    rc, fig = run_main(write(tmp_path, t, out, s2_control(t)), capsys)
    assert rc == 0
    assert fig["settling_ns"] == pytest.approx(expected_ns, abs=0.3)


def test_edge_is_taken_from_the_control_not_from_out(tmp_path):
    t = np.arange(0, T_END, DT)
    ctrl = 3.0 * np.clip((t - 1.0e-6) / 2e-9 + 0.5, 0, 1)      # S2 closes 200 ns before OUT moves
    out = exp_step(t, 1.3, 1.0, 20e-9)
    ts, _, _ = settling.settling_time(t, out, settling.edge_time(t, ctrl))
    assert ts * 1e9 == pytest.approx(200 + 20 * math.log(1000), abs=0.3)


@pytest.mark.parametrize("tau", [300e-9, 1e-6])
def test_a_step_still_moving_at_the_end_does_not_pass(tmp_path, capsys, tau):
    t = np.arange(0, T_END, DT)
    rc, fig = run_main(write(tmp_path, t, exp_step(t, 1.3, 1.0, tau), s2_control(t)), capsys)
    assert rc != 0
    assert "settling_ns" not in fig


def test_a_ringing_output_does_not_pass(tmp_path, capsys):
    t = np.arange(0, T_END, DT)
    x = np.clip(t - T_EDGE, 0, None)
    out = 1.3 + (1.0 + 0.02 * np.sin(2 * np.pi * 20e6 * x)) * (x > 0)
    rc, fig = run_main(write(tmp_path, t, out, s2_control(t)), capsys)
    assert rc != 0


def test_no_step_does_not_pass(tmp_path, capsys):
    t = np.arange(0, T_END, DT)
    rc, _ = run_main(write(tmp_path, t, np.full_like(t, 1.3), s2_control(t)), capsys)
    assert rc != 0


def test_a_control_that_never_switches_fails(tmp_path, capsys):
    t = np.arange(0, T_END, DT)
    rc, _ = run_main(write(tmp_path, t, exp_step(t, 1.3, 1.0, 20e-9), np.zeros_like(t)), capsys)
    assert rc != 0


def test_missing_file_fails(tmp_path, capsys):
    assert settling.main([str(tmp_path)]) != 0


def test_garbled_file_fails(tmp_path, capsys):
    (tmp_path / "settle.txt").write_text("time v(out) v(s2)\n0 1.3 0\n1e-9 1.3\n2e-9 x 0\n")
    assert settling.main([str(tmp_path)]) != 0


def test_missing_vector_fails(tmp_path, capsys):
    t = np.arange(0, T_END, DT)
    folder = write(tmp_path, t, exp_step(t, 1.3, 1.0, 20e-9), s2_control(t), header="time v(out) v(s3)")
    assert settling.main([str(folder)]) != 0
    with pytest.raises(WaveformError):
        settling.figures({"time": t, "v(out)": t})
