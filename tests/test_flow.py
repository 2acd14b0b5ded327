import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

FINISH = (CASES / "finish.rpt").read_text()
ROUTE = (CASES / "route.log").read_text()
SDC = (CASES / "final.sdc").read_text()
REPORT = (CASES / "report.log").read_text()


# slack

def test_setup_slack_known_answer():
    assert flow.setup_slack(FINISH) == pytest.approx(0.42)
    assert flow.setup_slack(FINISH.replace("worst slack max 0.42", "worst slack max -1.3")) == pytest.approx(-1.3)


def test_hold_slack_is_the_worst_path_in_either_order():
    assert flow.hold_slack(FINISH) == pytest.approx(0.08)
    swapped = FINISH.replace("0.25   slack (MET)", "0.x").replace("0.08   slack (MET)", "0.25   slack (MET)")
    swapped = swapped.replace("0.x", "0.08   slack (MET)")
    assert flow.hold_slack(swapped) == pytest.approx(0.08)
    violated = FINISH.replace("0.25   slack (MET)", "-0.04   slack (VIOLATED)")
    assert flow.hold_slack(violated) == pytest.approx(-0.04)


def test_missing_or_garbled_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.setup_slack(FINISH.replace("finish report_worst_slack", "finish report_wns"))
    with pytest.raises(flow.FlowError):
        flow.setup_slack(FINISH.replace("worst slack max 0.42", "worst slack max INF?"))
    with pytest.raises(flow.FlowError):
        flow.hold_slack(FINISH.replace("0.08   slack (MET)", "slack unknown"))
    with pytest.raises(flow.FlowError):
        flow.hold_slack(FINISH.replace("finish report_checks -path_delay min", "finish min paths"))
    with pytest.raises(flow.FlowError):
        flow.hold_slack(FINISH + FINISH)


def test_violation_counts():
    assert flow.violation_count(FINISH, "setup_violation_count") == 0
    changed = FINISH.replace("hold violation count 0", "hold violation count 12")
    assert flow.violation_count(changed, "hold_violation_count") == 12
    with pytest.raises(flow.FlowError):
        flow.violation_count(FINISH.replace("hold violation count 0", "hold violation count"), "hold_violation_count")


# route

def test_route_and_antenna_take_the_last_pass():
    assert flow.route_violations(ROUTE) == 1
    assert flow.antenna_violations(ROUTE) == (0, 0)
    first = ROUTE[:ROUTE.index("[INFO DRT-0199]   Number of violations = 1.")]
    assert flow.route_violations(first) == 0
    assert flow.antenna_violations(first) == (2, 4)


def test_missing_route_figures_fail():
    with pytest.raises(flow.FlowError):
        flow.route_violations(ROUTE.replace("Complete detail routing.", "Routing stopped."))
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(ROUTE.replace("ANT-0001", "ANT-0009"))


# derate

def test_derate_known_answer_and_each_side():
    assert flow.derate_pct(SDC) == pytest.approx(5.0)
    assert flow.derate_pct(SDC.replace("0.9500", "0.9000").replace("1.0500", "1.1000")) == pytest.approx(10.0)
    assert flow.derate_pct(SDC.replace("1.0500", "1.1000")) == pytest.approx(5.0)
    assert flow.derate_pct(SDC.replace("0.9500", "0.9000")) == pytest.approx(5.0)
    assert flow.derate_pct(SDC.replace("1.0500", "1.0200")) == pytest.approx(2.0)
    assert flow.derate_pct(SDC.replace("0.9500", "0.9800")) == pytest.approx(2.0)


def test_derate_with_swapped_sides_is_negative():
    swapped = SDC.replace("-early 0.9500", "-early 1.0500").replace("-late 1.0500", "-late 0.9500")
    assert flow.derate_pct(swapped) == pytest.approx(-5.0)


def test_derate_split_by_kind_and_path():
    lines = ["set_timing_derate -early -cell_delay 0.95", "set_timing_derate -early -net_delay 0.97",
             "set_timing_derate -late -cell_delay 1.05", "set_timing_derate -late -net_delay 1.05"]
    assert flow.derate_pct("\n".join(lines)) == pytest.approx(3.0)
    data_only = ["set_timing_derate -early -data 0.95", "set_timing_derate -late 1.05"]
    with pytest.raises(flow.FlowError):
        flow.derate_pct("\n".join(data_only))
    later_wins = ["set_timing_derate -early 0.95", "set_timing_derate -late 1.05", "set_timing_derate -late 1.01"]
    assert flow.derate_pct("\n".join(later_wins)) == pytest.approx(1.0)


def test_missing_or_garbled_derate_fails():
    with pytest.raises(flow.FlowError):
        flow.derate_pct(SDC.replace("set_timing_derate -late 1.0500\n", ""))
    with pytest.raises(flow.FlowError):
        flow.derate_pct("create_clock -name wclk -period 10 [get_ports wclk]\n")
    with pytest.raises(flow.FlowError):
        flow.derate_pct(SDC.replace("1.0500", "high"))
    with pytest.raises(flow.FlowError):
        flow.derate_pct(SDC.replace("-late", "-late -increment"))


# size

def test_size_known_answer():
    assert flow.cell_count(REPORT) == 6200
    assert flow.design_area(REPORT) == (55889.0, 40.0)
    with pytest.raises(flow.FlowError):
        flow.design_area(REPORT.replace("Design area", "Core area"))
    with pytest.raises(flow.FlowError):
        flow.cell_count(REPORT.replace("Total", "Sum"))


# whole reports

def test_figures_fail_on_a_missing_report(tmp_path):
    for kind, name, text in (("reports", "6_finish.rpt", FINISH), ("logs", "5_2_route.log", ROUTE),
                             ("logs", "6_report.log", REPORT), ("results", "6_final.sdc", SDC)):
        place = flow.folder(tmp_path, kind)
        place.mkdir(parents=True, exist_ok=True)
        (place / name).write_text(text)
    found = flow.figures(tmp_path)
    assert found["route_violations"] == 1 and found["antenna_violations"] == 0
    assert found["setup_slack_ns"] == pytest.approx(0.42) and found["hold_slack_ns"] == pytest.approx(0.08)
    assert found["derate_pct"] == pytest.approx(5.0) and found["cells"] == 6200
    (flow.folder(tmp_path, "results") / "6_final.sdc").unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)
