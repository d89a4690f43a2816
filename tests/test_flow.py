import shutil
from pathlib import Path

import pytest

from hohold import flow

CASES = Path(__file__).resolve().parent / "cases/flow"


def read(name):
    return (CASES / name).read_text()


def work_folder(tmp_path):
    reports = tmp_path / "reports" / flow.DESIGN
    logs = tmp_path / "logs" / flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "corner_slow.rpt", reports / "6_finish_slow.rpt")
    shutil.copy(CASES / "corner_fast.rpt", reports / "6_finish_fast.rpt")
    shutil.copy(CASES / "report.json", logs / "6_report.json")
    shutil.copy(CASES / "route.json", logs / "5_2_route.json")
    return tmp_path


def test_worst_setup_and_hold_of_a_corner():
    setup, hold = flow.corner_slacks(read("corner_slow.rpt"), "slow")
    assert setup == pytest.approx(156.8907)
    assert hold == pytest.approx(1.3780)


def test_violated_hold_is_negative():
    setup, hold = flow.corner_slacks(read("corner_fast.rpt"), "fast")
    assert setup == pytest.approx(158.6607)
    assert hold == pytest.approx(-0.0250)


def test_report_of_the_other_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(read("corner_slow.rpt"), "fast")


def test_missing_hold_paths_fail():
    text = read("corner_slow.rpt")
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text[:text.index("Path Type: min")], "slow")


def test_garbled_slack_fails():
    text = read("corner_fast.rpt").replace("-0.0250   slack (VIOLATED)", "-0.0250   slack (MET)")
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text, "fast")
    text = read("corner_fast.rpt").replace("-0.0250   slack", "-0.02x0   slack")
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text, "fast")


def test_route_violations():
    assert flow.route_violations(read("route.json")) == 3
    with pytest.raises(flow.FlowError):
        flow.route_violations(read("route.json").replace('"detailedroute__route__drc_errors":', '"other":'))
    with pytest.raises(flow.FlowError):
        flow.route_violations(read("route.json")[:40])


def test_figures_of_a_work_folder(tmp_path):
    values = flow.figures(work_folder(tmp_path))
    assert values == pytest.approx({
        "setup_slack_slow_ns": 156.8907,
        "hold_slack_slow_ns": 1.3780,
        "setup_slack_fast_ns": 158.6607,
        "hold_slack_fast_ns": -0.0250,
        "route_violations": 3,
    })


def test_corner_reports_that_disagree_with_the_metrics_fail(tmp_path):
    work = work_folder(tmp_path)
    metrics = work / "logs" / flow.DESIGN / "6_report.json"
    metrics.write_text(metrics.read_text().replace('"finish__timing__hold__ws": -0.025', '"finish__timing__hold__ws": 1.378'))
    with pytest.raises(flow.FlowError):
        flow.figures(work)


def test_missing_report_fails(tmp_path):
    work = work_folder(tmp_path)
    (work / "reports" / flow.DESIGN / "6_finish_fast.rpt").unlink()
    assert flow.main(["--out", str(work), "--read-only"]) == 1


def test_read_only_run_prints_every_figure(tmp_path, capsys):
    assert flow.main(["--out", str(work_folder(tmp_path)), "--read-only"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "setup_slack_slow_ns = 156.8907",
        "hold_slack_slow_ns = 1.3780",
        "setup_slack_fast_ns = 158.6607",
        "hold_slack_fast_ns = -0.0250",
        "route_violations = 3",
    ]
