# ============================================================================
# flow_report.py : slack and routing figures of the logic's flow
# ============================================================================
"""Figures of the calibration logic's OpenROAD run, read from the flow's own final reports.

Each slack is read twice: from the finish report, which prints two decimals, and from the
flow's metrics, which keep full precision. The two must agree, and the metric is printed, so
that a slack of -0.004 ns is not rounded up to zero.
"""

import json
import re
import sys
from pathlib import Path

DESIGN = "cal_sar"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}
ROUNDING_NS = 0.0051

RULE = re.compile(r"^=+\n(?P<title>.*)\n-+\n", re.M)
WORST_SETUP = re.compile(r"^worst slack max (?P<value>\S+)$", re.M)
SLACK = re.compile(r"^\s*(?P<value>\S+)\s+slack \((?:MET|VIOLATED)\)\s*$")
VIOLATION = re.compile(r"^\s*violation type:", re.M)


class ReportError(ValueError):
    """A report of the flow that is missing, garbled or lacks a figure."""


# ----------------------------------------------------------------------------
# Files of one run
# ----------------------------------------------------------------------------
def paths(work):
    """The flow's final reports under its WORK_HOME."""
    work = Path(work)
    tail = Path(PLATFORM) / DESIGN / "base"
    return {
        "finish": work / "reports" / tail / "6_finish.rpt",
        "route_drc": work / "reports" / tail / "5_route_drc.rpt",
        "finish_metrics": work / "logs" / tail / "6_report.json",
        "route_metrics": work / "logs" / tail / "5_2_route.json",
        "final_sdc": work / "results" / tail / "6_final.sdc",
    }


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text(errors="replace")


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise ReportError(f"{where}: '{word}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ReportError(f"{where}: '{word}' is not a finite number")
    return value


# ----------------------------------------------------------------------------
# Finish report
# ----------------------------------------------------------------------------
def sections(text):
    """{title: body} of a report made of ruled sections; a title met twice is an error."""
    found = {}
    marks = list(RULE.finditer(text))
    for mark, following in zip(marks, marks[1:] + [None]):
        title = mark["title"].strip()
        if title in found:
            raise ReportError(f"the section '{title}' appears twice")
        found[title] = text[mark.end():following.start() if following else len(text)]
    return found


def section(found, title):
    if title not in found:
        raise ReportError(f"no section '{title}'")
    return found[title]


def finish_slacks(text):
    """Worst setup slack and worst hold slack in ns, as the finish report prints them."""
    found = sections(text)

    body = section(found, "finish report_worst_slack")
    setup = WORST_SETUP.findall(body)
    if len(setup) != 1:
        raise ReportError(f"'finish report_worst_slack' holds {len(setup)} 'worst slack max' lines, not 1")
    if len(body.strip().splitlines()) != 1:
        raise ReportError(f"'finish report_worst_slack' holds more than its figure: {body.strip()[:80]}")

    body = section(found, "finish report_checks -path_delay min")
    holds = []
    for line in body.splitlines():
        if "slack (" in line:
            match = SLACK.match(line)
            if not match:
                raise ReportError(f"unreadable slack line: {line.strip()}")
            holds.append(number(match["value"], "hold path slack"))
    if not holds:
        raise ReportError("'finish report_checks -path_delay min' reports no path")

    missing = [corner for corner in CORNERS if not re.search(rf"^Corner: {corner}$", text, re.M)]
    if missing:
        raise ReportError(f"the finish report never names the {' and '.join(missing)} corner")
    return number(setup[0], "worst setup slack"), min(holds)


# ----------------------------------------------------------------------------
# Metrics and routing
# ----------------------------------------------------------------------------
def metrics(text, where):
    try:
        found = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{where}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(found, dict):
        raise ReportError(f"{where}: not a table of metrics")
    return found


def metric(found, key, where):
    value = found.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{where}: no number under {key}")
    return number(str(value), f"{where} {key}")


def count(found, key, where):
    value = metric(found, key, where)
    if value < 0 or value != int(value):
        raise ReportError(f"{where}: {key} is {value}, not a count")
    return int(value)


def route_violations(drc_text, route_metrics):
    """Violations left after detailed routing: the route DRC report's entries, and nets over an antenna ratio."""
    listed = len(VIOLATION.findall(drc_text))
    if drc_text.strip() and not listed:
        raise ReportError("the route DRC report holds text but no 'violation type' entry")
    counted = count(route_metrics, "detailedroute__route__drc_errors", "route metrics")
    if counted != listed:
        raise ReportError(f"the route DRC report lists {listed} violations and the route metrics {counted}")
    antenna = count(route_metrics, "detailedroute__antenna__violating__nets", "route metrics")
    return listed, antenna


def derates(sdc_text):
    """Check that the final constraints carry the 5% early and late derate."""
    for edge, factor in DERATES.items():
        found = re.findall(rf"^set_timing_derate -{edge} (\S+)\s*$", sdc_text, re.M)
        if [number(word, f"{edge} derate") for word in found] != [factor]:
            raise ReportError(f"the final SDC does not derate {edge} paths by exactly {factor}")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def figures(texts):
    """{figure: value} from the texts of the files that paths() names."""
    derates(texts["final_sdc"])
    setup_text, hold_text = finish_slacks(texts["finish"])
    finish = metrics(texts["finish_metrics"], "finish metrics")
    setup = metric(finish, "finish__timing__setup__ws", "finish metrics")
    hold = metric(finish, "finish__timing__hold__ws", "finish metrics")
    for name, printed, precise in (("setup", setup_text, setup), ("hold", hold_text, hold)):
        if abs(printed - precise) > ROUNDING_NS:
            raise ReportError(f"worst {name} slack is {printed} ns in the finish report and {precise} ns in the metrics")
    drc, antenna = route_violations(texts["route_drc"], metrics(texts["route_metrics"], "route metrics"))
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": drc + antenna,
        "route_drc_violations": drc,
        "route_antenna_nets": antenna,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m blixer.flow_report WORK_HOME", file=sys.stderr)
        return 2
    try:
        found = figures({name: read(path) for name, path in paths(argv[0]).items()})
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
