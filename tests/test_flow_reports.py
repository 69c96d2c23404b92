import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import flow  # noqa: E402


def slack_report(values):
    return "\n".join(
        f"{corner} {side}_slack_ns {value}" for corner, sides in values.items() for side, value in sides.items()
    )


BASE = {
    "slow_hot": {"setup": 2.8733, "hold": 0.3102},
    "slow_cold": {"setup": 1.3625, "hold": 0.1743},
    "fast_cold": {"setup": 7.7976, "hold": 0.1045},
    "fast_hot": {"setup": 7.8533, "hold": 0.1260},
}


def test_slack_read_back():
    slack = flow.corner_slack(slack_report(BASE))
    assert slack["slow_cold"]["setup"] == pytest.approx(1.3625)
    assert slack["fast_cold"]["hold"] == pytest.approx(0.1045)
    assert flow.worst(slack, "setup") == (pytest.approx(1.3625), "slow_cold")
    assert flow.worst(slack, "hold") == (pytest.approx(0.1045), "fast_cold")


@pytest.mark.parametrize("slow, fast", [(-0.25, 0.40), (0.40, -0.25)])
def test_worst_of_slow_and_fast_in_both_orders(slow, fast):
    values = {corner: dict(sides) for corner, sides in BASE.items()}
    values["slow_hot"]["setup"] = slow
    values["fast_hot"]["setup"] = fast
    values["slow_hot"]["hold"] = fast
    values["fast_hot"]["hold"] = slow
    slack = flow.corner_slack(slack_report(values))
    setup, setup_corner = flow.worst(slack, "setup")
    hold, hold_corner = flow.worst(slack, "hold")
    assert setup == pytest.approx(-0.25)
    assert hold == pytest.approx(-0.25)
    assert setup_corner == ("slow_hot" if slow < fast else "fast_hot")
    assert hold_corner == ("fast_hot" if slow < fast else "slow_hot")


def test_missing_corner_fails():
    values = {corner: sides for corner, sides in BASE.items() if corner != "fast_cold"}
    with pytest.raises(flow.BenchError, match="fast_cold"):
        flow.corner_slack(slack_report(values))


def test_missing_hold_line_fails():
    text = "\n".join(line for line in slack_report(BASE).splitlines() if line != "slow_hot hold_slack_ns 0.3102")
    with pytest.raises(flow.BenchError, match="no hold slack for corner slow_hot"):
        flow.corner_slack(text)


def test_empty_report_fails():
    with pytest.raises(flow.BenchError):
        flow.corner_slack("")


@pytest.mark.parametrize("garbled", ["0.3l02", "nan", "inf", ""])
def test_garbled_slack_fails(garbled):
    text = slack_report(BASE).replace("slow_hot hold_slack_ns 0.3102", f"slow_hot hold_slack_ns {garbled}")
    with pytest.raises(flow.BenchError):
        flow.corner_slack(text)


def test_unknown_corner_fails():
    text = slack_report(BASE) + "\nnokit setup_slack_ns 1.0\nnokit hold_slack_ns 1.0"
    with pytest.raises(flow.BenchError, match="unknown corners"):
        flow.corner_slack(text)


def test_repeated_line_fails():
    text = slack_report(BASE) + "\nslow_hot setup_slack_ns -5.0"
    with pytest.raises(flow.BenchError, match="twice"):
        flow.corner_slack(text)


def test_setup_check_counts_warnings():
    text = (
        "Warning: There are 2 input ports missing set_input_delay.\n  pherr\n  vlo\n"
        "Warning: There are 1 unconstrained endpoints.\n  x/D\nend of check_setup\n"
    )
    assert flow.setup_check_warnings(text) == 2
    assert flow.setup_check_warnings("end of check_setup\n") == 0


@pytest.mark.parametrize("text", ["", "Warning: There are 1 unconstrained endpoints.\n"])
def test_setup_check_without_marker_fails(text):
    with pytest.raises(flow.BenchError, match="end marker"):
        flow.setup_check_warnings(text)


def test_metric_read_back():
    metrics = {flow.ROUTE_KEY: 3, "finish__design__core__area": 15089.5}
    assert flow.metric(metrics, flow.ROUTE_KEY, "route") == 3
    assert flow.metric(metrics, "finish__design__core__area", "final") == pytest.approx(15089.5)


@pytest.mark.parametrize("metrics", [{}, {flow.ROUTE_KEY: "N/A"}, {flow.ROUTE_KEY: None}, {flow.ROUTE_KEY: True}])
def test_missing_or_garbled_metric_fails(metrics):
    with pytest.raises(flow.BenchError):
        flow.metric(metrics, flow.ROUTE_KEY, "route")


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(flow.BenchError, match="missing"):
        flow.read_text(tmp_path / "6_corner_slack.rpt")
    broken = tmp_path / "6_report.json"
    broken.write_text("{ not json")
    with pytest.raises(flow.BenchError):
        flow.read_json(broken)
