# ------------------------------------------------------------------
# test_flow.py   stock-flow report parsers for trim_search
# ------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from plaquant import flow

CASES = Path(__file__).resolve().parent / "cases"
FINISH = (CASES / "flow_finish.rpt").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()
REPORT_LOG = (CASES / "flow_report.log").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()
SDC = (CASES / "flow_final.sdc").read_text()


# ---- slack -----------------------------------------------------------------------------------------------

def test_the_final_report_gives_its_slacks():
    assert flow.setup_slack(FINISH) == pytest.approx(1.57)
    assert flow.hold_slack(FINISH) == pytest.approx(0.11)


def test_hold_is_the_worst_path_in_either_order():
    # the clk group's path (second) is the worst as reported; make the asynchronous one (first) worse
    first_worse = FINISH.replace("0.41   slack (MET)", "0.05   slack (MET)")
    assert flow.hold_slack(first_worse) == pytest.approx(0.05)
    assert flow.hold_slack(FINISH) == pytest.approx(0.11)


def test_setup_is_the_worst_path_in_either_order():
    first_worse = FINISH.replace("5.25   slack (MET)", "0.90   slack (MET)")
    assert flow.setup_slack(first_worse) == pytest.approx(0.90)
    second_worse = FINISH.replace("1.57   slack (MET)", "0.70   slack (MET)")
    assert flow.setup_slack(second_worse) == pytest.approx(0.70)


def test_a_violated_path_gives_a_negative_slack():
    text = FINISH.replace("0.11   slack (MET)", "-0.20   slack (VIOLATED)")
    assert flow.hold_slack(text) == pytest.approx(-0.20)


def test_setup_is_not_taken_from_the_hold_section():
    text = FINISH.replace("0.41   slack (MET)", "0.01   slack (MET)")
    assert flow.setup_slack(text) == pytest.approx(1.57)


@pytest.mark.parametrize("garble, message", [
    (lambda t: t.replace("finish report_checks -path_delay min", "finish report_checks -path_delay mn"), "no section"),
    (lambda t: t.replace("0.11   slack (MET)", "0.1l   slack (MET)"), "not understood"),
    (lambda t: t.replace("0.11   slack (MET)", "-0.11   slack (MET)"), "reported as MET"),
    (lambda t: t.replace("0.11   slack (MET)", "0.11   slack (VIOLATED)"), "reported as VIOLATED"),
    (lambda t: t.replace("Corner: fast", "Corner: typical"), "names no corner"),
    (lambda t: t.replace("Corner: fast\n", ""), "names no corner"),
    (lambda t: t.replace("slack (MET)", "slack"), "no path"),
    (lambda t: "", "no section"),
])
def test_a_garbled_hold_report_fails(garble, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.hold_slack(garble(FINISH))


def test_a_report_without_its_worst_slack_line_fails():
    with pytest.raises(flow.FlowError, match="worst slack max"):
        flow.setup_slack(FINISH.replace("worst slack max 1.57", "worst slack max n/a"))


# ---- constraints ---------------------------------------------------------------------------------------------

def test_the_final_sdc_keeps_the_clock_and_derate():
    assert flow.constraints(SDC) == (pytest.approx(10.0), pytest.approx(0.95), pytest.approx(1.05))


@pytest.mark.parametrize("garble, message", [
    (lambda t: t.replace("-period 10.0000", "-period 20.0000"), "not 10.0 ns"),
    (lambda t: t.replace("create_clock", "# create_clock"), "creates clk 0 times"),
    (lambda t: t.replace("set_timing_derate -late 1.0500", "set_timing_derate -late 1.0250"), "less than 5%"),
    (lambda t: t.replace("set_timing_derate -early 0.9500", "set_timing_derate -early 0.9750"), "less than 5%"),
    (lambda t: t.replace("set_timing_derate -early 0.9500\n", ""), "no early and late"),
])
def test_a_final_sdc_without_the_clock_or_derate_fails(garble, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.constraints(garble(SDC))


# ---- corners, route and antennas ------------------------------------------------------------------------------

def test_both_corners_were_read():
    assert flow.corners_read(REPORT_LOG) == ["fast", "slow"]


def test_a_report_with_one_corner_fails():
    with pytest.raises(flow.FlowError, match="corner fast"):
        flow.corners_read(REPORT_LOG.replace("read_liberty -corner fast", "read_liberty"))


def test_the_route_reports_count_their_violations():
    assert flow.route_drc_count(DRC) == 2
    assert flow.route_drc_count("") == 0
    assert flow.router_count(ROUTE_LOG) == 0
    assert flow.antenna_count(ROUTE_LOG) == 0


def test_the_last_antenna_check_counts_in_either_order():
    later_bad = ROUTE_LOG + "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 1 pin violations.\n"
    assert flow.antenna_count(later_bad) == 4
    later_good = ("[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 1 pin violations.\n" + ROUTE_LOG)
    assert flow.antenna_count(later_good) == 0


def test_the_router_count_is_its_last_iteration():
    assert flow.router_count("[INFO DRT-0199]   Number of violations = 428.\n" + ROUTE_LOG) == 0
    assert flow.router_count(ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 7.\n") == 7


@pytest.mark.parametrize("text, call, message", [
    ("Short at (41.17, 80.835)\n", flow.route_drc_count, "no 'violation type:'"),
    ("[INFO DRT-0198] Complete detail routing.\n", flow.router_count, "DRT-0199"),
    ("[INFO ANT-0002] Found 0 net violations.\n", flow.antenna_count, "no antenna check"),
    ("", flow.antenna_count, "no antenna check"),
])
def test_a_garbled_route_report_fails(text, call, message):
    with pytest.raises(flow.FlowError, match=message):
        call(text)


# ---- the figures from a run's folder -----------------------------------------------------------------------------

def plant(root, drc="flow_route_drc_clean.rpt", skip=None):
    for source, folder, name in [("flow_finish.rpt", flow.REPORTS, "6_finish.rpt"),
                                 (drc, flow.REPORTS, "5_route_drc.rpt"),
                                 ("flow_route.log", flow.LOGS, "5_2_route.log"),
                                 ("flow_report.log", flow.LOGS, "6_report.log"),
                                 ("flow_final.sdc", flow.RESULTS, "6_final.sdc")]:
        if name == skip:
            continue
        (root / folder).mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / source, root / folder / name)


def test_a_clean_run_gives_the_three_figures(tmp_path):
    plant(tmp_path)
    got = flow.figures(tmp_path)
    assert (got["setup_slack_ns"], got["hold_slack_ns"], got["route_violations"]) == (pytest.approx(1.57), pytest.approx(0.11), 0)


def test_a_drc_report_that_disagrees_with_the_router_fails(tmp_path):
    plant(tmp_path, drc="flow_route_drc.rpt")
    with pytest.raises(flow.FlowError, match="lists 2 violations, the router's log 0"):
        flow.figures(tmp_path)


@pytest.mark.parametrize("skip", ["6_finish.rpt", "5_route_drc.rpt", "5_2_route.log", "6_report.log", "6_final.sdc"])
def test_a_missing_report_fails(tmp_path, skip):
    plant(tmp_path, skip=skip)
    with pytest.raises(flow.FlowError, match="missing"):
        flow.figures(tmp_path)
