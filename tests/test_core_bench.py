import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import core  # noqa: E402

SHAPES = "".join(f"tap shape {j}: {j * 1e-11 - 2e-11} s\nclock shape {j}: {j * 2e-11 - 4e-11} s\n" for j in range(5))


def test_shapes_become_csparam_lines():
    lines = core.shapes("lock search: vcn 1 V\n" + SHAPES).splitlines()
    assert len(lines) == 10
    assert lines[0] == ".csparam tap_shape_0=-2e-11"
    assert lines[5] == ".csparam clock_shape_0=-4e-11"


def test_missing_shape_fails():
    with pytest.raises(core.BenchError, match="clock 4"):
        core.shapes(SHAPES.replace("clock shape 4", "clock shap 4"))


def test_missing_figure_fails():
    with pytest.raises(core.BenchError, match="history_ps"):
        core.figures("latch_sigma_ps = 12.5\nhistory_ps = \n", ["latch_sigma_ps", "history_ps"], "the latch deck")


def test_figures_are_read():
    assert core.figures("bin_ps = 312.5\n", ["bin_ps"], "the line deck") == {"bin_ps": 312.5}


def test_latch_header_moves_the_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=1\n.option seed=7 \n.temp 27\n")
    moved = Path(core.latch_header(str(header), tmp_path, 7)).read_text()
    assert ".option seed=100007" in moved
    assert ".temp 27" in moved


def test_latch_header_without_mismatch_is_the_header(tmp_path):
    assert core.latch_header("header.spice", tmp_path, None) == "header.spice"


def test_header_without_seed_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=1\n")
    with pytest.raises(core.BenchError, match="seed"):
        core.latch_header(str(header), tmp_path, 3)


def test_compose_puts_the_corner_after_the_title(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include $ROOT/cells/bias_gen.spice\nv1 a 0 1\n.end\n")
    lines = core.compose(deck, "h.spice", "n.spice").splitlines()
    assert lines[:3] == ["title line", ".include h.spice", ".include n.spice"]
    assert lines[3] == f".include {core.ROOT}/cells/bias_gen.spice"
