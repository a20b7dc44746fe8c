import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def report(corner, setup, hold, clean=1):
    return f"corner {corner}\nsetup_slack_ns {setup}\nhold_slack_ns {hold}\nconstraints_clean {clean}\n"


def slacks(setup, hold):
    return {"setup_slack_ns": setup, "hold_slack_ns": hold}


def test_reads_both_corner_reports():
    slow = flow.parse_timing_report((CASES / "flow_timing_slow.txt").read_text(), "slow")
    fast = flow.parse_timing_report((CASES / "flow_timing_fast.txt").read_text(), "fast")
    assert slow == slacks(5.0734, 1.4539)
    assert fast == slacks(5.4378, 0.4861)
    assert flow.worst_slacks({"slow": slow, "fast": fast}) == slacks(5.0734, 0.4861)


@pytest.mark.parametrize("slow, fast, worst", [
    (slacks(1.5, 0.9), slacks(3.0, 0.9), slacks(1.5, 0.9)),
    (slacks(3.0, 0.9), slacks(1.5, 0.9), slacks(1.5, 0.9)),
    (slacks(2.0, 0.2), slacks(2.0, 0.7), slacks(2.0, 0.2)),
    (slacks(2.0, 0.7), slacks(2.0, 0.2), slacks(2.0, 0.2)),
    (slacks(-0.4, 0.3), slacks(0.8, -0.1), slacks(-0.4, -0.1)),
])
def test_worst_slack_takes_the_smaller_corner(slow, fast, worst):
    assert flow.worst_slacks({"slow": slow, "fast": fast}) == worst
    assert flow.worst_slacks({"fast": fast, "slow": slow}) == worst


def test_negative_slack_is_kept_with_its_sign():
    assert flow.parse_timing_report(report("fast", "0.250", "-0.031"), "fast") == slacks(0.25, -0.031)


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError, match="fast"):
        flow.worst_slacks({"slow": slacks(1.0, 1.0)})
    with pytest.raises(flow.FlowError):
        flow.worst_slacks({})


def test_unknown_corner_fails():
    with pytest.raises(flow.FlowError, match="typical"):
        flow.worst_slacks({"slow": slacks(1.0, 1.0), "fast": slacks(1.0, 1.0), "typical": slacks(0.1, 0.1)})


@pytest.mark.parametrize("text", [
    "",
    "corner slow\nsetup_slack_ns 1.0\nconstraints_clean 1\n",
    report("slow", "1.0", "abc"),
    report("slow", "1.0", "0.5") + "hold_slack_ns 0.4\n",
    report("slow", "1.0", "0.5") + "route_violations 0\n",
    "corner slow\nsetup_slack_ns = 1.0\nhold_slack_ns 0.5\nconstraints_clean 1\n",
    report("slow", "nan", "0.5"),
    report("slow", "1000000000000000019884624838656.0000", "0.5"),
    report("slow", "1.0", "0.5", clean=0),
    report("fast", "1.0", "0.5"),
])
def test_garbled_timing_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_timing_report(text, "slow")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.read_text(tmp_path / "slow.txt")


def test_route_count_is_the_last_run():
    log = (CASES / "flow_route.log").read_text()
    drc = (CASES / "flow_drc.rpt").read_text()
    assert flow.route_violations(log, drc) == 3


def test_clean_route_has_an_empty_report():
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0198] Complete detail routing.\n"
    assert flow.route_violations(log, "") == 0


def test_route_count_disagreeing_with_report_fails():
    log = (CASES / "flow_route.log").read_text()
    with pytest.raises(flow.FlowError, match="lists 0"):
        flow.route_violations(log, "")


def test_unfinished_route_fails():
    log = (CASES / "flow_route.log").read_text()
    unfinished = log[:log.rindex("[INFO DRT-0198]")]
    with pytest.raises(flow.FlowError, match="finished"):
        flow.route_violations(unfinished, (CASES / "flow_drc.rpt").read_text())


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_figures_print_one_line_each():
    lines = flow.format_figures({"route_violations": 2, "setup_slack_ns": 5.0734, "hold_slack_ns": -0.0306})
    assert lines == ["route_violations = 2", "setup_slack_ns = 5.073", "hold_slack_ns = -0.031"]


def test_failing_tool_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="exited with 3"):
        flow.run(["sh", "-c", "exit 3"], tmp_path / "tool.log", 10)


def test_hung_tool_times_out(tmp_path):
    with pytest.raises(flow.FlowError, match="timed out"):
        flow.run(["sleep", "30"], tmp_path / "tool.log", 0.2)


def test_bench_without_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main(["--work", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "FLOW_HOME" in captured.err
