# ============================================================================
# tests/test_flow_run.py  figures read from the flow's timing and route reports
# ============================================================================

import json
import pathlib

import pytest

from flow import run

CASES = pathlib.Path(__file__).parent / "cases" / "flow"


def path_text(slack):
    verdict = "VIOLATED" if slack < 0 else "MET"
    return ("Startpoint: en$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)\n"
            "Endpoint: pch_b (output port clocked by clk)\n"
            "                                        1.0000   data required time\n"
            f"                                       {slack:8.4f}   slack ({verdict})\n\n")


def report(corner, setup, hold):
    text = f"corner {corner}\n== setup\n"
    text += "".join(path_text(slack) for slack in setup)
    text += "== hold\n"
    text += "".join(path_text(slack) for slack in hold)
    return text


ROUTE = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}


# ----------------------------------------------------------------------------
# timing reports
# ----------------------------------------------------------------------------
def test_known_report_gives_its_worst_slacks():
    slacks = run.read_report(CASES / "slow.rpt", "slow")
    assert slacks == {"setup": -1.1059, "hold": 0.5876}


@pytest.mark.parametrize("setup, hold", [([0.5, -0.2], [1.25, 0.75]), ([-0.2, 0.5], [0.75, 1.25])])
def test_worst_of_several_slacks_in_either_order(setup, hold):
    slacks = run.worst_slacks(report("fast", setup, hold), "fast")
    assert slacks == {"setup": -0.2, "hold": 0.75}


def test_missing_report_fails(tmp_path):
    with pytest.raises(run.FlowError, match="no slow timing report"):
        run.read_report(tmp_path / "slow.rpt", "slow")


def test_garbled_slack_fails():
    text = report("slow", [0.5], [0.3]).replace("0.5000   slack", "0.5O00   slack")
    with pytest.raises(run.FlowError, match="unreadable slack"):
        run.worst_slacks(text, "slow")


def test_truncated_report_fails():
    text = (CASES / "slow.rpt").read_text()
    with pytest.raises(run.FlowError, match="no hold section"):
        run.worst_slacks(text[:text.index("== hold")], "slow")


def test_section_without_paths_fails():
    text = "corner slow\n== setup\nNo paths found.\n== hold\n" + path_text(0.3)
    with pytest.raises(run.FlowError, match="no setup path"):
        run.worst_slacks(text, "slow")


def test_report_of_another_corner_fails():
    with pytest.raises(run.FlowError, match="does not name its corner"):
        run.worst_slacks(report("fast", [0.5], [0.3]), "slow")


def test_slack_against_its_verdict_fails():
    text = report("slow", [-0.5], [0.3]).replace("slack (VIOLATED)", "slack (MET)")
    with pytest.raises(run.FlowError, match="disagree"):
        run.worst_slacks(text, "slow")


def test_unbounded_slack_fails():
    text = report("slow", [0.5], [0.3]).replace("  0.5000   slack", "     INF   slack")
    with pytest.raises(run.FlowError, match="unreadable slack"):
        run.worst_slacks(text, "slow")


# ----------------------------------------------------------------------------
# route metrics
# ----------------------------------------------------------------------------
def test_known_route_metrics_give_no_violation():
    assert run.route_violations((CASES / "route.json").read_text()) == 0


def test_route_counts_add_up():
    metrics = ROUTE | {"detailedroute__route__drc_errors": 3,
                       "detailedroute__antenna__violating__nets": 2}
    assert run.route_violations(json.dumps(metrics)) == 5


@pytest.mark.parametrize("name", sorted(ROUTE))
def test_missing_route_count_fails(name):
    metrics = {key: value for key, value in ROUTE.items() if key != name}
    with pytest.raises(run.FlowError, match=name):
        run.route_violations(json.dumps(metrics))


@pytest.mark.parametrize("value", ["0", 1.5, True, -1, None])
def test_unreadable_route_count_fails(value):
    metrics = ROUTE | {"detailedroute__route__drc_errors": value}
    with pytest.raises(run.FlowError, match="unreadable"):
        run.route_violations(json.dumps(metrics))


def test_garbled_route_metrics_fail():
    text = (CASES / "route.json").read_text()
    with pytest.raises(run.FlowError, match="unreadable route metrics"):
        run.route_violations(text[:len(text) // 2])


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------
def test_figure_lines():
    slacks = {"slow": {"setup": -1.1059, "hold": 0.5876}, "fast": {"setup": 0.2875, "hold": 1.2058}}
    assert run.figure_lines(slacks, 0) == [
        "setup_slack_slow_ns = -1.1059",
        "hold_slack_slow_ns = 0.5876",
        "setup_slack_fast_ns = 0.2875",
        "hold_slack_fast_ns = 1.2058",
        "route_violations = 0",
    ]


# ----------------------------------------------------------------------------
# work folder
# ----------------------------------------------------------------------------
def test_work_folder_follows_argument_then_signoff_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    assert run.work_folder(["run.py", str(tmp_path / "given")]) == tmp_path / "given"
    assert run.work_folder(["run.py"]) == tmp_path / "signoff"
    monkeypatch.delenv("SIGNOFF_DIR")
    assert run.work_folder(["run.py"]) == run.ROOT / "build" / "flow"


def test_work_folder_among_sources_is_refused():
    assert run.main(["run.py", str(run.ROOT / "flow" / "work")]) == 2
    assert not (run.ROOT / "flow" / "work").exists()
