"""Known answers of the drift bench (arclume/bench/drift.py) on made-up offsets, nets and run outputs."""

import numpy as np
import pytest

from arclume.bench import drift
from arclume.measure.waveform import read_wrdata

DT = 1e-9
T_RST, T_HALF, T_DONE = 11.02e-6, 13.52e-6, 16.97e-6
T_FRAME = 18.1e-6                  # frame: clamp opens +2 us, S3 opens +12 us, S2 closes +12.2 us
T_S2 = T_FRAME + 12.2e-6
T_READ = T_S2 + 400e-9


def logic(t, up, down=None, vdd=1.8):
    """A logic net that rises at `up` (and falls at `down`), with 2 ns edges."""
    v = np.clip((t - up) / 2e-9, 0, 1)
    if down is not None:
        v = v * (1 - np.clip((t - down) / 2e-9, 0, 1))
    return vdd * v


def channel_wave(offset_v=1.5e-3, code=34, vdd=1.8, t_end=31e-6):
    """A calibration and one dark frame, the frame's OUT at VREF + offset, trim = code after cal_done
    (32 before; 32 during the frame until S2 closes)."""
    t = np.arange(0, t_end + DT / 2, DT)
    w = {"time": t,
         "v(clk)": vdd * ((t % 100e-9) < 50e-9),
         "v(rst_n)": logic(t, T_RST, vdd=vdd),
         "v(cal_done)": logic(t, T_DONE, vdd=vdd),
         "v(half)": vdd - logic(t, T_HALF, T_DONE, vdd=vdd),
         "v(vrefc)": np.full_like(t, 0.9),
         "v(start)": logic(t, T_FRAME - 80e-9, T_FRAME + 20e-9, vdd=vdd),
         "v(clamp)": np.maximum(logic(t, 0, T_RST + 1.8e-6, vdd=vdd),
                                logic(t, T_DONE, T_FRAME + 2e-6, vdd=vdd)),
         "v(s3)": np.maximum(logic(t, 0, T_RST + 1.9e-6, vdd=vdd),
                             logic(t, T_FRAME, T_FRAME + 12e-6, vdd=vdd)),
         "v(s2)": np.maximum(logic(t, T_RST + 2.1e-6, T_FRAME, vdd=vdd),
                             logic(t, T_S2, vdd=vdd)),
         "v(dvdd)": np.full_like(t, vdd),
         "i(vphm)": np.zeros_like(t)}
    w["v(out)"] = np.where(t < T_S2 + 100e-9, 0.95, 0.9 + offset_v)
    with_code = (t > T_DONE) & ((t < T_FRAME) | (t > T_S2))
    for k, name in zip(range(5, -1, -1), drift.TRIM_NETS):
        rest = vdd if k == 5 else 0.0
        w[f"v(trim{k})"] = np.where(with_code, vdd * ((code >> k) & 1), rest)
    return w


def write(path, w):
    names = list(w)
    np.savetxt(path, np.column_stack([w[n] for n in names]), header=" ".join(names), comments="")
    return path


GOOD_LOG = ("Circuit: * drift\nDoing analysis at TEMP = {t:f} and TNOM = 27.000000\n"
            "ctrl_hold: trim held at code 34 after calibration\n"
            "ctrl_hold: search ended on code 35 at 16970.0 ns\nNo. of Data Rows : 20000\n")


class Done:
    """A finished process, as finish_run sees it."""

    def __init__(self, rc=0):
        self.rc = rc

    def wait(self):
        return self.rc


def run_folder(tmp_path, temp=85.0, log=None, wave=None):
    (tmp_path / "run.log").write_text(GOOD_LOG.format(t=temp) if log is None else log)
    if wave is not False:
        write(tmp_path / drift.WAVE, channel_wave() if wave is None else wave)
    return tmp_path


# --- the figure ----------------------------------------------------------------------------------

@pytest.mark.parametrize("cold, hot, worst", [
    (2.5e-3, -0.7e-3, 2.0),     # cold change +2.0 mV, hot -1.2 mV
    (-0.7e-3, 2.5e-3, 2.0),     # the same, swapped
    (1.0e-3, -2.5e-3, 3.0),     # the larger change is negative: +0.5 and -3.0 mV
    (-2.5e-3, 1.0e-3, 3.0),     # swapped
])
def test_larger_absolute_change_wins(cold, hot, worst):
    fig = drift.drift_figures(27.0, 0.5e-3, {-40.0: cold, 85.0: hot})
    assert fig["offset_drift_mv"] == pytest.approx(worst, abs=1e-9)
    assert fig["change_m40c_mv"] == pytest.approx(1e3 * cold - 0.5, abs=1e-9)
    assert fig["change_85c_mv"] == pytest.approx(1e3 * hot - 0.5, abs=1e-9)
    assert fig["dark_offset_27c_mv"] == pytest.approx(0.5, abs=1e-9)
    assert fig["dark_offset_m40c_mv"] == pytest.approx(1e3 * cold, abs=1e-9)


def test_change_is_hold_minus_calibration():
    fig = drift.drift_figures(27.0, -1.0e-3, {-40.0: -2.0e-3, 85.0: -1.5e-3})
    assert fig["change_m40c_mv"] == pytest.approx(-1.0, abs=1e-9)
    assert fig["change_85c_mv"] == pytest.approx(-0.5, abs=1e-9)
    assert fig["offset_drift_mv"] == pytest.approx(1.0, abs=1e-9)


def test_no_hold_run_fails():
    with pytest.raises(drift.DriftError):
        drift.drift_figures(27.0, 0.0, {})


def test_temperature_names():
    assert drift.tag(-40.0) == "m40c" and drift.tag(85.0) == "85c" and drift.tag(27) == "27c"


# --- the code and the offset from the nets -------------------------------------------------------

@pytest.mark.parametrize("code", [34, 29, 0, 63, 1, 32])
def test_code_read_from_nets(code):
    w = channel_wave(code=code)
    assert drift.trim_code(w, T_READ) == code
    assert drift.trim_code(w, T_DONE - 1e-6) == 32      # at rest before calibration ends


def test_code_against_low_dvdd():
    w = channel_wave(code=37, vdd=1.62)
    assert drift.trim_code(w, T_READ) == 37


def test_code_net_between_levels_fails():
    w = channel_wave(code=34)
    w["v(trim1)"] = np.where(w["time"] > T_DONE, 0.9, 0.0)
    with pytest.raises(drift.DriftError):
        drift.trim_code(w, T_READ)


def test_dark_frame_known_answer(tmp_path):
    wave = read_wrdata(str(write(tmp_path / "w.txt", channel_wave(offset_v=-2.3e-3, code=29))))
    offset, code = drift.dark_frame(wave)
    assert offset == pytest.approx(-2.3e-3, abs=1e-9)
    assert code == 29


def test_dark_frame_without_frame_fails():
    w = channel_wave()
    w["v(s2)"] = logic(w["time"], T_RST + 2.1e-6)           # S2 never reopens: no frame
    with pytest.raises(drift.DriftError):
        drift.dark_frame(w)


# --- run outputs ---------------------------------------------------------------------------------

def test_good_run_is_read(tmp_path):
    wave, text = drift.finish_run(Done(), run_folder(tmp_path, 85.0), 85.0)
    assert drift.dark_frame(wave) == (pytest.approx(1.5e-3, abs=1e-9), 34)
    assert drift.logged_codes(text) == (34, 35)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(drift.DriftError):
        drift.finish_run(Done(), run_folder(tmp_path, wave=False), 85.0)


def test_garbled_waveform_fails(tmp_path):
    run_folder(tmp_path)
    text = (tmp_path / drift.WAVE).read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    (tmp_path / drift.WAVE).write_text("\n".join(text))
    with pytest.raises(drift.DriftError):
        drift.finish_run(Done(), tmp_path, 85.0)


def test_short_transient_fails(tmp_path):
    with pytest.raises(drift.DriftError):
        drift.finish_run(Done(), run_folder(tmp_path, wave=channel_wave(t_end=20e-6)), 85.0)


def test_nonzero_exit_fails(tmp_path):
    with pytest.raises(drift.DriftError):
        drift.finish_run(Done(1), run_folder(tmp_path), 85.0)


@pytest.mark.parametrize("log", [
    GOOD_LOG.format(t=27.0),                                              # wrong temperature
    "Circuit: * drift\n",                                                 # no analysis
    GOOD_LOG.format(t=85.0) + "Error: no such vector v(out)\n",
    GOOD_LOG.format(t=85.0) + "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05\n",
    GOOD_LOG.format(t=85.0) + "FATAL: benches/logic/ctrl_hold.sv:38: ctrl_hold: give the code\n",
])
def test_failed_log_fails(tmp_path, log):
    with pytest.raises(drift.DriftError):
        drift.finish_run(Done(), run_folder(tmp_path, log=log), 85.0)


def test_logged_codes_missing():
    assert drift.logged_codes("Doing analysis at TEMP = 85.0\n") == (None, None)


def test_main_without_signoff_fails(monkeypatch, capsys):
    for k in ("DIR", "HEADER", "NETLIST", "TEMP"):
        monkeypatch.delenv(f"SIGNOFF_{k}", raising=False)
    assert drift.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# --- decks ---------------------------------------------------------------------------------------

PRODUCT_MODEL_LINE = ('.model ctrl_logic d_cosim simulation="ivlng" delay=1n '
                      'sim_args=["$ROOT/build/logic/arclume_ctrl.vvp"]\n')


def fake_root(tmp_path):
    for rel in ("benches/common/fixture.spice", "benches/common/inputs_static.spice",
                "spice/arclume_channel.spice", "spice/ctrl_io.spice",
                "build/logic/arclume_ctrl.vvp", "build/logic/ctrl_hold.vvp"):
        p = tmp_path / rel
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(f"* {rel} at $ROOT\n" + (PRODUCT_MODEL_LINE if rel.endswith("ctrl_io.spice") else ""))
    return tmp_path


def test_hold_deck(tmp_path):
    root = fake_root(tmp_path)
    text = drift.deck("h.spice", "n.spice", -40.0, 34, root)
    assert "option temp=-40\n" in text
    assert (f'.model ctrl_logic d_cosim simulation="ivlng" delay=1n '
            f'sim_args=["{root}/build/logic/ctrl_hold.vvp" "+code=34"]\n') in text
    assert "* spice/ctrl_io.spice at" in text and "arclume_ctrl.vvp" not in text
    assert "$ROOT" not in text
    assert ".include h.spice\n.include n.spice\n" in text


def test_calibration_deck(tmp_path):
    text = drift.deck("h.spice", "n.spice", 27.0, None, fake_root(tmp_path))
    assert "option temp=27\n" in text
    assert "* spice/ctrl_io.spice at" in text and "ctrl_hold" not in text
    assert f'sim_args=["{tmp_path}/build/logic/arclume_ctrl.vvp"]' in text


def test_hold_deck_fails_without_the_product_model_line(tmp_path):
    root = fake_root(tmp_path)
    (root / "spice/ctrl_io.spice").write_text("* no model line\n")
    with pytest.raises(drift.DriftError):
        drift.deck("h.spice", "n.spice", 85.0, 34, root)


def test_deck_rejects_bad_code_and_missing_logic(tmp_path):
    root = fake_root(tmp_path)
    with pytest.raises(drift.DriftError):
        drift.deck("h", "n", 85.0, 64, root)
    (root / "build/logic/ctrl_hold.vvp").unlink()
    with pytest.raises(drift.DriftError):
        drift.deck("h", "n", 85.0, 34, root)
