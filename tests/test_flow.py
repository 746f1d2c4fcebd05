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
    assert flow.act_rise(arrivals, "slow.rpt") == pytest.approx(0.978, abs=1e-9)


def test_group_takes_the_latest_fall_too():
    # ra[2] falls last in the slow case and wd[7] in the fast one
    _, arrivals = flow.corner_report(FLOW_CASES / "slow.rpt", "slow")
    assert flow.latest(arrivals, flow.GROUPS["ra"], "slow.rpt") == pytest.approx(0.781, abs=1e-9)
    _, arrivals = flow.corner_report(FLOW_CASES / "fast.rpt", "fast")
    assert flow.latest(arrivals, flow.GROUPS["wd"], "fast.rpt") == pytest.approx(0.424, abs=1e-9)


def changed_report(tmp_path, old, new, name="slow.rpt"):
    """A copy of a case report with one line changed, in a finished flow's folder."""
    text = (FLOW_CASES / name).read_text()
    assert text.count(old) == 1
    folder = work_folder(tmp_path)
    (folder / f"timing_{name.split('.')[0]}.rpt").write_text(text.replace(old, new))
    return folder


ACT_SLOW = "(act_clock ^) r 0.978:1.279 f ---:---"


@pytest.mark.parametrize("lines", [
    ["(act_clock ^) r 0.990:1.279 f ---:---", "(clk ^) r 0.951:0.960 f ---:---"],
    ["(clk ^) r 0.951:0.960 f ---:---", "(act_clock ^) r 0.990:1.279 f ---:---"],
])
def test_act_takes_the_earliest_of_its_rises(tmp_path, lines):
    values = flow.figures(changed_report(tmp_path, ACT_SLOW, "\n".join(lines)))
    assert values["act_arrival_slow_ns"] == pytest.approx(0.951, abs=1e-9)
    assert values["skew_ra_slow_ns"] == pytest.approx(0.781 - 0.951, abs=1e-9)


def test_act_rise_on_a_falling_clock_edge_is_left_out(tmp_path):
    lines = "(act_clock ^) r 0.990:1.279 f ---:---\n(act_clock v) r 0.500:0.600 f 10.838:11.004"
    old = ACT_SLOW + "\n(act_clock v) r ---:--- f 10.838:11.004"
    values = flow.figures(changed_report(tmp_path, old, lines))
    assert values["act_arrival_slow_ns"] == pytest.approx(0.990, abs=1e-9)


@pytest.mark.parametrize("new, message", [
    ("(act_clock ^) r ---:--- f 0.978:1.279", "act has no rise on a rising clock edge"),
    ("(act_clock ^) r 0.978:1.279", "can't read"),
])
def test_act_without_a_rise_fails(tmp_path, new, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.figures(changed_report(tmp_path, ACT_SLOW, new))


@pytest.mark.parametrize("arrival, skew", [("0.977", -0.001), ("0.979", 0.001)])
def test_group_skew_just_either_side_of_act(tmp_path, arrival, skew):
    # wr's latest arrival is its rise; 0.978 is act's rise
    values = flow.figures(changed_report(tmp_path, "(clk ^) r 0.692:0.764 f 0.684:0.756",
                                         f"(clk ^) r 0.692:{arrival} f 0.684:0.756"))
    assert values["skew_wr_slow_ns"] == pytest.approx(skew, abs=1e-9)
    assert values["skew_ra_slow_ns"] == pytest.approx(0.781 - 0.978, abs=1e-9)


def test_group_takes_the_latest_port_whatever_its_place(tmp_path):
    # wd[0] is the first port of its group and its fall is the latest arrival
    values = flow.figures(changed_report(tmp_path, "(clk ^) r 0.670:0.741 f 0.671:0.742",
                                         "(clk ^) r 0.670:0.741 f 0.671:0.812"))
    assert values["skew_wd_slow_ns"] == pytest.approx(0.812 - 0.978, abs=1e-9)


def test_port_without_a_fall_fails(tmp_path):
    with pytest.raises(flow.FlowError, match=r"wr has no rise and fall"):
        flow.figures(changed_report(tmp_path, "(clk ^) r 0.692:0.764 f 0.684:0.756", "(clk ^) r 0.692:0.764 f ---:---"))


def test_port_launched_by_another_clock_fails(tmp_path):
    with pytest.raises(flow.FlowError, match=r"wr has no rise and fall from the rising edge of clk"):
        flow.figures(changed_report(tmp_path, "(clk ^) r 0.692:0.764 f 0.684:0.756", "(clk v) r 0.692:0.764 f 0.684:0.756"))


@pytest.mark.parametrize("old, new, setup, hold", [
    ("worst slack max 0.231", "worst slack max -0.001", -0.001, 0.405),
    ("worst slack min 0.405", "worst slack min -0.001", 0.231, -0.001),
    ("worst slack max 0.231", "worst slack max 0.000", 0.0, 0.405),
])
def test_slacks_keep_their_sign_and_kind(tmp_path, old, new, setup, hold):
    values = flow.figures(changed_report(tmp_path, old, new))
    assert values["setup_slack_slow_ns"] == pytest.approx(setup, abs=1e-9)
    assert values["hold_slack_slow_ns"] == pytest.approx(hold, abs=1e-9)


def test_report_of_both_corners_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="not the report of the slow corner alone"):
        flow.figures(changed_report(tmp_path, "corner slow", "corner slow\ncorner fast"))


def test_report_of_no_corner_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="not the report of the slow corner alone"):
        flow.figures(changed_report(tmp_path, "corner slow\n", ""))


@pytest.mark.parametrize("log, count", [
    ("[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0199]   Number of violations = 1.\n", 1),
    ("[INFO DRT-0199]   Number of violations = 1.\n[INFO DRT-0199]   Number of violations = 0.\n", 0),
])
def test_violations_are_those_of_the_last_iteration_in_either_order(tmp_path, log, count):
    path = tmp_path / "route.log"
    path.write_text(log)
    assert flow.route_violations(path) == count


def test_garbled_violation_count_fails(tmp_path):
    path = tmp_path / "route.log"
    path.write_text("[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0199]   Number of violations = I.\n")
    with pytest.raises(flow.FlowError, match="can't read"):
        flow.route_violations(path)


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


def test_finished_flow_prints_its_figures(tmp_path, monkeypatch, capsys):
    # the flow is faked by a script that leaves the case reports where run.sh would
    work = tmp_path / "orfs"
    work_folder(work)
    script = tmp_path / "run.sh"
    script.write_text("exit 0\n")
    monkeypatch.setattr(flow, "SCRIPT", script)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    flow.main()
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("flow took ")
    assert lines[1:] == [
        "route_violations = 3",
        "setup_slack_slow_ns = 0.231", "hold_slack_slow_ns = 0.405", "act_arrival_slow_ns = 0.978",
        "skew_ra_slow_ns = -0.197", "skew_wr_slow_ns = -0.214", "skew_wd_slow_ns = -0.216",
        "setup_slack_fast_ns = -0.012", "hold_slack_fast_ns = 0.141", "act_arrival_fast_ns = 0.412",
        "skew_ra_fast_ns = -0.085", "skew_wr_fast_ns = -0.061", "skew_wd_fast_ns = 0.012",
    ]
