"""logic -- the controller's own benches in Icarus: the logic bench and the reset test.

The logic_bench and logic_reset rows. A command bench (signoff/parts/logic.toml), run once: no process
corner bears on an RTL simulation. In $SIGNOFF_DIR it compiles, with `iverilog -g2012`, each bench from
the project's sources

  logic_bench   rtl/arclume_ctrl.sv, model/arclume_channel_model.sv, benches/logic/logic_bench.sv:
                the controller with the real-number channel model, self-checking (calibration, frames,
                exposure, calibration on demand, x4, requests in every state, the comparator's sleep);
                one "PASS name" or "FAIL name" line for each check ("MISS name" for a case kept as a
                listed miss, which fails without failing the row), then "checks = M", "failures = N"
                and "listed_misses = L"
  reset_test    rtl/arclume_ctrl.sv, model/arclume_channel_model.sv, benches/logic/reset_test.sv:
                rst_n asserted in every state of the controller (calibrations, frames, held requests,
                x4); one PASS or FAIL line for each assertion, then unknown_outputs,
                reset_state_errors, assertions, samples, checks and failures

runs each with `vvp -n` under a time-out, and keeps <bench>.vvp, <bench>.build.log and <bench>.log
there. It prints

  failures = N              failed checks of both benches (the logic bench's FAIL lines and the reset
                            test's failed assertions)
  unknown_outputs = N       output bits found x or z after a reset, summed over the reset test's checks
  listed_misses = L         the logic bench's known misses (MISS lines), printed, not judged as failures
  checks, reset_state_errors, assertions, logic_bench_failures, reset_test_failures

A log is read strictly: every line must be a PASS or FAIL line, a summary line `name = integer`, or
Icarus's `$finish called` line; each summary line must come once, after the checks, and agree with the
lines counted (checks, FAIL lines, assertions numbered 1..A). A build that fails, a run that fails or
times out, a missing or garbled summary line, or any other line raises LogicError: main() prints it and
exits 1.

Usage (signoff runs it from the project's root with SIGNOFF_DIR set):  python3 -m arclume.bench.logic
"""

import re
import subprocess
import sys
from pathlib import Path

from arclume.bench.drift import signoff_env
from arclume.measure.waveform import print_figures

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ("rtl/arclume_ctrl.sv", "model/arclume_channel_model.sv")
BENCHES = {"logic_bench": "benches/logic/logic_bench.sv", "reset_test": "benches/logic/reset_test.sv"}
BUILD_TIMEOUT_S = 120
RUN_TIMEOUT_S = {"logic_bench": 300, "reset_test": 120}     # about 47 s and 7 s on this machine

CHECK = re.compile(r"^(PASS|FAIL|MISS) \S")
SUMMARY = re.compile(r"^([a-z_]+) = (.*)$")
FINISH = re.compile(r"^\S+: \$finish called at \d+ \(\w+\)$")
RESET_LINE = re.compile(r"^(?:PASS|FAIL) reset (\d+): ")

LOGIC_BENCH_KEYS = ("checks", "failures", "listed_misses")
RESET_TEST_KEYS = ("unknown_outputs", "reset_state_errors", "assertions", "samples", "checks", "failures")


class LogicError(Exception):
    """A bench could not be built or run, or its log cannot be read."""


# --- reading the logs ----------------------------------------------------------------------------

def read_log(text, keys, what):
    """Split a bench's log into its check lines and its summary {key: int}, strictly.
    Every key must appear once, as a non-negative integer, after the last check line."""
    checks, summary, finished = [], {}, False
    for number, line in enumerate(text.splitlines(), 1):
        if CHECK.match(line):
            if summary:
                raise LogicError(f"{what}: line {number}: a check after the summary: {line[:120]!r}")
            checks.append(line)
            continue
        if FINISH.match(line):
            finished = True
            continue
        m = SUMMARY.match(line)
        if m and m[1] in keys:
            if m[1] in summary:
                raise LogicError(f"{what}: line {number}: {m[1]} given twice")
            if not re.fullmatch(r"\d+", m[2].strip()):
                raise LogicError(f"{what}: line {number}: {m[1]} is not a count: {m[2]!r}")
            summary[m[1]] = int(m[2])
            continue
        raise LogicError(f"{what}: line {number}: unexpected line: {line[:120]!r}")
    missing = [k for k in keys if k not in summary]
    if missing:
        raise LogicError(f"{what}: no summary line for {', '.join(missing)} (the bench stopped early?)")
    if not finished:
        raise LogicError(f"{what}: the log does not end with $finish (the bench stopped early?)")
    return checks, summary


def read_logic_bench(text):
    """The logic bench's log -> {'checks': M, 'failures': N}, the counts checked against its lines."""
    checks, s = read_log(text, LOGIC_BENCH_KEYS, "logic_bench")
    fails = sum(1 for line in checks if line.startswith("FAIL"))
    misses = sum(1 for line in checks if line.startswith("MISS"))
    if s["listed_misses"] != misses:
        raise LogicError(f"logic_bench: listed_misses = {s['listed_misses']}, but {misses} MISS lines")
    if s["checks"] != len(checks):
        raise LogicError(f"logic_bench: checks = {s['checks']}, but {len(checks)} check lines")
    if s["failures"] != fails:
        raise LogicError(f"logic_bench: failures = {s['failures']}, but {fails} FAIL lines")
    if s["checks"] == 0:
        raise LogicError("logic_bench: no check was made")
    return s


def read_reset_test(text):
    """The reset test's log -> its summary, the counts checked against its lines."""
    checks, s = read_log(text, RESET_TEST_KEYS, "reset_test")
    if any(line.startswith("MISS") for line in checks):
        raise LogicError("reset_test: a MISS line (the reset test keeps no listed misses)")
    numbers = []
    for line in checks:
        m = RESET_LINE.match(line)
        if not m:
            raise LogicError(f"reset_test: not an assertion's line: {line[:120]!r}")
        numbers.append(int(m[1]))
    fails = sum(1 for line in checks if line.startswith("FAIL"))
    if numbers != list(range(1, len(numbers) + 1)):
        raise LogicError("reset_test: the assertions' lines are not numbered 1..A in order")
    if not s["assertions"] == s["checks"] == len(checks):
        raise LogicError(f"reset_test: assertions = {s['assertions']}, checks = {s['checks']}, "
                         f"but {len(checks)} assertion lines")
    if s["failures"] != fails:
        raise LogicError(f"reset_test: failures = {s['failures']}, but {fails} FAIL lines")
    if s["assertions"] == 0 or s["samples"] <= s["assertions"]:
        raise LogicError(f"reset_test: {s['assertions']} assertions and {s['samples']} samples: too few checks")
    return s


def figures(bench, reset):
    """The printed figures from the two summaries."""
    return {
        "failures": bench["failures"] + reset["failures"],
        "unknown_outputs": reset["unknown_outputs"],
        "checks": bench["checks"] + reset["checks"],
        "reset_state_errors": reset["reset_state_errors"],
        "assertions": reset["assertions"],
        "listed_misses": bench["listed_misses"],
        "logic_bench_failures": bench["failures"],
        "reset_test_failures": reset["failures"],
    }


# --- building and running ------------------------------------------------------------------------

def build(name, folder, root=ROOT):
    """iverilog -g2012 the bench `name` into folder/<name>.vvp; its messages in <name>.build.log."""
    folder = Path(folder)
    sources = [Path(root) / s for s in (*SOURCES, BENCHES[name])]
    for s in sources:
        if not s.is_file():
            raise LogicError(f"{s}: missing")
    vvp = folder / f"{name}.vvp"
    if vvp.exists():
        vvp.unlink()
    cmd = ["iverilog", "-g2012", "-o", str(vvp), "-s", name, *map(str, sources)]
    try:
        done = subprocess.run(cmd, cwd=root, capture_output=True, text=True, timeout=BUILD_TIMEOUT_S)
    except FileNotFoundError:
        raise LogicError("iverilog: not found") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{name}: iverilog ran over {BUILD_TIMEOUT_S} s") from None
    (folder / f"{name}.build.log").write_text(" ".join(cmd) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or not vvp.is_file():
        raise LogicError(f"{name}: iverilog failed ({done.returncode}):\n{(done.stdout + done.stderr).strip()}")
    return vvp


def run(name, vvp, folder, root=ROOT):
    """vvp -n the compiled bench; its output (stdout and stderr) in folder/<name>.log; returns it."""
    log = Path(folder) / f"{name}.log"
    try:
        done = subprocess.run(["vvp", "-n", str(vvp)], cwd=root, capture_output=True, text=True,
                              timeout=RUN_TIMEOUT_S[name])
    except FileNotFoundError:
        raise LogicError("vvp: not found") from None
    except subprocess.TimeoutExpired as exc:
        out = exc.stdout.decode(errors="replace") if isinstance(exc.stdout, bytes) else (exc.stdout or "")
        log.write_text(out)
        raise LogicError(f"{name}: vvp ran over {RUN_TIMEOUT_S[name]} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"{name}: vvp exited with {done.returncode} (log {log})")
    if done.stderr.strip():
        raise LogicError(f"{name}: vvp wrote to stderr: {done.stderr.strip()[:300]}")
    return done.stdout


def measure(folder, root=ROOT):
    """Build and run both benches in folder; return the figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    logs = {}
    for name in BENCHES:
        logs[name] = run(name, build(name, folder, root), folder, root)
    return figures(read_logic_bench(logs["logic_bench"]), read_reset_test(logs["reset_test"]))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m arclume.bench.logic   (from signoff, which sets SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        fig = measure(signoff_env(("DIR",), LogicError)["DIR"])
    except (LogicError, OSError) as exc:
        print(f"logic: {exc}", file=sys.stderr)
        return 1
    print_figures(fig)
    return 0


if __name__ == "__main__":
    sys.exit(main())
