"""The logic command bench (arclume/bench/logic.py): its reading of the two benches' logs on known
texts, where a missing, doubled or garbled summary line, counts that disagree with the lines, a log
that stops early or any other line must fail; its build on a broken source; and one whole run of both
benches from the project's sources, which must end with no failure and no unknown output."""

import shutil
from pathlib import Path

import pytest

from arclume.bench import logic

FINISH = "benches/logic/logic_bench.sv:1021: $finish called at 2597175000 (1ps)"

BENCH_LOG = """\
PASS power-up[ideal] pre-trim +22.000 mV: code 43, cycles 60, sat 0, err 0, residual +0.000 mV
FAIL frame dark[typical]: q 0.0000 fC, OUT - VREF +3.0000 mV [OUT - VREF +3.0000 mV, want -0.6300 mV]
PASS known answer [ideal]: pre-trim +4.9 mV -> code 34 (want 34)
MISS early [climb 4 (...)]: dark frame OUT - VREF +5.800 mV (unflagged: limit 4 mV)
checks = 4
failures = 1
listed_misses = 1
""" + FINISH + "\n"

RESET_LOG = """\
PASS reset 1: power-up: rst_n from unknown to low, between edges: 0 unknown output bits, 0 off the reset state
FAIL reset 2: calibration edge 0, between edges: 2 unknown output bits, 1 off the reset state, first at 1 ns after rst_n fell: ...
PASS reset 3: frame cycle 7, on the clock edge: 0 unknown output bits, 0 off the reset state
unknown_outputs = 2
reset_state_errors = 1
assertions = 3
samples = 120
checks = 3
failures = 1
reset_test.sv:289: $finish called at 3815175000 (1ps)
"""


def replace(text, old, new):
    assert old in text
    return text.replace(old, new)


# --- the logic bench's log -------------------------------------------------------------------------

def test_logic_bench_known_answer():
    assert logic.read_logic_bench(BENCH_LOG) == {"checks": 4, "failures": 1, "listed_misses": 1}


@pytest.mark.parametrize("old, new", [
    ("failures = 1\n", ""),                                  # summary line missing
    ("checks = 4\n", ""),
    ("listed_misses = 1\n", ""),
    ("listed_misses = 1\n", "listed_misses = 0\n"),       # disagrees with the MISS lines
    ("MISS early", "FAIL early"),                            # a miss is no failure, and back
    ("failures = 1\n", "failures = one\n"),                  # garbled numbers
    ("failures = 1\n", "failures = \n"),
    ("failures = 1\n", "failures = -1\n"),
    ("failures = 1\n", "failures = 1.0\n"),
    ("failures = 1\n", "failures = 1\nfailures = 1\n"),      # given twice
    ("failures = 1\n", "failures = 0\n"),                    # disagrees with the FAIL lines
    ("checks = 4\n", "checks = 5\n"),                        # disagrees with the check lines
    (FINISH + "\n", ""),                                     # stopped before $finish
    ("checks = 4\n", "checks = 4\nPASS late check\n"),       # a check after the summary
    ("PASS known", "ERROR: vvp: something\nPASS known"),     # any other line
    ("PASS known", "PASSknown"),
])
def test_logic_bench_bad_logs_fail(old, new):
    with pytest.raises(logic.LogicError):
        logic.read_logic_bench(replace(BENCH_LOG, old, new))


def test_logic_bench_empty_log_fails():
    with pytest.raises(logic.LogicError):
        logic.read_logic_bench("")
    with pytest.raises(logic.LogicError):
        logic.read_logic_bench("checks = 0\nfailures = 0\nlisted_misses = 0\n" + FINISH + "\n")


# --- the reset test's log --------------------------------------------------------------------------

def test_reset_test_known_answer():
    assert logic.read_reset_test(RESET_LOG) == {"unknown_outputs": 2, "reset_state_errors": 1, "assertions": 3,
                                               "samples": 120, "checks": 3, "failures": 1}


@pytest.mark.parametrize("old, new", [
    ("unknown_outputs = 2\n", ""),                           # the row's figure missing
    ("samples = 120\n", ""),
    ("unknown_outputs = 2\n", "unknown_outputs = x\n"),
    ("unknown_outputs = 2\n", "unknown_outputs = 2 bits\n"),
    ("assertions = 3\n", "assertions = 4\n"),                # disagrees with the lines
    ("checks = 3\n", "checks = 2\n"),
    ("failures = 1\n", "failures = 2\n"),
    ("samples = 120\n", "samples = 3\n"),                    # too few checks for the assertions
    ("PASS reset 3:", "PASS reset 4:"),                      # numbering broken
    ("PASS reset 3: frame", "PASS frame"),                   # not an assertion's line
    ("reset_test.sv:289: $finish called at 3815175000 (1ps)\n", ""),
])
def test_reset_test_bad_logs_fail(old, new):
    with pytest.raises(logic.LogicError):
        logic.read_reset_test(replace(RESET_LOG, old, new))


def test_figures_add_both_benches():
    fig = logic.figures(logic.read_logic_bench(BENCH_LOG), logic.read_reset_test(RESET_LOG))
    assert fig["failures"] == 2 and fig["unknown_outputs"] == 2 and fig["checks"] == 7
    assert fig["listed_misses"] == 1
    assert fig["reset_state_errors"] == 1 and fig["assertions"] == 3
    assert fig["logic_bench_failures"] == 1 and fig["reset_test_failures"] == 1


# --- building and running ----------------------------------------------------------------------------

def test_main_needs_signoff_dir(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) == 1


def test_build_error_fails(tmp_path):
    """A source that does not compile stops the bench with LogicError."""
    root = tmp_path / "root"
    for rel in (*logic.SOURCES, logic.BENCHES["reset_test"]):
        (root / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(logic.ROOT / rel, root / rel)
    bench = root / logic.BENCHES["reset_test"]
    bench.write_text(bench.read_text().replace("endmodule", "endmodule garbage"))
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.build("reset_test", tmp_path, root)


def test_both_benches_pass(tmp_path):
    """Both benches from the project's sources: no failure, no unknown output, logs kept."""
    fig = logic.measure(tmp_path)
    assert fig["failures"] == 0, (tmp_path / "logic_bench.log").read_text()[-3000:]
    assert fig["unknown_outputs"] == 0 and fig["reset_state_errors"] == 0
    assert fig["checks"] > 5000 and fig["assertions"] > 550
    for name in logic.BENCHES:
        assert (Path(tmp_path) / f"{name}.log").stat().st_size > 0
    # the modes' cases are all there: a request in every state, the known answers in x4, the exposures
    lines = (Path(tmp_path) / "logic_bench.log").read_text().splitlines()
    count = lambda head: sum(1 for line in lines if line.startswith(head))
    assert count("PASS mode [mode lane ") == 732
    assert count("PASS known answer x4 [") == 10
    for tint in (0, 9, 10, 100, 10000, 10001, 16383):
        assert count(f"PASS exposure tint {tint} -> ") == 9
    assert count("PASS comparator: 0 latches while asleep") == 1
