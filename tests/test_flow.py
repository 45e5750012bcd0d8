"""Tests for the report reader of the sequencer flow."""

import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import flow  # noqa: E402

ROUTE_METRICS = {
    "detailedroute__route__drc_errors": 2,
    "detailedroute__antenna__violating__pins": 1,
    "detailedroute__antenna__violating__nets": 1,
}
FINISH_METRICS = {
    "finish__timing__setup__ws": 1.25,
    "finish__timing__drv__max_slew": 3,
    "finish__timing__drv__max_cap": 0,
    "finish__timing__drv__max_fanout": 4,
    "finish__timing__drv__setup_violation_count": 0,
    "finish__timing__drv__hold_violation_count": 0,
}


def corner_report(slacks):
    return "".join(f"{corner} {check} {value}\n" for (corner, check), value in slacks.items())


def write_case(work, slacks, route=ROUTE_METRICS, finish=FINISH_METRICS):
    """Lay out a finished flow's reports under work, as the flow writes them."""
    reports = work / "reports" / flow.STAGE_PATH
    logs = work / "logs" / flow.STAGE_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_corners.rpt").write_text(slacks if isinstance(slacks, str) else corner_report(slacks))
    (logs / "5_2_route.json").write_text(route if isinstance(route, str) else json.dumps(route))
    (logs / "6_report.json").write_text(finish if isinstance(finish, str) else json.dumps(finish))
    return work


def run_reader(work, capsys):
    code = flow.main(["--work", str(work), "--read-only"])
    captured = capsys.readouterr()
    print(captured.err)
    return code, captured.out, captured.err


@pytest.mark.parametrize("slow_setup, fast_setup", [(1.25, 4.5), (4.5, 1.25)])
def test_worst_slacks_and_counts(tmp_path, capsys, slow_setup, fast_setup):
    slacks = {("slow", "setup"): slow_setup, ("slow", "hold"): 0.65,
              ("fast", "setup"): fast_setup, ("fast", "hold"): 0.162}
    code, out, _ = run_reader(write_case(tmp_path, slacks), capsys)
    assert code == 0
    assert out.splitlines() == ["setup_slack_ns = 1.2500", "hold_slack_ns = 0.1620", "violations = 10"]


def test_negative_slack_is_kept(tmp_path, capsys):
    slacks = {("slow", "setup"): -0.031, ("slow", "hold"): 0.4,
              ("fast", "setup"): 2.0, ("fast", "hold"): -0.002}
    clean = {key: 0 for key in ROUTE_METRICS}
    code, out, _ = run_reader(write_case(tmp_path, slacks, route=clean), capsys)
    assert code == 0
    assert out.splitlines() == ["setup_slack_ns = -0.0310", "hold_slack_ns = -0.0020", "violations = 7"]


def test_missing_corner_report_fails(tmp_path, capsys):
    work = write_case(tmp_path, "")
    (work / "reports" / flow.STAGE_PATH / "6_corners.rpt").unlink()
    code, out, err = run_reader(work, capsys)
    assert code != 0 and out == ""
    assert "cannot read the corner report" in err


@pytest.mark.parametrize("text, reason", [
    ("slow setup 1.0\nslow hold 0.2\nfast setup 2.0\n", "no slack for hold at fast"),
    ("slow setup 1.0\nslow hold 0.2\n", "no slack for setup at fast, hold at fast"),
    ("slow setup 1.0\nslow hold 0.2\nfast setup 2.0\nfast hold 0.1\nwarning: no paths\n", "unparsed line"),
    ("slow setup 1.0\nslow hold 0.2\nfast setup abc\nfast hold 0.1\n", "not a number"),
    ("slow setup 1.0\nslow hold 0.2\nfast setup 1e+30\nfast hold 0.1\n", "no path was timed"),
    ("slow setup 1.0\nslow hold 0.2\nfast setup 2.0\nfast hold 0.1\nfast hold 0.3\n", "given twice"),
    ("slow setup 1.0\nslow hold 0.2\nfast setup 2.0\nfast hold 0.1\nnokit setup 0.5\n", "unexpected corners"),
])
def test_garbled_corner_report_fails(tmp_path, capsys, text, reason):
    code, out, err = run_reader(write_case(tmp_path, text), capsys)
    assert code != 0 and out == ""
    assert reason in err


GOOD_SLACKS = {("slow", "setup"): 1.0, ("slow", "hold"): 0.2,
               ("fast", "setup"): 2.0, ("fast", "hold"): 0.1}


@pytest.mark.parametrize("route, finish, reason", [
    ("{", FINISH_METRICS, "is not valid JSON"),
    ("[]", FINISH_METRICS, "does not hold a table"),
    ({"detailedroute__route__drc_errors": 0}, FINISH_METRICS,
     "has no detailedroute__antenna__violating__pins"),
    (ROUTE_METRICS, dict(FINISH_METRICS, finish__timing__drv__max_slew=1.5), "is not a count"),
    (ROUTE_METRICS, dict(FINISH_METRICS, finish__timing__drv__max_cap="0"), "is not a count"),
    (ROUTE_METRICS, dict(FINISH_METRICS, finish__timing__drv__max_fanout=-1), "is not a count"),
])
def test_garbled_metrics_fail(tmp_path, capsys, route, finish, reason):
    code, out, err = run_reader(write_case(tmp_path, GOOD_SLACKS, route=route, finish=finish), capsys)
    assert code != 0 and out == ""
    assert reason in err


def test_missing_metrics_fail(tmp_path, capsys):
    work = write_case(tmp_path, GOOD_SLACKS)
    (work / "logs" / flow.STAGE_PATH / "6_report.json").unlink()
    code, out, err = run_reader(work, capsys)
    assert code != 0 and out == ""
    assert "cannot read the metrics" in err


def test_flow_without_flow_home_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    code = flow.main(["--work", str(tmp_path / "work")])
    captured = capsys.readouterr()
    assert code != 0 and captured.out == ""
    assert "FLOW_HOME" in captured.err
