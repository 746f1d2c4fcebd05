import shutil

import pytest

from casefiles import CASES
from poisebank import flow

FLOW_CASES = CASES / "flow"


def work_folder(tmp_path, route="route.log", slow="slow.rpt", fast="fast.rpt"):
    """A finished flow's folder, laid out as run.sh leaves it, with the named case files."""
    log = tmp_path / flow.ROUTE_LOG
    log.parent.mkdir(parents=True)
    for name, target in ((route, log), (slow, tmp_path / "timing_slow.rpt"), (fast, tmp_path / "timing_fast.rpt")):
        if name:
            shutil.copy(FLOW_CASES / name, target)
    return tmp_path


# detailed-route violations
def test_violations_of_the_last_iteration():
    assert flow.route_violations(FLOW_CASES / "route.log") == 3


def test_clean_route():
    assert flow.route_violations(FLOW_CASES / "route_clean.log") == 0


def test_route_that_never_finished():
    with pytest.raises(flow.FlowError, match="no count"):
        flow.route_violations(FLOW_CASES / "route_unfinished.log")


# slack and skew at each corner
def test_figures(tmp_path):
    values = flow.figures(work_folder(tmp_path))
    expected = {
        "route_violations": 3,
        "setup_slack_slow_ns": 0.231,
        "hold_slack_slow_ns": 0.405,
        "act_arrival_slow_ns": 0.978,
        "skew_ra_slow_ns": 0.781 - 0.978,
        "skew_wr_slow_ns": 0.764 - 0.978,
        "skew_wd_slow_ns": 0.762 - 0.978,
        "setup_slack_fast_ns": -0.012,
        "hold_slack_fast_ns": 0.141,
        "act_arrival_fast_ns": 0.412,
        "skew_ra_fast_ns": 0.327 - 0.412,
        "skew_wr_fast_ns": 0.351 - 0.412,
        "skew_wd_fast_ns": 0.424 - 0.412,
    }
    assert values.keys() == expected.keys()
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=1e-9), name


def test_act_takes_its_earliest_rise():
    _, arrivals = flow.corner_report(FLOW_CASES / "slow.rpt", "slow")
    assert flow.act_rise(arrivals, "slow.rpt") == pytest.approx(0.978)


def test_group_takes_the_latest_fall_too():
    # ra[2] falls last in the slow case and wd[7] in the fast one
    _, arrivals = flow.corner_report(FLOW_CASES / "slow.rpt", "slow")
    assert flow.latest(arrivals, flow.GROUPS["ra"], "slow.rpt") == pytest.approx(0.781)
    _, arrivals = flow.corner_report(FLOW_CASES / "fast.rpt", "fast")
    assert flow.latest(arrivals, flow.GROUPS["wd"], "fast.rpt") == pytest.approx(0.424)


def test_swapped_corners(tmp_path):
    with pytest.raises(flow.FlowError, match="not the report of the slow corner"):
        flow.figures(work_folder(tmp_path, slow="fast.rpt", fast="slow.rpt"))


# missing and garbled reports
@pytest.mark.parametrize("missing", ["route", "slow", "fast"])
def test_missing_report(tmp_path, missing):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.figures(work_folder(tmp_path, **{missing: None}))


@pytest.mark.parametrize("case, message", [
    ("slow_garbled_arrival.rpt", "can't read"),
    ("slow_garbled_slack.rpt", "can't read"),
    ("slow_infinite_slack.rpt", "not a finite number"),
    ("slow_two_setup_lines.rpt", "2 lines of worst slack max"),
    ("slow_no_wd15.rpt", r"no arrival of wd\[15\]"),
])
def test_bad_report(tmp_path, case, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.figures(work_folder(tmp_path, slow=case))


# the command itself
def test_failed_flow_raises(tmp_path, monkeypatch):
    script = tmp_path / "run.sh"
    script.write_text("exit 3\n")
    monkeypatch.setattr(flow, "SCRIPT", script)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(flow.FlowError, match="exit code 3"):
        flow.main()


def test_flow_without_reports_raises(tmp_path, monkeypatch):
    script = tmp_path / "run.sh"
    script.write_text("exit 0\n")
    monkeypatch.setattr(flow, "SCRIPT", script)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(flow.FlowError, match="missing"):
        flow.main()
