"""The plot of the main job (`make channel`) drawn from a small known waveform: its imports are installed
by the project's own set-up, and it writes a real PNG of the frame bench's signals."""

import numpy as np
import pytest

from arclume import plot
from arclume.measure.waveform import read_wrdata

PNG_MAGIC = b"\x89PNG\r\n\x1a\n"


def frame_file(tmp_path, names=("time", "v(out)", "v(vrefc)", "v(s2)", "v(cal_done)")):
    t = np.linspace(0, 10e-6, 201)
    cols = {"time": t, "v(out)": 0.9 + 0.5 * (t > 5e-6), "v(vrefc)": np.full_like(t, 0.9),
            "v(s2)": 1.8 * (t > 5e-6), "v(cal_done)": 1.8 * (t > 2e-6)}
    data = np.column_stack([cols[n] for n in names])
    np.savetxt(tmp_path / "frame.txt", data, header=" ".join(names), comments="")
    return tmp_path


def test_frame_plot_writes_png(tmp_path):
    folder = frame_file(tmp_path)
    png = tmp_path / "frame.png"
    assert plot.main(["frame", str(folder), str(png)]) == 0
    data = png.read_bytes()
    assert data[:8] == PNG_MAGIC
    # 8 x 4.6 in at 90 dpi: the IHDR chunk holds width and height
    width, height = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
    assert (width, height) == (720, 414)


def test_frame_plot_missing_signal_fails(tmp_path):
    folder = frame_file(tmp_path, names=("time", "v(out)", "v(vrefc)", "v(s2)"))
    assert plot.main(["frame", str(folder), str(tmp_path / "x.png")]) == 1
    assert not (tmp_path / "x.png").exists()


def test_frame_plot_missing_file_fails(tmp_path):
    assert plot.main(["frame", str(tmp_path), str(tmp_path / "x.png")]) == 1


def test_matplotlib_is_a_listed_requirement():
    import pathlib
    req = (pathlib.Path(__file__).resolve().parents[1] / "requirements.txt").read_text()
    assert any(line.split(">=")[0].strip() == "matplotlib" for line in req.splitlines())
    import matplotlib  # noqa: F401


def settle_file(tmp_path, settle_ns=200.0, names=("time", "v(out)", "v(s2)")):
    """OUT steps 1 V when S2 closes at 1 us and settles exponentially (tau so that 0.1 % is reached
    settle_ns after the edge)."""
    t = np.linspace(0, 3e-6, 3001)
    tau = settle_ns * 1e-9 / np.log(1000.0)
    out = 1.3 + np.where(t > 1e-6, 1.0 - np.exp(-(t - 1e-6) / tau), 0.0)
    cols = {"time": t, "v(out)": out, "v(s2)": 3.3 * (t > 1e-6)}
    np.savetxt(tmp_path / "settle.txt", np.column_stack([cols[n] for n in names]),
               header=" ".join(names), comments="")
    return tmp_path


def test_settle_plot_writes_png(tmp_path):
    png = tmp_path / "settle.png"
    assert plot.main(["settle", str(settle_file(tmp_path)), str(png)]) == 0
    assert png.read_bytes()[:8] == PNG_MAGIC


def test_settle_plot_missing_signal_fails(tmp_path):
    folder = settle_file(tmp_path, names=("time", "v(out)"))
    assert plot.main(["settle", str(folder), str(tmp_path / "x.png")]) == 1
    assert not (tmp_path / "x.png").exists()


def test_cal_plot_missing_file_fails(tmp_path):
    assert plot.main(["cal", str(tmp_path), str(tmp_path / "x.png")]) == 1
