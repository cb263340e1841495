import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import slice_row as sr  # noqa: E402

LONE = """.subckt tdc_slice in out clk q vcn vcp vdd vss
Cw0 in vss 1e-15
Cw1 out vss 2e-15
Cw2 in out 0.5e-15
Cw3 xunit_mid vss 0.25e-15
Cw4 clk vss 1.5e-15
Cw5 q xunit_mid 0.125e-15
.ends
"""


def test_net_capacitance_counts_coupling_on_both_nets():
    total = sr.net_capacitance(LONE)
    assert total["in"] == pytest.approx(1.5e-15)
    assert total["out"] == pytest.approx(2.5e-15)
    assert total["xunit_mid"] == pytest.approx(0.375e-15)
    assert total["vss"] == pytest.approx(4.75e-15)


def test_net_capacitance_sums_the_pieces_of_a_net():
    total = sr.net_capacitance("Cw0 t8 vss 1e-15\nCw1 t8__a_1_2t3 vss 2e-15\nRw0 t8 t8__a_1_2t3 4\n")
    assert total == {"t8": pytest.approx(3e-15), "vss": pytest.approx(3e-15)}


def tables(middle_mid=0.5e-15, core_mid=0.75e-15):
    lone = sr.net_capacitance(LONE)
    row = {"x1_xunit_mid": middle_mid, "clk1": 1e-15, "q1": 2e-15, "b": 4e-15, "c": 5e-15}
    core = {f"xs{sr.CORE_SLICE}_xunit_mid": core_mid, f"q{sr.CORE_SLICE}": 3e-15,
            f"t{sr.CORE_SLICE - 1}": 6e-15, f"t{sr.CORE_SLICE}": 7e-15}
    return lone, row, core


def test_compare_sets_each_net_against_its_place_in_the_row_and_the_core():
    found = {name: values for name, *values in sr.compare(*tables())}
    assert found["xunit_mid"] == pytest.approx([0.375e-15, 0.5e-15, 0.75e-15])
    assert found["clk"][:2] == pytest.approx([1.5e-15, 1e-15]) and found["clk"][2] is None
    assert found["tap before"] == pytest.approx([3.5e-15, 4e-15, 6e-15])
    assert found["tap after"] == pytest.approx([3.5e-15, 5e-15, 7e-15])
    assert "vss" not in found and "in" not in found


def test_compare_refuses_a_missing_net():
    lone, row, core = tables()
    del row["b"]
    with pytest.raises(ValueError, match="'b'"):
        sr.compare(lone, row, core)
