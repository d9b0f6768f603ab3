# ============================================================================
# test_flow_report.py : figures of the logic's flow from its reports
# ============================================================================
# tests/cases/flow holds the final reports of the make flow run of commit
# 722869f, copied unchanged from build/flow.
import json
from pathlib import Path

import pytest

from blixer import flow_report
from blixer.flow_report import ReportError

CASES = Path(__file__).parent / "cases" / "flow"
FILES = {
    "finish": "6_finish.rpt",
    "route_drc": "5_route_drc.rpt",
    "finish_metrics": "6_report.json",
    "route_metrics": "5_2_route.json",
    "final_sdc": "6_final.sdc",
}
HOLD_PATH = "                                  0.13   slack (MET)"
SETUP_LINE = "worst slack max 0.24"


def texts():
    return {name: (CASES / file).read_text() for name, file in FILES.items()}


def with_metrics(found, name, **values):
    table = json.loads(found[name]) | values
    return found | {name: json.dumps(table)}


def test_known_run():
    found = flow_report.figures(texts())
    assert found["setup_slack_ns"] == pytest.approx(0.237776)
    assert found["hold_slack_ns"] == pytest.approx(0.12507)
    assert found["route_violations"] == 0


def test_setup_and_hold_are_not_swapped():
    found = texts()
    setup, hold = flow_report.finish_slacks(found["finish"])
    assert setup == pytest.approx(0.24) and hold == pytest.approx(0.13)


# ----------------------------------------------------------------------------
# Worst hold path, in both orders
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("first, second", [("0.13", "-0.02"), ("-0.02", "0.13")])
def test_worst_hold_path_in_both_orders(first, second):
    found = texts()
    late = HOLD_PATH.replace("0.13", second).replace("MET", "VIOLATED" if second.startswith("-") else "MET")
    early = HOLD_PATH.replace("0.13", first).replace("MET", "VIOLATED" if first.startswith("-") else "MET")
    finish = found["finish"].replace(HOLD_PATH, early + "\n" + late, 1)
    assert flow_report.finish_slacks(finish)[1] == pytest.approx(-0.02)
    found = with_metrics(found | {"finish": finish}, "finish_metrics", finish__timing__hold__ws=-0.0213)
    assert flow_report.figures(found)["hold_slack_ns"] == pytest.approx(-0.0213)


def test_negative_slack_below_rounding_stays_negative():
    found = texts()
    found["finish"] = found["finish"].replace(SETUP_LINE, "worst slack max -0.00")
    found = with_metrics(found, "finish_metrics", finish__timing__setup__ws=-0.004)
    assert flow_report.figures(found)["setup_slack_ns"] == pytest.approx(-0.004)


def test_report_and_metrics_disagree():
    found = with_metrics(texts(), "finish_metrics", finish__timing__setup__ws=0.12507)
    with pytest.raises(ReportError, match="setup"):
        flow_report.figures(found)


# ----------------------------------------------------------------------------
# Missing and garbled figures
# ----------------------------------------------------------------------------
def test_missing_setup_line():
    found = texts()
    found["finish"] = found["finish"].replace(SETUP_LINE + "\n", "")
    with pytest.raises(ReportError, match="worst slack max"):
        flow_report.figures(found)


def test_missing_hold_section():
    found = texts()
    found["finish"] = found["finish"].replace("finish report_checks -path_delay min\n", "finish report_checks -path_delay mn\n")
    with pytest.raises(ReportError, match="no section"):
        flow_report.figures(found)


def test_missing_metric():
    table = json.loads(texts()["finish_metrics"])
    del table["finish__timing__hold__ws"]
    with pytest.raises(ReportError, match="hold__ws"):
        flow_report.figures(texts() | {"finish_metrics": json.dumps(table)})


@pytest.mark.parametrize("line", ["worst slack max 0.2x4", "worst slack max nan"])
def test_garbled_setup_line(line):
    found = texts()
    found["finish"] = found["finish"].replace(SETUP_LINE, line)
    with pytest.raises(ReportError):
        flow_report.figures(found)


def test_garbled_hold_line():
    found = texts()
    found["finish"] = found["finish"].replace(HOLD_PATH, "                                  0.1#3   slack (MET)")
    with pytest.raises(ReportError, match="0.1#3"):
        flow_report.figures(found)


def test_garbled_metrics():
    found = texts()
    found["finish_metrics"] = found["finish_metrics"][: len(found["finish_metrics"]) // 2]
    with pytest.raises(ReportError, match="not JSON"):
        flow_report.figures(found)


def test_missing_corner():
    found = texts()
    found["finish"] = found["finish"].replace("Corner: fast", "Corner: typ")
    with pytest.raises(ReportError, match="fast"):
        flow_report.figures(found)


def test_missing_derate():
    found = texts()
    found["final_sdc"] = found["final_sdc"].replace("set_timing_derate -late 1.0500", "")
    with pytest.raises(ReportError, match="late"):
        flow_report.figures(found)


def test_missing_report_file(tmp_path, capsys):
    assert flow_report.main([str(tmp_path)]) == 1
    assert "no such report" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
DRC = """violation type: Short
	srcs: net12 net40
	bbox = ( 51.36, 60.48 ) - ( 51.6, 60.9 ) on Layer Metal2
violation type: Metal3.b
	srcs: net7 PIN/clk
	bbox = ( 70.08, 20.16 ) - ( 70.4, 20.32 ) on Layer Metal3
"""


def test_route_violations_are_counted():
    found = with_metrics(texts() | {"route_drc": DRC}, "route_metrics",
                         detailedroute__route__drc_errors=2, detailedroute__antenna__violating__nets=1)
    assert flow_report.figures(found)["route_violations"] == 3


def test_route_report_and_metrics_disagree():
    with pytest.raises(ReportError, match="lists 2"):
        flow_report.figures(texts() | {"route_drc": DRC})


def test_garbled_route_report():
    found = texts() | {"route_drc": "[ERROR DRT-0001] detailed routing stopped\n"}
    with pytest.raises(ReportError, match="violation type"):
        flow_report.figures(found)
