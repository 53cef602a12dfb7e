"""Sequencer flow bench parsing"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "flow" / "bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# Counts from the routed sequencer with one flip-flop moved 4 um and one net's wire deleted
FAULT_COUNTS = {"drc": 10, "antenna": 0, "unrouted": 1, "open": 4}


def case(name):
    return (CASES / name).read_text()


def test_slow_corner_report():
    assert bench.parse_slack(case("flow_slack_slow.log"), "slow") == {
        "setup": 38.3865, "hold": 0.3793}


def test_fast_corner_report():
    assert bench.parse_slack(case("flow_slack_fast.log"), "fast") == {
        "setup": 39.1766, "hold": 0.1237}


def test_negative_slack_keeps_its_sign():
    text = case("flow_slack_slow.log").replace("slack slow hold 0.3793", "slack slow hold -0.0420")
    assert bench.parse_slack(text, "slow")["hold"] == -0.042


def test_report_of_the_other_corner_fails():
    with pytest.raises(bench.BenchError, match="corner fast"):
        bench.parse_slack(case("flow_slack_fast.log"), "slow")


def test_worst_slack_comes_from_each_kind_separately():
    slow = bench.parse_slack(case("flow_slack_slow.log"), "slow")
    fast = bench.parse_slack(case("flow_slack_fast.log"), "fast")
    counts = {"drc": 0, "antenna": 0, "unrouted": 0, "open": 0}
    result = bench.figures({"slow": slow, "fast": fast}, counts)
    assert result == {"setup_slack_ns": 38.3865, "hold_slack_ns": 0.1237, "violations": 0}
    assert bench.figures({"fast": fast, "slow": slow}, counts) == result


@pytest.mark.parametrize("slow_setup, fast_setup", [(-0.25, 1.5), (1.5, -0.25)])
def test_negative_setup_wins_from_either_corner(slow_setup, fast_setup):
    slacks = {"slow": {"setup": slow_setup, "hold": 0.3},
              "fast": {"setup": fast_setup, "hold": 0.2}}
    counts = {"drc": 0, "antenna": 0, "unrouted": 0, "open": 0}
    result = bench.figures(slacks, counts)
    assert result["setup_slack_ns"] == -0.25
    assert result["hold_slack_ns"] == 0.2


@pytest.mark.parametrize("slow_hold, fast_hold", [(-0.04, 0.12), (0.12, -0.04)])
def test_negative_hold_wins_from_either_corner(slow_hold, fast_hold):
    slacks = {"slow": {"setup": 38.0, "hold": slow_hold},
              "fast": {"setup": 39.0, "hold": fast_hold}}
    counts = {"drc": 0, "antenna": 0, "unrouted": 0, "open": 0}
    assert bench.figures(slacks, counts)["hold_slack_ns"] == -0.04


def test_missing_corner_fails():
    slow = bench.parse_slack(case("flow_slack_slow.log"), "slow")
    counts = {"drc": 0, "antenna": 0, "unrouted": 0, "open": 0}
    with pytest.raises(bench.BenchError, match="fast"):
        bench.figures({"slow": slow}, counts)


def test_missing_hold_line_fails():
    text = case("flow_slack_slow.log").replace("slack slow hold 0.3793\n", "")
    with pytest.raises(bench.BenchError, match="hold"):
        bench.parse_slack(text, "slow")


@pytest.mark.parametrize("line", [
    "slack slow hold 0.3793 ns",
    "slack slow hold nan",
    "slack slow hold",
    "slack slow hold INF",
])
def test_garbled_slack_line_fails(line):
    text = case("flow_slack_slow.log").replace("slack slow hold 0.3793", line)
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.parse_slack(text, "slow")


def test_slack_printed_twice_fails():
    text = case("flow_slack_slow.log") + "slack slow setup 40.0\n"
    with pytest.raises(bench.BenchError, match="twice"):
        bench.parse_slack(text, "slow")


def test_empty_slack_report_fails():
    with pytest.raises(bench.BenchError, match="lacks"):
        bench.parse_slack("", "slow")


def test_fault_counts():
    counts = bench.parse_counts(case("flow_violations_fault.log"))
    assert counts == FAULT_COUNTS
    slacks = {"slow": {"setup": 38.0, "hold": 0.3}, "fast": {"setup": 39.0, "hold": 0.1}}
    assert bench.figures(slacks, counts)["violations"] == 15


def test_missing_count_fails():
    text = case("flow_violations_fault.log").replace("count unrouted 1\n", "")
    with pytest.raises(bench.BenchError, match="unrouted"):
        bench.parse_counts(text)


@pytest.mark.parametrize("line", ["count drc -1", "count drc 10.5", "count drc"])
def test_garbled_count_fails(line):
    text = case("flow_violations_fault.log").replace("count drc 10", line)
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.parse_counts(text)


def test_unknown_count_fails():
    text = case("flow_violations_fault.log") + "count shorts 2\n"
    with pytest.raises(bench.BenchError, match="unknown"):
        bench.parse_counts(text)


def test_failing_command_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="exited with 1"):
        bench.run(["false"], tmp_path / "false.log")
