"""Known answers of the flow bench's report reading (arclume/bench/flow.py) on small made-up reports;
no flow is run here."""

import pytest

from arclume.bench import flow

LAYOUT = """die_area_um2 7410.63
core_area_um2 6422.41
logic_area_um2 3117.99
logic_cells 340
tap_cells 77
fill_cells 585
utilisation_pct 50.0
"""

SLOW = "slack slow setup 91.7601\nslack slow hold 0.2440\n"
FAST = "slack fast setup 93.9172\nslack fast hold -0.0125\n"

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 65 violations.
[INFO DRT-0199]   Number of violations = 65.
[INFO DRT-0195] Start 3rd guides tiles iteration.
    Completing 100% with {n} violations.
[INFO DRT-0199]   Number of violations = {n}.
[INFO DRT-0267] cpu time = 00:00:09, elapsed time = 00:00:09, memory = 640.60 (MB)
[INFO DRT-0198] Complete detail routing.
Total wire length = 6828 um.
"""

DRC_REPORT = """violation type: Short
\tsrcs: net_a net_b
\tbbox = ( 10.1, 20.2 ) - ( 10.5, 20.4 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net_c
\tbbox = ( 30.1, 20.2 ) - ( 30.5, 20.4 ) on Layer met2
"""

CELL_REPORT = """Cell type report:                       Count       Area
  Fill cell                               585    3208.08
  Tap cell                                 77      96.34
  Clock buffer                              6     128.87
  Timing Repair Buffer                     42     382.87
  Inverter                                 15      56.30
  Clock inverter                            2       8.76
  Sequential cell                          42    1066.02
  Multi-Input combinational cell          233    1475.16
  Total                                  1002    6422.41
Report metrics stage 6, finish...
"""


def test_slack_of_either_sign_and_worst_over_corners_in_both_orders():
    for text in (SLOW + FAST + LAYOUT, FAST + LAYOUT + SLOW):
        slacks, layout = flow.parse_corners(text)
        assert slacks[("fast", "hold")] == pytest.approx(-0.0125)
        assert flow.worst_slacks(slacks) == pytest.approx((91.7601, -0.0125))
        assert layout["logic_cells"] == 340


def test_worst_setup_may_come_from_a_third_corner():
    text = SLOW + "slack slow_hot setup -1.5\nslack slow_hot hold 0.3\n" + FAST + LAYOUT
    setup, hold = flow.worst_slacks(flow.parse_corners(text)[0])
    assert (setup, hold) == pytest.approx((-1.5, -0.0125))


@pytest.mark.parametrize("text, words", [
    (SLOW + LAYOUT, "no setup slack at corner fast"),                        # a corner missing
    (SLOW + "slack fast setup 93.9\n" + LAYOUT, "no hold slack at corner fast"),
    (SLOW + FAST + LAYOUT.replace("logic_cells 340\n", ""), "missing logic_cells"),
    (SLOW + FAST.replace("-0.0125", "-0.01 ns") + LAYOUT, "cannot read"),   # garbled
    (SLOW + FAST.replace("-0.0125", "nan") + LAYOUT, "cannot read"),
    (SLOW + "slack fast setpu 93.9\n" + FAST + LAYOUT, "cannot read"),
    (SLOW + SLOW + FAST + LAYOUT, "given twice"),
    ("", "no setup slack"),                                                   # empty report
])
def test_missing_or_garbled_corner_report_fails(text, words):
    with pytest.raises(flow.FlowError, match=words):
        flow.parse_corners(text)


def test_route_violations_are_the_last_count():
    assert flow.parse_route_log(ROUTE_LOG.format(n=0)) == 0
    assert flow.parse_route_log(ROUTE_LOG.format(n=2)) == 2
    assert flow.count_drc_report(DRC_REPORT) == 2
    assert flow.count_drc_report("") == 0


@pytest.mark.parametrize("text", [
    "",                                                                        # no count at all
    ROUTE_LOG.format(n=0).replace("[INFO DRT-0198] Complete detail routing.\n", ""),  # stopped
    ROUTE_LOG.format(n="x"),                                                   # garbled final count
])
def test_route_log_without_a_final_count_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_route_log(text)


def test_cell_report_gives_the_logic_without_taps_and_fill():
    rows = flow.parse_cell_report("Elapsed ...\n" + CELL_REPORT)
    cells, area = flow.logic_from_cell_report(rows)
    assert cells == 340
    assert area == pytest.approx(3117.98, abs=0.01)


@pytest.mark.parametrize("text", [
    "no report here\n",
    CELL_REPORT.replace("  Total                                  1002    6422.41\n", ""),
    CELL_REPORT.replace("42    1066.02", "forty-two 1066.02"),
    CELL_REPORT.replace("233    1475.16", "234    1480.16"),      # rows no longer add up to Total
])
def test_missing_or_garbled_cell_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_cell_report(text)


def write_reports(tmp_path, corners=SLOW + FAST + LAYOUT, route=ROUTE_LOG.format(n=0), drc="",
                  final=CELL_REPORT):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    for folder, name, text in ((reports, "corners.rpt", corners), (logs, "5_2_route.log", route),
                               (reports, "5_route_drc.rpt", drc), (logs, "6_report.log", final)):
        if text is not None:
            (folder / name).write_text(text)
    return reports, logs


def test_figures_from_a_whole_set_of_reports(tmp_path):
    fig = flow.figures(*write_reports(tmp_path))
    assert fig["setup_slack_ns"] == pytest.approx(91.7601)
    assert fig["hold_slack_ns"] == pytest.approx(-0.0125)
    assert fig["hold_slack_slow_ns"] == pytest.approx(0.244)
    assert fig["route_violations"] == 0
    assert fig["cell_count"] == 340
    assert fig["area_um2"] == pytest.approx(3117.99)
    assert fig["die_area_um2"] == pytest.approx(7410.63)


@pytest.mark.parametrize("change, words", [
    ({"corners": None}, "corners.rpt: missing"),
    ({"route": None}, "5_2_route.log: missing"),
    ({"drc": None}, "5_route_drc.rpt: missing"),
    ({"final": None}, "6_report.log: missing"),
    ({"drc": DRC_REPORT}, "counts 0 violations, its report lists 2"),
    ({"final": CELL_REPORT.replace("233    1475.16", "234    1480.16")
                          .replace("1002    6422.41", "1003    6427.41")}, "cell report gives 341"),
])
def test_missing_or_disagreeing_reports_fail(tmp_path, change, words):
    with pytest.raises(flow.FlowError, match=words):
        flow.figures(*write_reports(tmp_path, **change))


def test_main_without_a_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
