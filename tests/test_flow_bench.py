import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402

REPORT = "corner slow: setup 1.9621 ns, hold 0.2649 ns\ncorner fast: setup 2.5000 ns, hold 0.1950 ns\n" \
         "antenna violations: 0 nets\n"
ROUTE_LOG = "[INFO DRT-0199]   Number of violations = 17.\n...\n[INFO DRT-0199]   Number of violations = 2.\n"
SDC = "create_clock -name ref -period 10.0000 [get_ports {clk}]\nset_timing_derate -early 0.9500\n" \
      "set_timing_derate -late 1.0500\n"


# CORNER REPORT
def test_worst_slacks_are_read():
    setup, hold, by_corner = flow.corner_slacks(REPORT)
    assert (setup, hold) == (1.9621, 0.195)
    assert by_corner["slow"] == (1.9621, 0.2649)


def test_worst_is_picked_in_either_order():
    swapped = "corner slow: setup -0.3000 ns, hold 0.0400 ns\ncorner fast: setup 0.7000 ns, hold -0.0200 ns\n"
    assert flow.corner_slacks(swapped)[:2] == (-0.3, -0.02)
    reordered = "corner fast: setup -0.3000 ns, hold 0.0400 ns\ncorner slow: setup 0.7000 ns, hold -0.0200 ns\n"
    assert flow.corner_slacks(reordered)[:2] == (-0.3, -0.02)


def test_missing_corner_fails():
    with pytest.raises(flow.BenchError, match="fast"):
        flow.corner_slacks("corner slow: setup 1.0 ns, hold 0.1 ns\n")


def test_garbled_corner_line_fails():
    with pytest.raises(flow.BenchError, match="does not parse"):
        flow.corner_slacks(REPORT + "corner typical: setup n/a ns, hold 0.1 ns\n")


def test_repeated_corner_fails():
    with pytest.raises(flow.BenchError, match="twice"):
        flow.corner_slacks(REPORT + "corner slow: setup 1.0 ns, hold 0.1 ns\n")


def test_antenna_count():
    assert flow.antenna_violations(REPORT.replace(": 0 nets", ": 3 nets")) == 3
    with pytest.raises(flow.BenchError):
        flow.antenna_violations("corner slow: setup 1.0 ns, hold 0.1 ns\n")


# ROUTING LOG
def test_last_routing_pass_counts():
    assert flow.route_violations(ROUTE_LOG) == 2


def test_routing_log_without_count_fails():
    with pytest.raises(flow.BenchError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


# DERATE
def test_derate_is_read_back():
    assert flow.derate_pct(SDC) == pytest.approx(5.0)


def test_smaller_derate_counts_in_either_order():
    assert flow.derate_pct(SDC.replace("0.9500", "0.9700")) == pytest.approx(3.0)
    assert flow.derate_pct(SDC.replace("1.0500", "1.0200")) == pytest.approx(2.0)


def test_missing_late_derate_fails():
    with pytest.raises(flow.BenchError, match="early or a late"):
        flow.derate_pct(SDC.replace("set_timing_derate -late 1.0500\n", ""))


def test_garbled_derate_fails():
    with pytest.raises(flow.BenchError):
        flow.derate_pct(SDC.replace("-late 1.0500", "-late"))


# WHOLE READ
def write_work(tmp_path, metrics=None):
    for folder in ("reports", "logs", "results"):
        (tmp_path / folder / flow.STAGE).mkdir(parents=True)
    (tmp_path / "reports" / flow.STAGE / "6_corners.rpt").write_text(REPORT)
    (tmp_path / "logs" / flow.STAGE / "5_2_route.log").write_text(ROUTE_LOG)
    (tmp_path / "results" / flow.STAGE / "6_final.sdc").write_text(SDC)
    metrics = metrics or {"finish__timing__setup__ws": 1.9621, "finish__timing__hold__ws": 0.195}
    (tmp_path / "logs" / flow.STAGE / "6_report.json").write_text(json.dumps(metrics))


def test_figures_of_a_finished_flow(tmp_path):
    write_work(tmp_path)
    values, _ = flow.figures(tmp_path)
    assert values == {"setup_slack_ns": 1.9621, "hold_slack_ns": 0.195, "violations": 2,
                      "derate_pct": pytest.approx(5.0)}


def test_metrics_that_disagree_fail(tmp_path):
    write_work(tmp_path, {"finish__timing__setup__ws": 1.9621, "finish__timing__hold__ws": 0.39})
    with pytest.raises(flow.BenchError, match="hold"):
        flow.figures(tmp_path)


def test_missing_report_fails(tmp_path):
    write_work(tmp_path)
    (tmp_path / "reports" / flow.STAGE / "6_corners.rpt").unlink()
    with pytest.raises(flow.BenchError, match="missing"):
        flow.figures(tmp_path)
