import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import core  # noqa: E402
import model_bench  # noqa: E402

TRIM_LOG = """lock search: vcn 1.068 V, 32 units 10.9943 ns
lock search: vcn 1.0923 V, 32 units 10.5544 ns
lock search: vcn 1.13119 V, tap 32 still low, 32 units over 11.5 ns
lock search: vcn 1.13119 V, 32 units 10.0004 ns
vcn_lock_v = 1.13119
vcp_lock_v = 0.762046
table: vcn 1.15619 V, 32 units 9.5 ns
"""


def test_table_points_are_read_in_vcn_order():
    points = model_bench.table_points(TRIM_LOG, 32)
    assert [vcn for vcn, _ in points] == [1.068, 1.0923, 1.13119, 1.15619]
    assert points[2] == (1.13119, 10.0004)


def test_lower_bound_points_stay_out_of_the_table():
    points = dict(model_bench.table_points(TRIM_LOG, 32))
    assert 11.5 not in points.values()


def test_one_point_is_no_table():
    with pytest.raises(core.BenchError, match="1 table points of 32 units"):
        model_bench.table_points("lock search: vcn 0.996 V, 32 units 9.9968 ns\n", 32)


def test_line_points_are_told_from_chain_points():
    log = TRIM_LOG + "lock search: vcn 1.0 V, 16 units 5.1 ns\nlock search: vcn 1.02 V, 16 units 4.9 ns\n"
    assert model_bench.table_points(log, 16) == [(1.0, 5.1), (1.02, 4.9)]
    assert len(model_bench.table_points(log, 32)) == 4


def test_delay_table_is_per_unit():
    table = model_bench.delay_table([(1.0, 5.0), (1.02, 4.8)], 16)
    assert table.unit_ps(1.0) == pytest.approx(312.5)


def test_garbled_point_is_not_read():
    garbled = "lock search: vcn 0.996 V, 32 units 9.99x68 ns\ntable: vcn 1.021 V, 32 units 9.12267 ns\n"
    with pytest.raises(core.BenchError, match="1 table points of 32 units"):
        model_bench.table_points(garbled, 32)


def test_missing_lock_figure_fails():
    with pytest.raises(core.BenchError, match="vcp_lock_v"):
        core.figures(TRIM_LOG.replace("vcp_lock_v", "vcp_lock"), ["vcn_lock_v", "vcp_lock_v"], "the trim deck")


def test_garbled_figure_fails():
    with pytest.raises(core.BenchError, match="jitter_ps"):
        core.figures("jitter_stage_ps = 2.1\njitter_ps = nan ps\n", ["jitter_stage_ps", "jitter_ps"], "the noise deck")
