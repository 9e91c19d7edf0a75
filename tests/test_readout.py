"""Known answers of the whole-channel figures (arclume/measure/readout.py) on made-up waveforms."""

import numpy as np
import pytest

from arclume.measure import readout
from arclume.measure.waveform import WaveformError, read_wrdata

DT = 1e-9
T_RST, T_HALF, T_DONE = 4.02e-6, 6.52e-6, 8.42e-6


def logic(t, up, down=None):
    """A 1.8 V net that rises at `up` (and falls at `down`), with 2 ns edges."""
    v = np.clip((t - up) / 2e-9, 0, 1)
    if down is not None:
        v = v * (1 - np.clip((t - down) / 2e-9, 0, 1))
    return 1.8 * v


def base(t_end=12e-6, pretrim=5e-3, residual=0.9e-3):
    t = np.arange(0, t_end, DT)
    w = {"time": t,
         "v(clk)": 1.8 * ((t % 100e-9) < 50e-9),
         "v(rst_n)": logic(t, T_RST),
         "v(cal_done)": logic(t, T_DONE),
         "v(half)": 1.8 - logic(t, T_HALF, T_DONE),
         "v(vrefc)": np.full_like(t, 0.9),
         "v(start)": np.zeros_like(t), "v(clamp)": np.zeros_like(t),
         "v(s2)": np.zeros_like(t), "v(s3)": np.zeros_like(t),
         "i(vphm)": np.zeros_like(t), "i(vavdd)": np.full_like(t, -90e-6),
         "v(cal_sat)": np.zeros_like(t), "v(cal_err)": np.zeros_like(t)}
    w["v(out)"] = np.where(t < T_DONE, 0.9 + pretrim, 0.9 + residual)
    return w


T_WAKE, T_HALF4, T_DONE4 = 12.0e-6, 14.5e-6, 17.9e-6


def with_demand(w, pretrim4=-12e-3, residual4=-1.3e-3, err4=0.0, sat4=0.0, g4=1.8, shift=0.0):
    """A calibration on demand after the first: the comparator wakes at the clock edge of 12.0 us
    (cmp_en 1 ns after it), the half unit drops at 14.5 us, cal_done falls at 11.0 us and rises again at
    17.9 us (each `shift` later); the gain register g4 rises with the wake."""
    t = w["time"]
    wake, half4, done4, fall = T_WAKE + shift, T_HALF4 + shift, T_DONE4 + shift, 11.0e-6 + shift
    w["v(cmp_en)"] = logic(t, T_RST + 80e-9, T_DONE) + logic(t, wake + 1e-9, done4)
    w["v(g4)"] = np.where(t > wake + 1e-9, g4, 0.0)
    w["v(cal_done)"] = logic(t, T_DONE, fall) + logic(t, done4)
    w["v(half)"] = w["v(half)"] - logic(t, half4, done4)
    w["v(out)"] = np.where(t < fall, w["v(out)"], np.where(t < done4, 0.9 + pretrim4, 0.9 + residual4))
    w["v(cal_err)"] = np.where(t > done4, err4, w["v(cal_err)"])
    w["v(cal_sat)"] = np.where(t > done4, sat4, w["v(cal_sat)"])
    return w


def add_frame(w, t0, current, out_level):
    """A frame starting at t0: clamp open t0+2us, S3 open t0+12us, S2 closed t0+12.2us."""
    t = w["time"]
    w["v(start)"] = np.maximum(w["v(start)"], logic(t, t0, t0 + 100e-9))
    w["v(clamp)"] = np.maximum(w["v(clamp)"], logic(t, t0, t0 + 2e-6))
    w["v(s3)"] = np.maximum(w["v(s3)"], logic(t, t0, t0 + 12e-6))
    w["v(s2)"] = np.maximum(w["v(s2)"], logic(t, t0 + 12.2e-6, t0 + 12.9e-6))
    w["i(vphm)"] = np.where((t >= t0) & (t < t0 + 13e-6), current, w["i(vphm)"])
    w["v(out)"] = np.where(t >= t0 + 12.3e-6, out_level, w["v(out)"])


def write(tmp_path, w, name):
    names = list(w)
    data = np.column_stack([w[n] for n in names])
    path = tmp_path / f"{name}.txt"
    np.savetxt(path, data, header=" ".join(names), comments="")
    return tmp_path


def test_calibration_known_answer(tmp_path):
    fig = readout.cal_figures(read_wrdata(write(tmp_path, with_demand(base(t_end=19e-6)), "cal") / "cal.txt"))
    assert fig["pretrim_signed_mv"] == pytest.approx(5.0, abs=1e-6)
    assert fig["residual_signed_mv"] == pytest.approx(0.9, abs=1e-6)
    assert fig["residual_offset_mv"] == pytest.approx(0.9, abs=1e-6)
    assert fig["cal_cycles"] == 44        # clock edges at 4.1 .. 8.4 us
    assert (fig["cal_err"], fig["cal_sat"], fig["cal_flagged"]) == (0, 0, 0)
    # the calibration on demand: edges 12.0 .. 17.9 us, its own offsets and flags
    assert fig["cal4_cycles"] == 60
    assert fig["pretrim4_signed_mv"] == pytest.approx(-12.0, abs=1e-6)
    assert fig["pretrim4_offset_mv"] == pytest.approx(12.0, abs=1e-6)
    assert fig["residual4_signed_mv"] == pytest.approx(-1.3, abs=1e-6)
    assert fig["residual4_offset_mv"] == pytest.approx(1.3, abs=1e-6)
    assert (fig["cal4_err"], fig["cal4_sat"], fig["cal4_flagged"]) == (0, 0, 0)


@pytest.mark.parametrize("err4, sat4, flags", [(1.8, 0.0, (1, 0, 1)), (0.0, 1.8, (0, 1, 1))])
def test_calibration_on_demand_reports_its_flags_alone(tmp_path, err4, sat4, flags):
    w = with_demand(base(t_end=19e-6), err4=err4, sat4=sat4)
    fig = readout.cal_figures(read_wrdata(write(tmp_path, w, "cal") / "cal.txt"))
    assert (fig["cal4_err"], fig["cal4_sat"], fig["cal4_flagged"]) == flags
    assert fig["cal_flagged"] == 0


def test_calibration_on_demand_in_x2_or_missing_fails(tmp_path):
    w = with_demand(base(t_end=19e-6), g4=0.0)
    with pytest.raises(WaveformError):
        readout.cal_figures(read_wrdata(write(tmp_path, w, "cal") / "cal.txt"))
    w = base(t_end=19e-6)
    w["v(cmp_en)"] = logic(w["time"], T_RST + 80e-9, T_DONE)
    w["v(g4)"] = np.zeros_like(w["time"])
    with pytest.raises(WaveformError):
        readout.cal_figures(read_wrdata(write(tmp_path, w, "cal") / "cal.txt"))


def test_negative_offsets_print_their_size(tmp_path):
    w = with_demand(base(t_end=19e-6, pretrim=-3e-3, residual=-1.5e-3))
    fig = readout.cal_figures(read_wrdata(write(tmp_path, w, "cal") / "cal.txt"))
    assert fig["residual_signed_mv"] == pytest.approx(-1.5, abs=1e-6)
    assert fig["residual_offset_mv"] == pytest.approx(1.5, abs=1e-6)
    assert fig["pretrim_offset_mv"] == pytest.approx(3.0, abs=1e-6)


def add_short_frame(w, t0, current, out_level):
    """A frame at tint 25: clamp open t0+2us, S3 open t0+4.5us, S2 closed t0+4.7us."""
    t = w["time"]
    w["v(start)"] = np.maximum(w["v(start)"], logic(t, t0, t0 + 100e-9))
    w["v(clamp)"] = np.maximum(w["v(clamp)"], logic(t, t0, t0 + 2e-6))
    w["v(s3)"] = np.maximum(w["v(s3)"], logic(t, t0, t0 + 4.5e-6))
    w["v(s2)"] = np.maximum(w["v(s2)"], logic(t, t0 + 4.7e-6, t0 + 5.4e-6))
    w["i(vphm)"] = np.where((t >= t0) & (t < t0 + 5.5e-6), current, w["i(vphm)"])
    w["v(out)"] = np.where(t >= t0 + 4.8e-6, out_level, w["v(out)"])


def six_frames(strong25=1.177):
    """The frame bench's frames: dark, 40 pA, 4 nA, 4 nA after idle (tint 100), dark and 4 nA at 25."""
    w = base(t_end=100e-6)
    add_frame(w, 10e-6, 0.0, 0.902)
    add_frame(w, 24e-6, 40e-12, 0.913)
    add_frame(w, 38e-6, 4e-9, 2.002)
    add_frame(w, 60e-6, 4e-9, 2.004)
    add_short_frame(w, 80e-6, 0.0, 0.901)
    add_short_frame(w, 88e-6, 4e-9, strong25)
    return w


def test_frame_known_answer(tmp_path):
    w = six_frames()
    fig = readout.frame_figures(read_wrdata(write(tmp_path, w, "frame") / "frame.txt"))
    assert fig["weak_charge_fc"] == pytest.approx(0.4, rel=1e-3)      # 40 pA for 10 us
    assert fig["strong_charge_fc"] == pytest.approx(40.0, rel=1e-3)
    assert fig["weak_signal_mv"] == pytest.approx(11.0, abs=1e-6)
    assert fig["signal_v"] == pytest.approx(1.100, abs=1e-9)
    assert fig["dark_offset_mv"] == pytest.approx(2.0, abs=1e-6)
    assert fig["idle_frame_error_mv"] == pytest.approx(2.0, abs=1e-6)
    assert fig["cal_flagged"] == 0
    # exposure 2.5 us against 10 us: 0.276 V against 1.100 V is 0.25091, 0.364 % off proportion
    assert fig["exposure_us"] == pytest.approx(10.0, abs=1e-3)
    assert fig["exposure25_us"] == pytest.approx(2.5, abs=1e-3)
    assert fig["signal25_v"] == pytest.approx(0.276, abs=1e-9)
    assert fig["exposure_error_pct"] == pytest.approx(100 * (0.276 / 1.1 / 0.25 - 1), rel=1e-4)


@pytest.mark.parametrize("strong25, error", [(0.901 + 0.275 * 1.02, 2.0), (0.901 + 0.275 * 0.97, 3.0)])
def test_frame_exposure_error_either_way(tmp_path, strong25, error):
    fig = readout.frame_figures(read_wrdata(write(tmp_path, six_frames(strong25), "frame") / "frame.txt"))
    assert fig["exposure_error_pct"] == pytest.approx(error, rel=1e-3)


def test_frame_reports_a_flag(tmp_path):
    w = six_frames()
    w["v(cal_err)"] = np.where(w["time"] > T_DONE, 1.8, 0.0)
    fig = readout.frame_figures(read_wrdata(write(tmp_path, w, "frame") / "frame.txt"))
    assert (fig["cal_err"], fig["cal_sat"], fig["cal_flagged"]) == (1, 0, 1)


def test_frame_with_a_missing_frame_fails(tmp_path):
    w = base(t_end=90e-6)
    add_frame(w, 10e-6, 0.0, 0.902)
    add_frame(w, 24e-6, 40e-12, 0.913)
    add_frame(w, 38e-6, 4e-9, 2.002)
    add_frame(w, 60e-6, 4e-9, 2.004)
    add_short_frame(w, 80e-6, 0.0, 0.901)
    with pytest.raises(WaveformError):
        readout.frame_figures(read_wrdata(write(tmp_path, w, "frame") / "frame.txt"))


def test_supply_mean_over_the_frame(tmp_path):
    w = base(t_end=30e-6)
    add_frame(w, 10e-6, 0.0, 0.9)
    t = w["time"]
    w["i(vavdd)"] = np.where((t >= 10e-6) & (t < 16e-6), -150e-6, -50e-6)   # 6 of 12.6 us high
    fig = readout.supply_figures(read_wrdata(write(tmp_path, w, "supply") / "supply.txt"))
    assert fig["frame_us"] == pytest.approx(12.6, abs=0.01)
    assert fig["iavdd_ua"] == pytest.approx(50 + 100 * 6 / 12.6, rel=2e-3)


def early(err=0.0, sat=0.0, dark_level=0.9035):
    """A calibration that ends with the given flags (1.8 V levels after cal_done), then a dark frame."""
    w = base(t_end=30e-6)
    t = w["time"]
    w["v(cal_err)"] = np.where(t > T_DONE, err, 0.0)
    w["v(cal_sat)"] = np.where(t > T_DONE, sat, 0.0)
    add_frame(w, 10e-6, 0.0, dark_level)
    return w


@pytest.mark.parametrize("err, sat, flagged, unflagged", [(0.0, 0.0, 0, 3.5), (1.8, 0.0, 1, 0.0),
                                                        (0.0, 1.8, 1, 0.0), (1.8, 1.8, 1, 0.0)])
def test_early_known_answers(tmp_path, err, sat, flagged, unflagged):
    fig = readout.early_figures(read_wrdata(write(tmp_path, early(err, sat), "early") / "early.txt"))
    assert fig["cal_flagged"] == flagged
    assert fig["cal_err"] == (err > 1) and fig["cal_sat"] == (sat > 1)
    assert fig["dark_offset_mv"] == pytest.approx(3.5, abs=1e-6)
    assert fig["unflagged_offset_mv"] == pytest.approx(unflagged, abs=1e-6)


def test_early_negative_offset_and_a_flag_raised_before_cal_done_only(tmp_path):
    w = early(dark_level=0.8948)
    t = w["time"]
    w["v(cal_err)"] = np.where((t > 5e-6) & (t < T_DONE), 1.8, 0.0)   # high only before cal_done: not up
    fig = readout.early_figures(read_wrdata(write(tmp_path, w, "early") / "early.txt"))
    assert fig["cal_flagged"] == 0
    assert fig["dark_offset_signed_mv"] == pytest.approx(-5.2, abs=1e-6)
    assert fig["unflagged_offset_mv"] == pytest.approx(5.2, abs=1e-6)


def test_early_without_its_flags_or_its_frame_fails(tmp_path):
    w = early()
    del w["v(cal_err)"]
    with pytest.raises(WaveformError):
        readout.early_figures(read_wrdata(write(tmp_path, w, "early") / "early.txt"))
    w = base(t_end=30e-6)
    w["v(cal_err)"] = np.zeros_like(w["time"])
    w["v(cal_sat)"] = np.zeros_like(w["time"])
    with pytest.raises(WaveformError):
        readout.early_figures(read_wrdata(write(tmp_path, w, "early") / "early.txt"))


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert readout.main(["cal", str(tmp_path)]) == 1


def test_main_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "cal.txt").write_text("time v(out)\n0 0.9\n1e-9 garbage\n")
    assert readout.main(["cal", str(tmp_path)]) == 1


def test_main_fails_without_the_nets_it_needs(tmp_path):
    (tmp_path / "cal.txt").write_text("time v(out)\n0 0.9\n1e-9 0.9\n")
    assert readout.main(["cal", str(tmp_path)]) == 1


def test_main_prints_figures(tmp_path, capsys):
    write(tmp_path, with_demand(base(t_end=19e-6)), "cal")
    assert readout.main(["cal", str(tmp_path)]) == 0
    assert "residual_offset_mv = 0.9" in capsys.readouterr().out


def modes_wave(weak4=0.9213, g4=1.8):
    """The modes bench: x2 frames at tint 25 (dark 0.9003 V, 4 nA 1.1803 V: 0.28 V), a calibration on
    demand 12 us later than with_demand's, then x4 frames: dark 0.9021 V, 4 nA at tint 25 1.4221 V
    (0.52 V: ratio 0.52 / 0.28), 40 pA at tint 100."""
    w = base(t_end=70e-6)
    add_short_frame(w, 9.0e-6, 0.0, 0.9003)
    add_short_frame(w, 15.0e-6, 4e-9, 1.1803)
    with_demand(w, shift=12e-6, g4=g4)
    add_frame(w, 31.0e-6, 0.0, 0.9021)
    add_short_frame(w, 45.0e-6, 4e-9, 1.4221)
    add_frame(w, 52.0e-6, 40e-12, weak4)
    return w


def test_modes_known_answer(tmp_path):
    fig = readout.modes_figures(read_wrdata(write(tmp_path, modes_wave(), "modes") / "modes.txt"))
    assert fig["signal2_v"] == pytest.approx(0.28, abs=1e-9)
    assert fig["signal4_v"] == pytest.approx(0.52, abs=1e-9)
    assert fig["gain_ratio"] == pytest.approx(0.52 / 0.28, rel=1e-4)
    assert fig["dark4_offset_mv"] == pytest.approx(2.1, abs=1e-6)
    assert fig["weak4_signal_mv"] == pytest.approx(19.2, abs=1e-6)
    assert fig["weak4_per_ratio_mv"] == pytest.approx(19.2 * 0.28 / 0.52, rel=1e-4)
    assert fig["weak4_charge_fc"] == pytest.approx(0.4, rel=1e-3)
    assert fig["cal4_cycles"] == 60 and fig["cal4_flagged"] == 0


def test_modes_without_x4_or_a_frame_fails(tmp_path):
    with pytest.raises(WaveformError):
        readout.modes_figures(read_wrdata(write(tmp_path, modes_wave(g4=0.0), "modes") / "modes.txt"))
    w = base(t_end=70e-6)
    add_short_frame(w, 9.0e-6, 0.0, 0.9003)
    with_demand(w, shift=12e-6)
    add_frame(w, 31.0e-6, 0.0, 0.9021)
    add_short_frame(w, 45.0e-6, 4e-9, 1.4221)
    add_frame(w, 52.0e-6, 40e-12, 0.9213)
    with pytest.raises(WaveformError):
        readout.modes_figures(read_wrdata(write(tmp_path, w, "modes") / "modes.txt"))


def test_long_frame_known_answer_and_missing_frame(tmp_path):
    w = base(t_end=40e-6)
    add_frame(w, 10e-6, 0.0, 0.9012)
    add_short_frame(w, 25e-6, 0.0, 0.9043)     # stands for the long frame: only the count matters
    fig = readout.long_frame_figures(read_wrdata(write(tmp_path, w, "long_frame") / "long_frame.txt"))
    assert fig["dark100_offset_mv"] == pytest.approx(1.2, abs=1e-6)
    assert fig["dark10000_offset_mv"] == pytest.approx(4.3, abs=1e-6)
    assert fig["dark_1ms_mv"] == pytest.approx(3.1, abs=1e-6)
    assert fig["exposure_us"] == pytest.approx(2.5, abs=1e-3)
    w = base(t_end=40e-6)
    add_frame(w, 10e-6, 0.0, 0.9012)
    with pytest.raises(WaveformError):
        readout.long_frame_figures(read_wrdata(write(tmp_path, w, "long_frame") / "long_frame.txt"))


T_S2_LIT = 10e-6 + 12.2e-6 + 1e-9    # the S2 edge's mid-swing of a frame started at 10 us


def lit_frame(tau=50e-9, step=1.2, t_end=25e-6, kick_at=None):
    """A calibration, then one frame from 10 us whose S2 closes at 22.2 us and holds to the record's
    end; OUT steps from 1.3 V by `step` with time constant `tau` (and a 5 mV kick of 10 ns at
    kick_at after the edge)."""
    w = base(t_end=t_end)
    add_frame(w, 10e-6, 6e-9, 0.0)
    t = w["time"]
    w["v(s2)"] = np.maximum(w["v(s2)"], logic(t, 10e-6 + 12.2e-6))
    after = np.clip(t - T_S2_LIT, 0, None)
    out = 1.3 + step * (1 - np.exp(-after / tau))
    if kick_at is not None:
        out = out + np.where(np.abs(t - T_S2_LIT - kick_at) < 5e-9, 5e-3, 0.0)
    w["v(out)"] = np.where(t >= 10e-6, out, w["v(out)"])
    return w


@pytest.mark.parametrize("tau, settled_ns", [(50e-9, 345.4), (100e-9, 690.8)])
def test_first_frame_settling_known_answer(tmp_path, tau, settled_ns):
    wave = read_wrdata(write(tmp_path, lit_frame(tau=tau), "first_frame") / "first_frame.txt")
    fig = readout.first_frame_figures(wave)
    assert fig["settling_ns"] == pytest.approx(settled_ns, abs=1.0)   # 0.1 %: tau ln(1000)
    assert fig["step_v"] == pytest.approx(1.2, abs=1e-6)
    assert fig["out_final_v"] == pytest.approx(2.5, abs=1e-6)
    assert fig["cal_flagged"] == 0


def test_first_frame_late_kick_counts(tmp_path):
    wave = read_wrdata(write(tmp_path, lit_frame(kick_at=900e-9), "first_frame") / "first_frame.txt")
    assert readout.first_frame_figures(wave)["settling_ns"] == pytest.approx(905.0, abs=2.0)


@pytest.mark.parametrize("kw", [dict(step=0.8), dict(step=-1.2), dict(t_end=24.4e-6)])
def test_first_frame_small_or_falling_step_or_short_record_fails(tmp_path, kw):
    wave = read_wrdata(write(tmp_path, lit_frame(**kw), "first_frame") / "first_frame.txt")
    with pytest.raises(WaveformError):
        readout.first_frame_figures(wave)


def test_first_frame_needs_exactly_one_frame(tmp_path):
    w = lit_frame(t_end=40e-6)
    t = w["time"]
    w["v(s2)"] = logic(t, 10e-6 + 12.2e-6, 25e-6) + logic(t, 38.2e-6)   # a second frame's S2
    with pytest.raises(WaveformError):
        readout.first_frame_figures(read_wrdata(write(tmp_path, w, "first_frame") / "first_frame.txt"))
