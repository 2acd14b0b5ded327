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
SYNTH = (CASES / "synth.log").read_text()
UNMATCHED = (CASES / "unmatched.log").read_text()
CHECK_SETUP = (CASES / "check_setup.log").read_text()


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


# slew, capacitance and fanout

SLEW_ROWS = ("split7/X                                1.50    1.62   -0.12 (VIOLATED)\n"
             "fifo.entry[2][17]$_DFFE_PP_/D           1.50    1.58   -0.08 (VIOLATED)\n")


FANOUT_LIMITED = FINISH.replace("1.0000000150474662e+30", "10")


def test_limit_violations_known_answer():
    assert flow.limit_violations(FANOUT_LIMITED) == {"slew": 2, "capacitance": 1, "fanout": 0}


def test_a_kind_without_a_limit_gives_no_count():
    assert flow.limit_violations(FINISH) == {"slew": 2, "capacitance": 1, "fanout": None}
    assert flow.limit(FINISH, "slew") == pytest.approx(1.5)
    assert flow.limit(FINISH, "capacitance") == pytest.approx(0.13)
    unlimited = FINISH.replace("finish max_slew_check_limit\n" + "-" * 74 + "\n1.5",
                               "finish max_slew_check_limit\n" + "-" * 74 + "\n1e+30")
    assert flow.limit_violations(unlimited)["slew"] is None


def test_limit_violations_doubled():
    doubled = FINISH.replace(SLEW_ROWS, SLEW_ROWS + SLEW_ROWS.replace("split7", "split8").replace("fifo", "sync"))
    doubled = doubled.replace("max slew violation count 2", "max slew violation count 4")
    assert flow.limit_violations(doubled) == {"slew": 4, "capacitance": 1, "fanout": None}


def test_limit_groups_in_either_order():
    body = flow.section(FINISH, "finish report_check_types -max_slew -max_cap -max_fanout -violators")
    slew, capacitance = body.split("\nmax capacitance\n")
    swapped = FINISH.replace(body, "max capacitance\n" + capacitance.rstrip("\n") + "\n\n" + slew.lstrip("\n") + "\n")
    assert flow.limit_violations(swapped) == {"slew": 2, "capacitance": 1, "fanout": None}
    moved = FANOUT_LIMITED.replace("max slew\n", "max fanout\n")
    moved = moved.replace("max slew violation count 2", "max slew violation count 0")
    moved = moved.replace("max fanout violation count 0", "max fanout violation count 2")
    assert flow.limit_violations(moved) == {"slew": 0, "capacitance": 1, "fanout": 2}


def test_limit_counts_that_disagree_with_the_list_fail():
    with pytest.raises(flow.FlowError):
        flow.limit_violations(FINISH.replace("max slew violation count 2", "max slew violation count 4"))
    with pytest.raises(flow.FlowError):
        flow.limit_violations(FINISH.replace(SLEW_ROWS, SLEW_ROWS + SLEW_ROWS))
    with pytest.raises(flow.FlowError):
        flow.limit_violations(FINISH.replace("max cap violation count 1", "max cap violation count 0"))


def test_missing_or_garbled_limit_sections_fail():
    with pytest.raises(flow.FlowError):
        flow.limit_violations(FINISH.replace("max fanout violation count 0", "max fanout violation count"))
    with pytest.raises(flow.FlowError):
        flow.limit_violations(FINISH.replace("finish max_cap_violation_count", "finish max_cap_count"))
    with pytest.raises(flow.FlowError):
        flow.limit_violations(FINISH.replace("-max_fanout -violators", "-violators"))
    with pytest.raises(flow.FlowError):
        flow.limit_violations(FINISH.replace("-0.12 (VIOLATED)", "-0.12 (VIOL"))
    with pytest.raises(flow.FlowError):
        flow.limit_violations(FINISH.replace("max capacitance\n", "max transition\n"))
    with pytest.raises(flow.FlowError):
        flow.limit_violations(FINISH.replace("max slew\n", ""))
    with pytest.raises(flow.FlowError):
        flow.limit_violations(FINISH.replace("finish max_fanout_check_limit", "finish max_fanout_limit"))
    with pytest.raises(flow.FlowError):
        flow.limit_violations(FINISH.replace("\n0.13\n", "\nnan?\n"))


# unconstrained endpoints

def test_unconstrained_endpoints_known_answer():
    assert flow.unconstrained_endpoints(CHECK_SETUP) == 2
    one = CHECK_SETUP.replace("There are 2 unconstrained endpoints.", "There is 1 unconstrained endpoint.")
    assert flow.unconstrained_endpoints(one.replace("  reg_rdata[4]\n", "")) == 1
    none = CHECK_SETUP.replace("Warning: There are 2 unconstrained endpoints.\n  reg_rdata[3]\n  reg_rdata[4]\n", "")
    assert flow.unconstrained_endpoints(none) == 0


def test_missing_or_garbled_check_setup_fails():
    with pytest.raises(flow.FlowError):
        flow.unconstrained_endpoints(CHECK_SETUP.replace("check_setup end\n", ""))
    with pytest.raises(flow.FlowError):
        flow.unconstrained_endpoints(CHECK_SETUP.replace("There are 2", "There are 4"))
    with pytest.raises(flow.FlowError):
        flow.unconstrained_endpoints(CHECK_SETUP.replace("unconstrained endpoints.", "endpoints without a check."))
    with pytest.raises(flow.FlowError):
        flow.unconstrained_endpoints(CHECK_SETUP.replace("check_setup end", "Error: check_setup"))
    with pytest.raises(flow.FlowError):
        flow.unconstrained_endpoints(CHECK_SETUP + CHECK_SETUP)


# SDC queries

def test_clean_logs_pass():
    flow.check_queries({"1_synth.log": SYNTH, "6_check_setup.log": CHECK_SETUP, "1_2_yosys.log": "ABC: done\n"})
    late = SYNTH.replace("1_2_yosys.sdc", "3_place.sdc") + "[WARNING STA-1551] an unrelated warning.\n"
    flow.check_queries({"1_synth.log": SYNTH, "4_1_cts.log": late})


def test_unmatched_query_fails():
    assert len(flow.unmatched_queries(UNMATCHED)) == 4
    with pytest.raises(flow.FlowError, match="4 warnings"):
        flow.check_queries({"1_synth.log": UNMATCHED})


def test_unmatched_query_in_a_later_stage_fails():
    for warning in ("[WARNING STA-0363] pin 'sample_synchroniser.meta/D' not found.",
                    "[WARNING STA-0471] no valid objects specified for -from.",
                    "[WARNING STA-0351] clock 'burst' not found.",
                    "[WARNING STA-0366] port 'nibble_x*' not found."):
        cts = SYNTH.replace("1_2_yosys.sdc", "3_place.sdc") + warning + "\n"
        with pytest.raises(flow.FlowError):
            flow.check_queries({"1_synth.log": SYNTH, "4_1_cts.log": cts})


def test_logs_without_the_flow_sdc_read_fail():
    with pytest.raises(flow.FlowError):
        flow.check_queries({"1_synth.log": SYNTH.replace("1_2_yosys.sdc", "1_synth.sdc")})
    with pytest.raises(flow.FlowError):
        flow.check_queries({})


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
                             ("logs", "6_report.log", REPORT), ("results", "6_final.sdc", SDC),
                             ("logs", "1_synth.log", SYNTH), ("logs", "6_check_setup.log", CHECK_SETUP)):
        place = flow.folder(tmp_path, kind)
        place.mkdir(parents=True, exist_ok=True)
        (place / name).write_text(text)
    found = flow.figures(tmp_path)
    assert found["route_violations"] == 1 and found["antenna_violations"] == 0
    assert found["setup_slack_ns"] == pytest.approx(0.42) and found["hold_slack_ns"] == pytest.approx(0.08)
    assert found["derate_pct"] == pytest.approx(5.0) and found["cells"] == 6200
    assert (found["slew_violations"], found["capacitance_violations"]) == (2, 1)
    assert "fanout_violations" not in found
    assert found["unconstrained_endpoints"] == 2
    (flow.folder(tmp_path, "logs") / "4_1_cts.log").write_text(UNMATCHED.replace("1_2_yosys.sdc", "3_place.sdc"))
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)
    (flow.folder(tmp_path, "logs") / "4_1_cts.log").unlink()
    for kind, name in (("logs", "6_check_setup.log"), ("logs", "1_synth.log"), ("results", "6_final.sdc")):
        place = flow.folder(tmp_path, kind) / name
        text = place.read_text()
        place.unlink()
        with pytest.raises(flow.FlowError):
            flow.figures(tmp_path)
        place.write_text(text)
    assert flow.figures(tmp_path) == found
