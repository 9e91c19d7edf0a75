"""flow -- the logic (rtl/arclume_ctrl.sv) through the kit's stock OpenROAD flow, and its figures.

The flow_setup, flow_hold and flow_violations rows. A command bench (signoff/parts/flow.toml) with
no corners: it runs flow/run.sh once, which takes the RTL through ORFS on sky130hd (synthesis to
route, fill, extraction) with the Liberty corners slow (ss 1.60 V -40 C) and fast (ff 1.95 V -40 C),
then times the routed layout at each Liberty corner with the SDC's 5 % derate (flow/corners.tcl, which
also times ss 1.60 V 100 C as corner slow_hot). It then reads the flow's reports and prints:

  setup_slack_ns     worst setup (and recovery) slack over the corners, derated
  hold_slack_ns      worst hold (and removal) slack over the corners, derated
  setup_slack_<corner>_ns, hold_slack_<corner>_ns   each corner's, for the datasheet
  route_violations   the detailed router's violation count after its last iteration (5_2_route.log),
                     which must equal the violations listed in its report (5_route_drc.rpt)
  area_um2           standard-cell area of the routed logic: every cell but well taps and fill
  cell_count         its cells (taps and fill excluded; they are printed apart as tap_cells and
                     fill_cells, as the flow's own cell report gives them)
  die_area_um2       the die's area; utilisation_pct, the logic and taps over the core area

Counts and areas come from flow/corners.tcl's reading of the routed database and must agree with the
stock flow's own cell report (6_report.log). A missing report, a line that cannot be read, a flow
that stops or runs past 30 minutes: a message, and exit status 1.

Usage (signoff runs it from the project's root with SIGNOFF_DIR set):  python3 -m arclume.bench.flow
or, by hand,  python3 -m arclume.bench.flow OUT   (the flow's folder; default $SIGNOFF_DIR/flow).
"""

import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

from arclume.measure.waveform import print_figures

ROOT = Path(__file__).resolve().parents[2]
RUN_SH = ROOT / "flow" / "run.sh"
TIMEOUT_S = 30 * 60                          # the whole flow, synthesis to corner timing
PART = Path("sky130hd") / "arclume_ctrl" / "base"
CORNERS_NEEDED = ("slow", "fast")            # the corners that the stock flow repaired
CHECKS = ("setup", "hold")
LAYOUT_KEYS = ("die_area_um2", "core_area_um2", "logic_area_um2", "logic_cells", "tap_cells",
               "fill_cells", "utilisation_pct")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DRT_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.MULTILINE)
DRT_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.", re.MULTILINE)


class FlowError(Exception):
    """The flow failed, or a report lacks what a figure needs."""


# --- reports -------------------------------------------------------------------------------------

def parse_corners(text):
    """flow/corners.tcl's report: ({(corner, check): slack in ns}, {layout key: value}).
    Every line must be `slack CORNER setup|hold NS` or `KEY VALUE` with a known key, each once."""
    slacks, layout = {}, {}
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) == 4 and words[0] == "slack" and words[2] in CHECKS \
                and re.fullmatch(NUMBER, words[3]):
            key, store, value = (words[1], words[2]), slacks, float(words[3])
        elif len(words) == 2 and words[0] in LAYOUT_KEYS and re.fullmatch(NUMBER, words[1]):
            key, store, value = words[0], layout, float(words[1])
        else:
            raise FlowError(f"corner report, line {n}: cannot read {line.strip()!r}")
        if key in store:
            raise FlowError(f"corner report, line {n}: {key} given twice")
        store[key] = value
    corners = sorted({c for c, _ in slacks})
    for corner in set(corners) | set(CORNERS_NEEDED):
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise FlowError(f"corner report: no {check} slack at corner {corner}")
    missing = [k for k in LAYOUT_KEYS if k not in layout]
    if missing:
        raise FlowError("corner report: missing " + ", ".join(missing))
    return slacks, layout


def worst_slacks(slacks):
    """(worst setup, worst hold) over every corner in {(corner, check): ns}."""
    return tuple(min(v for (_, chk), v in slacks.items() if chk == check) for check in CHECKS)


def parse_route_log(text):
    """The detailed router's violation count after its last iteration; the log must show the route
    complete after that count."""
    lines = list(re.finditer(r"^.*Number of violations.*$", text, re.MULTILINE))
    if not lines:
        raise FlowError("route log: no 'Number of violations' line")
    last = DRT_COUNT.match(text, lines[-1].start())
    if not last or last.end() < lines[-1].end():
        raise FlowError(f"route log: cannot read {lines[-1][0].strip()!r}")
    if not DRT_DONE.search(text, last.end()):
        raise FlowError("route log: detailed routing did not complete after its last count")
    return int(last[1])


def count_drc_report(text):
    """Violations listed in the detailed router's report (-output_drc): one 'violation type:' each."""
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


CELL_LINE = re.compile(rf"^\s+([A-Za-z][A-Za-z -]*?)\s+(\d+)\s+({NUMBER})\s*$")


def parse_cell_report(text):
    """The stock flow's report_cell_usage in 6_report.log: {row name: (count, area um2)}, the rows
    between 'Cell type report:' and its 'Total' row."""
    start = text.find("Cell type report:")
    if start < 0:
        raise FlowError("final report: no 'Cell type report'")
    rows = {}
    for line in text[start:].splitlines()[1:]:
        m = CELL_LINE.match(line)
        if not m:
            raise FlowError(f"final report: cannot read cell report line {line.strip()!r}")
        if m[1] == "Total":
            count, area = sum(n for n, _ in rows.values()), sum(a for _, a in rows.values())
            if count != int(m[2]) or abs(area - float(m[3])) > 0.1:
                raise FlowError(f"final report: the cell report's rows add up to {count} cells, "
                                f"{area:.2f} um2, not its total {m[2]}, {m[3]}")
            rows[m[1]] = (int(m[2]), float(m[3]))
            return rows
        if m[1] in rows:
            raise FlowError(f"final report: the cell report gives {m[1]!r} twice")
        rows[m[1]] = (int(m[2]), float(m[3]))
    raise FlowError("final report: the cell report has no 'Total' row")


def logic_from_cell_report(rows):
    """(cells, area) of the logic in the cell report: the total less tap and fill cells."""
    total, area = rows["Total"]
    for kind in ("Tap cell", "Fill cell"):
        n, a = rows.get(kind, (0, 0.0))
        total, area = total - n, area - a
    return total, area


def figures(reports, logs):
    """Every figure, from the flow's report and log folders."""
    def read(path):
        if not path.is_file():
            raise FlowError(f"{path}: missing")
        return path.read_text(errors="replace")

    slacks, layout = parse_corners(read(reports / "corners.rpt"))
    violations = parse_route_log(read(logs / "5_2_route.log"))
    listed = count_drc_report(read(reports / "5_route_drc.rpt"))
    if listed != violations:
        raise FlowError(f"the route log counts {violations} violations, its report lists {listed}")
    cells, area = logic_from_cell_report(parse_cell_report(read(logs / "6_report.log")))
    if cells != layout["logic_cells"] or abs(area - layout["logic_area_um2"]) > 0.5:
        raise FlowError(f"the flow's cell report gives {cells} cells, {area:.2f} um2; the routed "
                        f"database {layout['logic_cells']:.0f} cells, {layout['logic_area_um2']:.2f} um2")

    setup, hold = worst_slacks(slacks)
    fig = {"setup_slack_ns": setup, "hold_slack_ns": hold}
    for (corner, check), value in sorted(slacks.items()):
        fig[f"{check}_slack_{corner}_ns"] = value
    fig.update({
        "route_violations": violations,
        "area_um2": layout["logic_area_um2"],
        "cell_count": layout["logic_cells"],
        "tap_cells": layout["tap_cells"],
        "fill_cells": layout["fill_cells"],
        "die_area_um2": layout["die_area_um2"],
        "utilisation_pct": layout["utilisation_pct"],
    })
    return fig


# --- the run -------------------------------------------------------------------------------------

def run_flow(out, timeout_s=TIMEOUT_S):
    """flow/run.sh OUT in a process group of its own; the group is ended on a time-out."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "run.log", "w") as log:
        proc = subprocess.Popen(["bash", str(RUN_SH), str(out)], cwd=ROOT, stdout=log,
                                stderr=subprocess.STDOUT, start_new_session=True)
        try:
            rc = proc.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            os.killpg(proc.pid, signal.SIGTERM)
            try:
                proc.wait(timeout=30)
            except subprocess.TimeoutExpired:
                os.killpg(proc.pid, signal.SIGKILL)
                proc.wait()
            raise FlowError(f"the flow ran past its time-out of {timeout_s / 60:g} minutes "
                             f"(log: {out / 'run.log'})")
    if rc != 0:
        tail = (out / "run.log").read_text(errors="replace").strip().splitlines()[-5:]
        raise FlowError(f"flow/run.sh exited with {rc}: " + " | ".join(tail))


def measure(out, timeout_s=TIMEOUT_S):
    start = time.monotonic()
    run_flow(out, timeout_s)
    fig = figures(Path(out) / "reports" / PART, Path(out) / "logs" / PART)
    fig["flow_minutes"] = (time.monotonic() - start) / 60
    return fig


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m arclume.bench.flow [OUT]   (default $SIGNOFF_DIR/flow)",
              file=sys.stderr)
        return 2
    try:
        if argv:
            out = Path(argv[0])
        elif os.environ.get("SIGNOFF_DIR"):
            out = Path(os.environ["SIGNOFF_DIR"]) / "flow"
        else:
            raise FlowError("not set: SIGNOFF_DIR (or give the flow's folder)")
        fig = measure(out.resolve())
    except (FlowError, OSError) as exc:
        print(f"flow: {exc}", file=sys.stderr)
        return 1
    print_figures(fig)
    return 0


if __name__ == "__main__":
    sys.exit(main())
