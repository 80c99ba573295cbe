import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "flow"))
import flow_figures  # noqa: E402

RUN = Path(__file__).parent / "cases" / "flow_run"
BASE = ("ihp-sg13g2", "cal_ctrl", "base")


@pytest.fixture
def run(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    return tmp_path / "run"


def logs(run):
    return run.joinpath("logs", *BASE)


def reports(run):
    return run.joinpath("reports", *BASE)


def write_corners(run, slow_hold, fast_hold, slow_setup=7999.1298, fast_setup=7999.6482):
    reports(run).joinpath("6_corner_slack.rpt").write_text(
        f"slow setup {slow_setup}\nslow hold {slow_hold}\n"
        f"fast setup {fast_setup}\nfast hold {fast_hold}\n"
    )


def set_metric(run, name, key, value):
    path = logs(run) / name
    metrics = json.loads(path.read_text())
    metrics[key] = value
    path.write_text(json.dumps(metrics))


def test_recorded_run():
    result = flow_figures.figures(RUN)
    assert result["setup_slack_ns"] == pytest.approx(7999.13, abs=0.01)
    assert result["hold_slack_ns"] == pytest.approx(0.1275, abs=0.001)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.3042, abs=0.001)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.1275, abs=0.001)
    # the router reported 21, 2 and 1 before its last iteration
    assert result["route_violations"] == 0


@pytest.mark.parametrize("slow, fast", [(0.2, 0.5), (0.5, 0.2)])
def test_worst_hold_of_either_corner(run, slow, fast):
    write_corners(run, slow, fast)
    set_metric(run, "6_report.json", "finish__timing__hold__ws", 0.2)
    assert flow_figures.figures(run)["hold_slack_ns"] == pytest.approx(0.2)


@pytest.mark.parametrize("slow, fast", [(0.2, 0.5), (0.5, 0.2)])
def test_flow_metric_must_be_the_worst_corner(run, slow, fast):
    write_corners(run, slow, fast)
    set_metric(run, "6_report.json", "finish__timing__hold__ws", 0.5)
    with pytest.raises(flow_figures.ReportError):
        flow_figures.figures(run)


def test_negative_slack_keeps_its_sign(run):
    write_corners(run, -0.25, 0.4)
    set_metric(run, "6_report.json", "finish__timing__hold__ws", -0.25)
    assert flow_figures.figures(run)["hold_slack_ns"] == pytest.approx(-0.25)


def test_missing_corner_report(run):
    reports(run).joinpath("6_corner_slack.rpt").unlink()
    with pytest.raises(flow_figures.ReportError):
        flow_figures.figures(run)


def test_corner_report_without_fast_hold(run):
    reports(run).joinpath("6_corner_slack.rpt").write_text(
        "slow setup 7999.1\nslow hold 0.3\nfast setup 7999.6\n"
    )
    with pytest.raises(flow_figures.ReportError):
        flow_figures.figures(run)


def test_garbled_corner_line(run):
    reports(run).joinpath("6_corner_slack.rpt").write_text(
        "slow setup 7999.1\nslow hold INF\nfast setup 7999.6\nfast hold 0.13\n"
    )
    with pytest.raises(flow_figures.ReportError):
        flow_figures.figures(run)


def test_metric_that_is_no_number(run):
    set_metric(run, "6_report.json", "finish__timing__setup__ws", "N/A")
    with pytest.raises(flow_figures.ReportError):
        flow_figures.figures(run)


def test_route_log_without_count(run):
    logs(run).joinpath("5_2_route.log").write_text("[INFO DRT-0194] Start detail routing.\n")
    with pytest.raises(flow_figures.ReportError):
        flow_figures.figures(run)


def test_route_count_against_metrics(run):
    set_metric(run, "5_2_route.json", "detailedroute__route__drc_errors", 3)
    with pytest.raises(flow_figures.ReportError):
        flow_figures.figures(run)


def test_violations_counted_when_reported(run):
    with logs(run).joinpath("5_2_route.log").open("a") as log:
        log.write("[INFO DRT-0199]   Number of violations = 3.\n")
    set_metric(run, "5_2_route.json", "detailedroute__route__drc_errors", 3)
    reports(run).joinpath("5_route_drc.rpt").write_text("violation type: Short\n" * 3)
    assert flow_figures.figures(run)["route_violations"] == 3


def test_drc_report_must_agree(run):
    reports(run).joinpath("5_route_drc.rpt").write_text("violation type: Short\n")
    with pytest.raises(flow_figures.ReportError):
        flow_figures.figures(run)


def test_missing_drc_report(run):
    reports(run).joinpath("5_route_drc.rpt").unlink()
    with pytest.raises(flow_figures.ReportError):
        flow_figures.figures(run)


def test_command_exits_non_zero_on_a_bad_run(run, capsys):
    logs(run).joinpath("6_report.json").write_text("{")
    assert flow_figures.main(["flow_figures.py", str(run)]) == 1
    assert "setup_slack_ns" not in capsys.readouterr().out


def write_standby(run, corner, text):
    reports(run).joinpath(f"6_standby_{corner}.rpt").write_text(text)


def standby_report(corner, volts, internal, switching, leakage, total):
    return (
        f"corner {corner} supply {volts} V\n"
        "Group                  Internal  Switching    Leakage      Total\n"
        "                          Power      Power      Power      Power (Watts)\n"
        "----------------------------------------------------------------\n"
        f"Total                  {internal}   {switching}   {leakage}   {total} 100.0%\n"
    )


def test_recorded_standby():
    result = flow_figures.figures(RUN)
    # 2.68e-07 W at 1.08 V, 1.81e-07 W at 1.32 V, 1.13e-07 W at 1.2 V
    assert result["logic_standby_slow_na"] == pytest.approx(248.15, rel=1e-3)
    assert result["logic_standby_fast_na"] == pytest.approx(137.12, rel=1e-3)
    assert result["logic_standby_typ_na"] == pytest.approx(94.17, rel=1e-3)
    assert result["logic_standby_na"] == pytest.approx(248.15, rel=1e-3)


# 200 nA at one corner, 92.6 or 75.8 nA at the other, 94.2 nA at typ
@pytest.mark.parametrize("slow, fast", [("1.00e-07", "2.64e-07"), ("2.16e-07", "1.00e-07")])
def test_standby_is_the_worst_corner(run, slow, fast):
    write_standby(run, "slow", standby_report("slow", 1.08, "0.00e+00", "0.00e+00", slow, slow))
    write_standby(run, "fast", standby_report("fast", 1.32, "0.00e+00", "0.00e+00", fast, fast))
    assert flow_figures.figures(run)["logic_standby_na"] == pytest.approx(200.0, rel=1e-3)


def test_missing_standby_report(run):
    reports(run).joinpath("6_standby_typ.rpt").unlink()
    with pytest.raises(flow_figures.ReportError):
        flow_figures.figures(run)


@pytest.mark.parametrize(
    "text",
    [
        standby_report("slow", 1.08, "3.51e-08", "5.80e-09", "2.49e-07", "nan"),
        standby_report("slow", 1.08, "3.51e-08", "5.80e-09", "2.49e-07", "-2.90e-07"),
        standby_report("slow", 1.08, "3.51e-08", "5.80e-09", "2.49e-07", "5.80e-07"),
        standby_report("slow", 0, "3.51e-08", "5.80e-09", "2.49e-07", "2.90e-07"),
        standby_report("fast", 1.32, "3.51e-08", "5.80e-09", "2.49e-07", "2.90e-07"),
        standby_report("slow", 1.08, "3.51e-08", "5.80e-09", "2.49e-07", "2.90e-07").split("\n", 1)[1],
        "corner slow supply 1.08 V\n",
    ],
    ids=["nan", "negative", "not_the_sum", "no_supply", "other_corner", "no_supply_line", "no_total"],
)
def test_garbled_standby_report(run, text):
    write_standby(run, "slow", text)
    with pytest.raises(flow_figures.ReportError):
        flow_figures.figures(run)
