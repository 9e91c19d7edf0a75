"""The layout pictures' generator (arclume/layout_png.py) on a small GDS made here: it writes a PNG of
the cell's aspect, and a missing GDS fails. Runs in $PYTHON_EXE, which has KLayout's module."""

import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

MAKE_GDS = """
import klayout.db as db, sys
ly = db.Layout(); ly.dbu = 0.001
top = ly.create_cell("block")
m1 = ly.layer(68, 20)
top.shapes(m1).insert(db.Box(0, 0, 20000, 10000))     # 20 x 10 um of metal1
ly.write(sys.argv[1])
"""


def run(*args):
    return subprocess.run([PYTHON_EXE, *args], cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_draws_a_png_of_the_cells_aspect(tmp_path):
    gds = tmp_path / "block.gds"
    made = run("-c", MAKE_GDS, str(gds))
    assert made.returncode == 0, made.stderr
    done = run("-m", "arclume.layout_png", str(tmp_path / "img"), str(gds))
    assert done.returncode == 0, done.stderr
    assert "20.0 x 10.0 um" in done.stdout
    data = (tmp_path / "img" / "block.png").read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
    assert (width, height) == (640, 320)


def test_a_missing_gds_fails(tmp_path):
    done = run("-m", "arclume.layout_png", str(tmp_path / "img"), str(tmp_path / "none.gds"))
    assert done.returncode == 1
    assert not (tmp_path / "img" / "none.png").exists()
