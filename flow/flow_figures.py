"""Slack, routing violations and standby power of one stock-flow run of cal_ctrl, from its reports."""

import json
import re
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "cal_ctrl"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
POWER_CORNERS = ("slow", "fast", "typ")

# the flow's worst slack and the one-corner reports are rounded differently
AGREEMENT_NS = 0.01

# report_power prints three significant digits, so its groups add up to the total within this share
POWER_ROUNDING = 0.02

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def report_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def read_metric(path, key):
    text = report_text(path)
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    value = metrics.get(key) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path} holds no number under {key}")
    return float(value)


def read_corner_slack(path):
    """Lines of 'CORNER CHECK SLACK', each corner and check exactly once."""
    slack = {}
    for line in report_text(path).splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"(\w+) (\w+) ({NUMBER})", line.strip())
        if not match:
            raise ReportError(f"{path}: unreadable line '{line}'")
        corner, check, value = match.groups()
        if corner not in CORNERS or check not in CHECKS or (corner, check) in slack:
            raise ReportError(f"{path}: unexpected or repeated entry '{line}'")
        slack[corner, check] = float(value)
    missing = [f"{c} {k}" for c in CORNERS for k in CHECKS if (c, k) not in slack]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return slack


def read_route_violations(log_path):
    """The count that the detailed router gives after its last iteration."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", report_text(log_path))
    if not counts:
        raise ReportError(f"{log_path} gives no violation count")
    return int(counts[-1])


def read_standby_na(path, corner):
    """Total power of a report_power run over the supply on its first line, in nA."""
    lines = [line.strip() for line in report_text(path).splitlines() if line.strip()]
    header = re.fullmatch(rf"corner (\w+) supply ({NUMBER}) V", lines[0]) if lines else None
    if not header or header.group(1) != corner:
        raise ReportError(f"{path}: no supply line for corner {corner}")
    volts = float(header.group(2))
    if volts <= 0:
        raise ReportError(f"{path}: supply of {volts} V")

    totals = [line for line in lines if line.split()[0] == "Total"]
    if len(totals) != 1:
        raise ReportError(f"{path}: {len(totals)} Total rows")
    match = re.fullmatch(rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%",
                         totals[0])
    if not match:
        raise ReportError(f"{path}: unreadable Total row '{totals[0]}'")
    internal, switching, leakage, total = (float(value) for value in match.groups())
    if min(internal, switching, leakage) < 0 or total <= 0:
        raise ReportError(f"{path}: negative or zero power in '{totals[0]}'")
    if abs(internal + switching + leakage - total) > POWER_ROUNDING * total:
        raise ReportError(f"{path}: the groups of '{totals[0]}' do not add up to the total")
    return total / volts * 1e9


def figures(work_home):
    run = (PLATFORM, DESIGN, "base")
    logs = Path(work_home, "logs", *run)
    reports = Path(work_home, "reports", *run)

    slack = read_corner_slack(reports / "6_corner_slack.rpt")
    worst = {
        "setup": read_metric(logs / "6_report.json", "finish__timing__setup__ws"),
        "hold": read_metric(logs / "6_report.json", "finish__timing__hold__ws"),
    }
    for check in CHECKS:
        corner_worst = min(slack[corner, check] for corner in CORNERS)
        if abs(corner_worst - worst[check]) > AGREEMENT_NS:
            raise ReportError(
                f"worst {check} slack {worst[check]} ns of the flow differs from "
                f"{corner_worst} ns over the corners"
            )

    violations = read_route_violations(logs / "5_2_route.log")
    metric = read_metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    if metric != violations:
        raise ReportError(f"route log gives {violations} violations, its metrics {metric:g}")
    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.is_file():
        raise ReportError(f"{drc_report} is missing")
    if (drc_report.stat().st_size > 0) != (violations > 0):
        raise ReportError(f"{drc_report} does not agree with {violations} violations")

    result = {}
    for corner in CORNERS:
        for check in CHECKS:
            result[f"{check}_slack_{corner}_ns"] = slack[corner, check]
    result["setup_slack_ns"] = worst["setup"]
    result["hold_slack_ns"] = worst["hold"]
    result["route_violations"] = violations

    standby = {corner: read_standby_na(reports / f"6_standby_{corner}.rpt", corner)
               for corner in POWER_CORNERS}
    for corner in POWER_CORNERS:
        result[f"logic_standby_{corner}_na"] = standby[corner]
    result["logic_standby_na"] = max(standby.values())
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1])
    except ReportError as error:
        print(f"Error: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
