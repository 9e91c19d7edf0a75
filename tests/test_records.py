"""Known answers of the records' tables (arclume/records.py) on record folders written here, in the
form that benches/records.mk and `signoff sim` leave them."""

import numpy as np
import pytest

from arclume import records
from arclume.records import RecordError

STAMP = """records crossings
started 2026-12-23 00:01 UTC
commit 7ee488a
changed  M xschem/charge_amp.sch
gds charge_amp d748b98bcdd5
finished 2026-12-23 00:20 UTC
"""

TABLE_HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n" + "|---" * 8 + "|\n"


def status(exit_code=0, user=10.0, sys_s=0.5, wall=11.0):
    return f"command signoff sim x\nexit {exit_code}\nuser_s {user}\nsys_s {sys_s}\nwall_s {wall}\n"


def make_record(tmp_path, runs, stamp=STAMP):
    """runs: {name: (config, log, status or None, table.md or None, values.csv or None)}."""
    (tmp_path / "stamp.txt").write_text(stamp)
    (tmp_path / "runs.txt").write_text("".join(f"{name} {spec[0]}\n" for name, spec in runs.items()))
    for name, (_, log, stat, table, values) in runs.items():
        if log is not None:
            (tmp_path / f"{name}.log").write_text(log)
        if stat is not None:
            (tmp_path / f"{name}.status").write_text(stat)
        spec = tmp_path / "run" / name / "spec"
        spec.mkdir(parents=True, exist_ok=True)
        if table is not None:
            (spec / "table.md").write_text(TABLE_HEAD + table)
        if values is not None:
            (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    return str(tmp_path)


CAB_LOG = """charge_amp_block ff_cold: out_reset_v=1.311, gain=1.8452, settling_ns=206.48, step_v=0.92503
row settling, met: 206.476 ns (at most 400) at ff_cold
row gain, met: 1.84519 V/V (at least 1.8, at most 2) at ff_cold
Not a sign-off. Extracted netlists; runs in build/records/crossings/run/x/spec
"""
CAB_TABLE = ("| OUT settles | at most 400 | 206.48 | ns | ff_cold | 206.48 | 206.48 | met |\n"
             "| Closed-loop gain | at least 1.8, at most 2 | 1.8452 | V/V | ff_cold | 1.8452 | 1.8452 | met (stretch) |\n")
CAB_VALUES = "settling,ff_cold,206.476,ns,layout\ngain,ff_cold,1.84519,V/V,layout\n"

FRAME_MISSED_LOG = """frame ss_hot: cal_cycles=43, signal_v=0.71234, weak_signal_mv=9.5, dark_offset_mv=5.2, idle_frame_error_mv=0.02
row function_corners, missed on the schematic: 0.71234 V (at least 0.75, at most 1.7) at ss_hot
row dark_offset_after_lit_calibration, missed on the schematic: 5.2 mV (at most 4) at ss_hot
Not a sign-off. Schematic of ctia_pixel, cds_clamp, bias, charge_amp, trim_dac and 4 more; runs in build/x/spec
"""
FRAME_MISSED_TABLE = ("| 40 fC | at least 0.75, at most 1.7 | 0.71234 | V | ss_hot | 0.71234 | 0.71234 | missed on the schematic |\n"
                      "| dark | at most 4 | 5.2 | mV | ss_hot | 5.2 | 5.2 | missed on the schematic |\n")
FRAME_MISSED_VALUES = "function_corners,ss_hot,0.71234,V,configured\ndark_offset_after_lit_calibration,ss_hot,5.2,mV,configured\n"

CRASH_LOG = """cal ff_cold: ngspice stopped: timestep too small; see build/x/run.log
Not a sign-off. Schematic of bias; runs in build/x/spec
"""


def test_crossings_known_answer(tmp_path):
    folder = make_record(tmp_path, {
        "charge_amp_block.ff_cold": ("signoff/parts/crossings_charge_amp.toml", CAB_LOG, status(0, 6.5, 0.4),
                                     CAB_TABLE, CAB_VALUES)})
    text = records.crossings_md(folder)
    assert "| ff_cold | 206.48 | 1.8452 | 0.92503 |" in text
    assert "settling: **met**, 206.48 ns" in text
    assert "gain: **met**, stretch, 1.8452 V/V" in text
    assert "`charge_amp_block` (`signoff/parts/crossings_charge_amp.toml`): extracted layout of its block." in text
    assert "Every run ended with its figures, and no row was missed." in text
    assert "CPU time 0.1 min" in text          # 6.9 s
    assert "commit 7ee488a" in text and "xschem/charge_amp.sch" in text


def test_crossings_missed_row_is_listed(tmp_path):
    folder = make_record(tmp_path, {
        "frame.ss_hot": ("signoff/parts/crossings.toml", FRAME_MISSED_LOG, status(1), FRAME_MISSED_TABLE,
                         FRAME_MISSED_VALUES)})
    text = records.crossings_md(folder)
    what = text.split("## What missed or stopped")[1].split("## Figures")[0]
    assert "`frame` at ss_hot: row function_corners **missed on the schematic**: 0.71234 V" in what
    assert "row dark_offset_after_lit_calibration **missed on the schematic**" in what
    assert "| ss_hot | 0.71234 | 9.5 | 5.2 | 0.02 | 43 |" in text


def test_crossings_crash_and_stopped_runs_are_shown(tmp_path):
    folder = make_record(tmp_path, {
        "cal.ff_cold": ("signoff/parts/crossings.toml", CRASH_LOG, status(1), None, None),
        "cal.ss_hot": ("signoff/parts/crossings.toml", "", None, None, None),
        "cal.ff_rc_high": ("signoff/parts/crossings.toml", None, None, None, None),
        "cal.ss_rc_low": ("signoff/parts/crossings.toml", "SIGNOFF ERROR: there is no bench cal\n", status(2),
                          None, None)})
    text = records.crossings_md(folder)
    what = text.split("## What missed or stopped")[1].split("## Figures")[0]
    assert "`cal` at ff_cold: **crashed**: ngspice stopped: timestep too small" in what
    assert "`cal` at ss_hot: **stopped**" in what
    assert "`cal` at ff_rc_high: **not run**" in what
    assert "`cal` at ss_rc_low: **crashed**: there is no bench cal" in what
    assert "| ff_cold | - | - | - | **crashed**" in text


def test_crossings_crash_names_the_rows_it_left_unjudged(tmp_path):
    log = ("frame ff_cold: the post of bench frame exited with 1: no vector; see x/post.log\n"
           "row function_corners, not measured: 1 of 1 runs gave no value: at ff_cold, the post exited with 1\n"
           "Not a sign-off. Schematic of bias; runs in x\n")
    table = "| 40 fC | at least 0.75, at most 1.7 |  | V |  |  |  | not measured |\n"
    folder = make_record(tmp_path, {"frame.ff_cold": ("signoff/parts/crossings.toml", log, status(1), table, "")})
    text = records.crossings_md(folder)
    assert ("`frame` at ff_cold: **crashed**: the post of bench frame exited with 1: no vector; see x/post.log "
            "Rows left unjudged: function_corners.") in text


def test_crossings_killed_run_without_figures_is_a_crash(tmp_path):
    folder = make_record(tmp_path, {
        "frame.ff_cold": ("signoff/parts/crossings.toml", "", status(143), None, None)})
    assert "**crashed**: signoff ended with exit code 143" in records.crossings_md(folder)


def test_missing_figure_is_shown(tmp_path):
    log = CAB_LOG.replace("gain=1.8452, ", "")
    folder = make_record(tmp_path, {
        "charge_amp_block.ff_cold": ("signoff/parts/crossings_charge_amp.toml", log, status(0), CAB_TABLE,
                                     CAB_VALUES)})
    assert "| ff_cold | 206.48 | missing | 0.92503 |" in records.crossings_md(folder)


@pytest.mark.parametrize("broken", [
    ("status", "exit zero\n"),                                                  # no exit code
    ("status", "exit 0\nuser_s ten\nsys_s 0\n"),                                # a time that is no number
    ("log", CAB_LOG.replace("206.476 ns (at most 400)", "206.476 ns at most 400")),  # a row that does not read
    ("log", CAB_LOG.replace("row gain, met", "row gain, fine")),                # an unknown verdict
    ("values", CAB_VALUES.replace("206.476", "306.476")),                       # values.csv disagrees with the log
    ("values", CAB_VALUES.replace("206.476", "abc")),                           # a word where a number belongs
    ("table", CAB_TABLE.splitlines()[0] + "\n"),                                # table.md lacks a row
    ("log", "Not a sign-off. Extracted netlists; runs in x\n"),                 # exit 0 without figures
])
def test_garbled_input_fails(tmp_path, broken):
    which, text = broken
    parts = {"log": CAB_LOG, "status": status(0), "table": CAB_TABLE, "values": CAB_VALUES} | {which: text}
    folder = make_record(tmp_path, {
        "charge_amp_block.ff_cold": ("signoff/parts/crossings_charge_amp.toml", parts["log"], parts["status"],
                                     parts["table"], parts["values"])})
    with pytest.raises(RecordError):
        records.crossings_md(folder)
    out = tmp_path / "out.md"
    assert records.main(["crossings", folder, str(out)]) == 1
    assert not out.exists()


def test_not_a_record_folder_fails(tmp_path):
    with pytest.raises(RecordError):
        records.crossings_md(str(tmp_path))


# --- mismatch -----------------------------------------------------------------------------------

def seeds_run(name, bench, corner, row, values, limits, verdict, unit="mV"):
    """A mismatch run of one sampled row, with the log, table.md and values.csv that signoff writes."""
    margin = {"no limit": lambda v: 0.0, "at most 4": lambda v: 4 - v}[limits]
    worst_k = min(range(len(values)), key=lambda k: margin(values[k]))
    n = len(values)
    log = (f"{bench} {corner} mismatch: {row}=x\n".replace("=x", f"={min(values):.5g}..{max(values):.5g}(sigma 1)")
           + f"row {row}, {verdict}: {values[worst_k]:.7g} {unit} ({limits}) at {corner} sample {worst_k + 1}; "
             f"{n} values from {min(values):.5g} to {max(values):.5g}\n"
           + "Not a sign-off. Schematic of comparator; runs in x\n")
    table = f"| about | {limits} | 0 | {unit} | {corner} | 0 | 0 | {verdict} (stretch) |\n"
    csv = "".join(f"{row},{corner} sample {k + 1},{v!r},{unit},configured\n" for k, v in enumerate(values))
    return name, ("signoff/parts/mismatch.toml", log, status(0), table, csv)


@pytest.mark.parametrize("values", [[1.0, -3.0, 2.0, 0.5], [0.5, 2.0, -3.0, 1.0]])
def test_mismatch_spread_and_worst_of_a_row_without_limit(tmp_path, values):
    folder = make_record(tmp_path, dict([seeds_run("comparator.tt", "comparator", "tt", "comparator_offset_seeds",
                                                   values, "no limit", "measured")]))
    text = records.mismatch_md(folder)
    sigma = np.std(values, ddof=1)
    seed_of_worst = values.index(-3.0) + 1
    assert (f"| comparator_offset_seeds | `comparator` at tt | 4 | 0.125 mV | {sigma:.3g} mV | -3 | 2 | "
            f"-3 ({seed_of_worst}) | no limit | measured (stretch) |") in text
    assert "## Each seed" in text
    assert f"| {seed_of_worst} | -3 |" in text


@pytest.mark.parametrize("values", [[1.0, 3.5, 2.0], [3.5, 2.0, 1.0]])
def test_mismatch_worst_of_a_limited_row_is_signoffs(tmp_path, values):
    folder = make_record(tmp_path, dict([seeds_run("cal.ss", "cal", "ss", "residual_offset",
                                                   values, "at most 4", "met")]))
    text = records.mismatch_md(folder)
    assert f"| 3.5 ({values.index(3.5) + 1}) | at most 4 mV | met (stretch) |" in text
    assert "| 2.1667 mV | 1.26 mV |" in text    # mean 6.5/3, sigma sqrt(19/12)


def test_mismatch_absent_item_is_said(tmp_path):
    name, run = seeds_run("comparator.tt", "comparator", "tt", "comparator_offset_seeds", [1.0, 2.0],
                          "no limit", "measured")
    folder = make_record(tmp_path, {name: run},
                         stamp=STAMP + "absent charge_amp_block signoff/charge_amp.toml is not in the tree\n")
    assert "| charge_amp_block | not run | | | | | | | | signoff/charge_amp.toml is not in the tree |" \
        in records.mismatch_md(folder)


def test_mismatch_seed_count_must_agree(tmp_path):
    name, run = seeds_run("trim.tt", "trim", "tt", "trim_step_seeds", [2.0, 2.1, 1.9], "no limit", "measured")
    config, log, stat, table, csv = run
    folder = make_record(tmp_path, {name: (config, log, stat, table, "".join(csv.splitlines(True)[:2]))})
    with pytest.raises(RecordError):
        records.mismatch_md(folder)


def test_read_run_keeps_figures_under_their_point(tmp_path):
    """A bench with at-parameters prints 'early tt trel=3.02u: ...'; mismatch samples add ' mismatch'.
    Each point keeps its own figures, and the status's command is kept."""
    log = ("early tt trel=3.02u: unflagged_offset_mv=0, cal_sat=1\n"
           "early tt trel=5.52u: unflagged_offset_mv=0.97, cal_sat=0\n"
           "early tt mismatch: unflagged_offset_mv=0.5\n"
           "Not a sign-off. Schematic of bias; runs in build/x/spec\n")
    folder = make_record(tmp_path, {"early.tt": ("signoff/arclume.toml", log, status(), None, None)})
    run = records.read_run(folder, "early.tt", "signoff/arclume.toml")
    assert run["summaries"]["tt trel=5.52u"] == {"unflagged_offset_mv": "0.97", "cal_sat": "0"}
    assert run["summaries"]["tt trel=3.02u"]["cal_sat"] == "1"
    assert run["summaries"]["tt mismatch"] == {"unflagged_offset_mv": "0.5"}
    assert run["command"] == "signoff sim x"
