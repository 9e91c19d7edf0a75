"""The model's records (arclume/model_records.py): statistics with known answers, the readers of the
inputs and of the Icarus runs, and the generator on a record whose runs did not happen."""

import os
from pathlib import Path

import numpy as np
import pytest

from arclume import model_records as mr
from arclume.records import RecordError

ROOT = Path(__file__).resolve().parents[1]


# --- statistics ---------------------------------------------------------------------------------

def test_magnitude_stats_known_answers():
    s = mr.magnitude_stats([1.0, -2.0, 3.0, -4.0], limit=3.5)
    assert s["n"] == 4
    assert s["mean"] == pytest.approx(2.5)
    assert s["sigma"] == pytest.approx(np.sqrt(5.0 / 3.0))
    assert s["worst"] == 4.0 and s["worst_index"] == 3
    assert s["beyond"] == 1


def test_percentile_of_a_known_set():
    # 1..1000: the 99.9 % point lies 0.999 of the way from the first to the last order statistic
    assert mr.magnitude_stats(np.arange(1, 1001))["p999"] == pytest.approx(999.001)


@pytest.mark.parametrize("values, index", [([-3.0, 2.0], 0), ([2.0, -3.0], 1), ([3.0, -2.0], 0),
                                           ([-2.0, 3.0], 1)])
def test_worst_in_either_order(values, index):
    s = mr.magnitude_stats(values)
    assert s["worst"] == 3.0 and s["worst_index"] == index


def test_beyond_is_strict():
    assert mr.magnitude_stats([4.0, -4.0, 4.0001], limit=4.0)["beyond"] == 1


def test_magnitude_stats_refuses_empty_or_nan():
    with pytest.raises(RecordError):
        mr.magnitude_stats([])
    with pytest.raises(RecordError):
        mr.magnitude_stats([1.0, float("nan")])


def test_histogram_counts():
    counts, edges = mr.histogram([0.01, 0.04, 0.05, 0.12, 0.2], 0.05, 0.2)
    assert list(counts) == [2, 1, 1, 1]
    assert len(edges) == 5


def test_ratio():
    assert mr.ratio(100.0, 0.5) == pytest.approx(200.0)
    assert mr.ratio(None, 1.0) is None
    with pytest.raises(RecordError):
        mr.ratio(1.0, 0.0)


@pytest.mark.parametrize("sat, err, dark, cls", [(0, 0, 3.9, "right"), (0, 0, -4.0, "right"),
                                                (0, 0, -4.1, "wrong"), (0, 0, 4.1, "wrong"),
                                                (1, 0, 50.0, "flagged"), (0, 1, 0.0, "flagged")])
def test_classify_release(sat, err, dark, cls):
    assert mr.classify_release(sat, err, dark) == cls


def test_bit_sigmas():
    s = mr.bit_sigmas([1, 2, 4, 8, 16, 32], 2.0)
    assert s[0] == pytest.approx(0.0047 / np.sqrt(2.0))
    assert s[5] == pytest.approx(s[0] / np.sqrt(32))
    with pytest.raises(RecordError):
        mr.bit_sigmas([1, 0, 4, 8, 16, 32], 2.0)


def test_draws_are_fixed_and_a_prefix_is_the_same():
    w = [1, 2, 4, 8, 16, 32]
    a = mr.draw_channels(20, 7, 0.0, 1e-3, 0.02, 1e-3, w, [0.01] * 6)
    b = mr.draw_channels(2000, 7, 0.0, 1e-3, 0.02, 1e-3, w, [0.01] * 6)
    assert a == b[:20]
    cmp = np.array([c[0] for c in b])
    pre = np.array([c[1] for c in b])
    w5 = np.array([c[2][5] for c in b])
    assert np.std(cmp) == pytest.approx(1e-3, rel=0.1)
    assert np.mean(pre) == pytest.approx(0.02, abs=1e-4)
    assert np.std(w5) == pytest.approx(0.32, rel=0.1)
    assert len({c[3] for c in b}) == len(b)


def test_linearity_figures_of_a_straight_line():
    q = np.arange(0, 76, 1.0)
    f = mr.linearity_figures(q, 0.9 + 0.025 * q)
    assert f["linear_range_v"] == pytest.approx(0.025 * 75)
    assert f["inl_pct"] == pytest.approx(0.0, abs=1e-9)


# --- the inputs -----------------------------------------------------------------------------------

def test_mismatch_md_of_the_tree():
    items, run = mr.read_mismatch_md(ROOT / "doc" / "mismatch.md")
    assert "commit" in run
    sigma, corner = mr.mismatch_sigma(items, "comparator_offset_seeds")
    assert corner == "tt" and sigma > 0


MISMATCH_HEAD = """# Mismatch records

- Run: started 2026-01-01 00:00 UTC, finished 2026-01-01 01:00 UTC; commit abc1234, no uncommitted change.

| item | run | seeds | mean | sigma | least | greatest | worst (seed) | limit | verdict |
|---|---|---|---|---|---|---|---|---|---|
"""


def test_pretrim_sigma_takes_the_largest_corner_in_either_order(tmp_path):
    for a, b in (("0.8", "0.9"), ("0.9", "0.8")):
        p = tmp_path / "m.md"
        p.write_text(MISMATCH_HEAD
                     + f"| pretrim_offset | `cal` at ss | 20 | 12 mV | {a} mV | 11 | 14 | 14 (2) | no limit | measured |\n"
                     + f"| pretrim_offset | `cal` at ff | 20 | 34 mV | {b} mV | 32 | 36 | 36 (2) | no limit | measured |\n")
        items, _ = mr.read_mismatch_md(p)
        assert mr.mismatch_sigma(items, "pretrim_offset")[0] == 0.9


def test_mismatch_md_garbled_or_missing(tmp_path):
    p = tmp_path / "m.md"
    p.write_text(MISMATCH_HEAD + "| comparator_offset_seeds | `comparator` at tt | 20 | 0.07 mV | wide | 0 | 1 | 1 (3) | no limit | x |\n")
    with pytest.raises(RecordError):
        mr.read_mismatch_md(p)
    with pytest.raises(RecordError):
        mr.read_mismatch_md(tmp_path / "absent.md")
    p.write_text(MISMATCH_HEAD.replace("- Run:", "- Ran:"))
    with pytest.raises(RecordError):
        mr.read_mismatch_md(p)


def test_trim_units_of_the_schematic(tmp_path):
    units, area, (w, l) = mr.read_trim_units(ROOT / "xschem" / "trim_dac.sch")
    assert units == [1, 2, 4, 8, 16, 32]
    assert area == pytest.approx(w * l) and area > 1.0
    text = (ROOT / "xschem" / "trim_dac.sch").read_text()
    p = tmp_path / "t.sch"
    p.write_text(text.replace("name=CU3_2 model=cap_mim_m3_1 W=1.43 L=1.43", "name=CU3_2 model=cap_mim_m3_1 W=1.5 L=1.43"))
    with pytest.raises(RecordError):
        mr.read_trim_units(p)


def test_release_list_of_the_configuration():
    assert mr.release_list(ROOT / "signoff" / "arclume.toml") == pytest.approx([3020.0, 5520.0, 7020.0, 9020.0])


def test_params_garbled(tmp_path):
    p = tmp_path / "params.txt"
    p.write_text("# head\nCMP_OFFSET_V = oops\n")
    with pytest.raises(RecordError):
        mr.read_params(p)


# --- the Icarus runs -------------------------------------------------------------------------------

GOOD_EARLY = """early 1 trel_ns 5520.000 code 41 sat 0 err 0 pretrim_mv 18.6 dark_mv 0.6019
early 0 trel_ns 3020.000 code 63 sat 1 err 1 pretrim_mv 107.7 dark_mv -43.5
model_early: done 2 releases at 26520.0 ns
benches/model/model_early.sv:70: $finish called at 26520000 (1ps)
"""


def write_run(folder, name, log, status):
    ica = Path(folder) / "icarus"
    ica.mkdir(parents=True, exist_ok=True)
    (ica / f"{name}.log").write_text(log)
    if status is not None:
        (ica / f"{name}.status").write_text(status)


STATUS = "command vvp -n sim.vvp\nexit 0\ncompile_cpu_s 0.10\nuser_s 0.30\nsys_s 0.02\nwall_s 0.4\n"


def test_read_early_run(tmp_path):
    write_run(tmp_path, "early.tt", GOOD_EARLY, STATUS)
    run = mr.read_icarus(tmp_path, "early.tt", "early")
    assert [x["class"] for x in run["data"]] == ["flagged", "right"]
    assert mr.model_cpu(run) == pytest.approx(0.42)


def test_garbled_or_unfinished_runs_fail(tmp_path):
    write_run(tmp_path, "a", GOOD_EARLY.replace("dark_mv 0.6019", "dark_mv zero"), STATUS)
    with pytest.raises(RecordError):
        mr.read_icarus(tmp_path, "a", "early")
    write_run(tmp_path, "b", GOOD_EARLY.replace("model_early: done 2 releases at 26520.0 ns\n", ""), STATUS)
    with pytest.raises(RecordError):
        mr.read_icarus(tmp_path, "b", "early")
    write_run(tmp_path, "c", GOOD_EARLY, None)
    with pytest.raises(RecordError):
        mr.read_icarus(tmp_path, "c", "early")
    write_run(tmp_path, "d", GOOD_EARLY, STATUS.replace("exit 0\n", ""))
    with pytest.raises(RecordError):
        mr.read_icarus(tmp_path, "d", "early")


def test_a_failed_or_skipped_run_is_recorded_as_such(tmp_path):
    write_run(tmp_path, "f", "model_early: error: no +releases=<file>\n", STATUS.replace("exit 0", "exit 1"))
    assert mr.read_icarus(tmp_path, "f", "early")["state"] == "failed"
    write_run(tmp_path, "s", "", "skipped no params.svh from the model bench at ss\n")
    run = mr.read_icarus(tmp_path, "s", "early")
    assert run["state"] == "not run" and "params.svh" in run["fault"]


def test_residual_run_counts(tmp_path):
    log = "".join(f"chan {k} code 41 sat 0 err {int(k == 2)} pretrim_mv 18.7 residual_mv {r} read_mv {r}\n"
                  for k, r in enumerate((0.5, -1.5, 4.5)))
    write_run(tmp_path, "r", log + "model_residual: done 3 channels at 20000.0 ns\n", STATUS)
    d = mr.read_icarus(tmp_path, "r", "residual")["data"]
    s = mr.magnitude_stats(d["residual_mv"])
    assert s["worst"] == 4.5 and s["beyond"] == 1 and int(d["err"].sum()) == 1


# --- the generator on a record whose runs never happened -------------------------------------------

def empty_record(folder):
    folder = Path(folder)
    (folder / "icarus").mkdir(parents=True)
    (folder / "stamp.txt").write_text("records model-records\nstarted 2026-01-01 00:00 UTC\ncommit abc1234\n")
    names = [f"{b}.{c}" for b in ("model", "range", "early") for c in mr.CORNERS] + ["noise.tt", "cal.tt"]
    (folder / "runs.txt").write_text("".join(f"{n} signoff/arclume.toml\n" for n in names))
    inames = [(f"{b}.{c}", k) for b, k in (("lin", "linearity"), ("lin_tr", "linearity"), ("early", "early"),
                                           ("early_tr", "early")) for c in mr.CORNERS]
    inames += [("residual.tt", "residual"), ("residual_tr.tt", "residual")]
    (folder / "icarus" / "runs.txt").write_text("".join(f"{n} {k} {n.split('.')[1]}\n" for n, k in inames))
    for n, _ in inames:
        (folder / "icarus" / f"{n}.status").write_text("skipped no params.svh\n")
    return folder


def test_generator_records_every_missing_run_as_a_failure(tmp_path):
    folder = empty_record(tmp_path / "rec")
    text, failures, plots = mr.model_records_md(str(folder), str(tmp_path / "h.png"))
    assert "Generated by `make model-records`" in text
    assert plots == []
    assert any("residual.tt not run" in f for f in failures)
    assert any("range.tt not run" in f for f in failures)
    assert "None: every run ended" not in text


def test_generator_fails_on_a_missing_status(tmp_path):
    folder = empty_record(tmp_path / "rec")
    os.remove(folder / "icarus" / "early.ss.status")
    with pytest.raises(RecordError):
        mr.model_records_md(str(folder), str(tmp_path / "h.png"))


def test_generator_fails_on_a_garbled_runs_list(tmp_path):
    folder = empty_record(tmp_path / "rec")
    with open(folder / "runs.txt", "a") as fh:
        fh.write("this is not a run line\n")
    with pytest.raises(RecordError):
        mr.model_records_md(str(folder), str(tmp_path / "h.png"))


# --- the benches in Icarus, on the model's own defaults (params.svh names only the seed) -------------

def bench_record(tmp_path):
    """A record folder whose tree is this one, and a parameter folder of the model's defaults."""
    folder = tmp_path / "rec"
    (folder / "icarus").mkdir(parents=True)
    (folder / "tree").symlink_to(ROOT)
    pdir = tmp_path / "params"
    pdir.mkdir()
    (pdir / "params.svh").write_text(".SEED(1)\n")
    return str(folder), str(pdir)


def run_job(folder, pdir, name, bench, files, plusargs, defines=None):
    mr.icarus_job(folder, {"name": name, "bench": bench, "corner": "tt", "params": pdir, "files": files,
                           "plusargs": plusargs, "defines": defines or {}, "skip": None})
    return mr.read_icarus(folder, name, bench)


def test_residual_bench_known_codes(tmp_path):
    # defaults: 2 mV steps of exact binary weights, half unit 0.57 step, no comparator offset, no
    # noise. A pre-trim offset of 20.4 mV ends at code 42 (+0.4 mV); 21.4 mV at code 43 (-0.6 mV).
    folder, pdir = bench_record(tmp_path)
    w = " 1 2 4 8 16 32"
    (Path(folder) / "icarus" / "draws.txt").write_text(f"0 0 0.0204{w} 11\n1 0 0.0214{w} 12\n")
    run = run_job(folder, pdir, "res", "residual", {},
                  [f"+draws={folder}/icarus/draws.txt", "+noise_out_v=0"])
    d = run["data"]
    assert list(d["code"]) == [42, 43]
    assert d["residual_mv"] == pytest.approx([0.4, -0.6], abs=1e-3)
    assert list(d["sat"]) == [0, 0] and list(d["err"]) == [0, 0]


def test_linearity_bench_reads_every_frame(tmp_path):
    folder, pdir = bench_record(tmp_path)
    run = run_job(folder, pdir, "lin", "linearity", {"charges.txt": "0\n10\n20\n"}, ["+charges=charges.txt"])
    fr = run["data"]["frames"]
    assert [f[2] for f in fr] == pytest.approx([0.0, 10.0, 20.0], abs=1e-6)
    assert fr[2][3] - fr[0][3] == pytest.approx(2 * (fr[1][3] - fr[0][3]), rel=1e-6)   # no curvature by default


def test_early_bench_without_a_climb_is_right_everywhere(tmp_path):
    folder, pdir = bench_record(tmp_path)
    run = run_job(folder, pdir, "early", "early", {"releases.txt": "1020\n3020\n"}, ["+releases=releases.txt"],
                  {"NREL": 2})
    assert [x["class"] for x in run["data"]] == ["right", "right"]
    assert [x["trel_ns"] for x in run["data"]] == [1020.0, 3020.0]


def test_early_bench_refuses_a_short_release_file(tmp_path):
    folder, pdir = bench_record(tmp_path)
    run = run_job(folder, pdir, "early", "early", {"releases.txt": "1020\n"}, ["+releases=releases.txt"],
                  {"NREL": 2})
    assert run["state"] == "failed"


def test_a_record_folder_given_relative_to_the_project(tmp_path, monkeypatch):
    # make passes build/records/model: the runs must find the tree from their own folders
    folder, pdir = bench_record(tmp_path)
    monkeypatch.chdir(tmp_path)
    run = run_job("rec", "params", "lin", "linearity", {"charges.txt": "0\n10\n20\n"}, ["+charges=charges.txt"])
    assert run["state"] == "ended" and len(run["data"]["frames"]) == 3
