import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import plots  # noqa: E402

CASES = ROOT / "tests" / "cases"
DECK = "* run at ss, 1.62 V, -40 C\n.param MC_MM_SWITCH=0\n.temp -40\n.param vdd=1.62\n.include cells.spice\n"


def sweep_log(*points):
    lines = ["lock search: vcn 1.068 V, 32 units 10.0067 ns", "vcn_lock_v = 1.068", "lock_e0 = 1.5e-09"]
    lines += [f"sweep_t0            =  1.3{k}e-09\n" + line for k, line in enumerate(points)]
    return "\n".join(lines + ["Total elapsed time (seconds) = 86.895"]) + "\n"


SLOW = "point: vcn 0.6 V, vcp 1.22044 V, tap 32 still low at 40 ns"
MIDDLE = "point: vcn 0.625 V, vcp 1.1875 V, unit 1187.25 ps"
FAST = "point: vcn 1.62 V, vcp 0.1255 V, unit 2.0215e+02 ps"


# RUN CONDITIONS
def test_conditions_of_a_run():
    assert plots.run_conditions(DECK) == ("ss, 1.62 V, -40 C", 1.62)


@pytest.mark.parametrize("drop", ["* run at", ".param vdd"])
def test_conditions_missing(drop):
    deck = "\n".join(line for line in DECK.splitlines() if not line.startswith(drop))
    with pytest.raises(plots.PlotError):
        plots.run_conditions(deck)


# UNIT DELAY SWEEP
def test_sweep_known_answer():
    points = plots.sweep_points(sweep_log(SLOW, MIDDLE, FAST), 1.62)
    assert points == [(0.6, 1.22044, None), (0.625, 1.1875, 1187.25), (1.62, 0.1255, 202.15)]


@pytest.mark.parametrize("line", [
    "point: vcn 0.65 V, vcp 1.1 V, unit ps",
    "point: vcn 0.65 V, vcp V, unit 800 ps",
    "point: vcn 0.65 V, vcp 1.1 V, unit 800 ns",
    "point: vcn 0.65 V, vcp 1.1 V, tap 32 still low",
])
def test_sweep_garbled_line(line):
    with pytest.raises(plots.PlotError, match="garbled"):
        plots.sweep_points(sweep_log(SLOW, MIDDLE, line, FAST), 1.62)


def test_sweep_cut_short():
    with pytest.raises(plots.PlotError, match="short of the supply"):
        plots.sweep_points(sweep_log(SLOW, MIDDLE), 1.62)


def test_sweep_out_of_order():
    with pytest.raises(plots.PlotError, match="rising order"):
        plots.sweep_points(sweep_log(MIDDLE, SLOW, FAST), 1.62)


def test_sweep_without_points():
    with pytest.raises(plots.PlotError, match="no sweep point"):
        plots.sweep_points(sweep_log(), 1.62)
    with pytest.raises(plots.PlotError, match="switched at no"):
        plots.sweep_points(sweep_log(SLOW, "point: vcn 1.62 V, vcp 0.1 V, tap 32 still low at 40 ns"), 1.62)


def test_sweep_from_run_folder(tmp_path):
    folder = tmp_path / "spec" / "unit_delay" / "slow_cold"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(DECK)
    with pytest.raises(plots.PlotError, match="run.log is missing"):
        plots.read_sweep(tmp_path, "slow_cold")
    (folder / "run.log").write_text(sweep_log(SLOW, MIDDLE, FAST))
    conditions, points = plots.read_sweep(tmp_path, "slow_cold")
    assert conditions == "ss, 1.62 V, -40 C"
    assert [unit for _, _, unit in points] == [None, 1187.25, 202.15]
    with pytest.raises(plots.PlotError, match="no run of unit_delay at fast_hot"):
        plots.read_sweep(tmp_path, "fast_hot")


# LOCK TRANSIENT
def wave_text(rows, header=" time            v(vcn)          v(vcp)          v(en)           v(ready)"):
    return "\n".join([header] + [" ".join(f"{value:.8e}" for value in row) for row in rows]) + "\n"


def lock_rows():
    """en rises 0 to 1.8 V from 29 to 31 ns, ready from 508 to 510 ns, every 1 ns."""
    rows = []
    for k in range(601):
        t = k * 1e-9
        en = min(max((t - 29e-9) / 2e-9, 0), 1) * 1.8
        ready = min(max((t - 508e-9) / 2e-9, 0), 1) * 1.8
        rows.append((t, 1.8 - 0.8 * min(t / 400e-9, 1), 0.3 + 0.5 * min(t / 400e-9, 1), en, ready))
    return rows


LOCK_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
en_at               =  3.003100e-08
ready_at            =  5.089900e-07
vcn_end             =  9.965400e-01 from=  6.890000e-07 to=  6.990000e-07
vcp_end             =  8.616700e-01 from=  6.890000e-07 to=  6.990000e-07
Total elapsed time (seconds) = 1159.720
"""


def test_lock_wave_known_answer():
    wave = plots.lock_wave(wave_text(lock_rows()))
    assert len(wave["time"]) == 601
    assert wave["time"][30] == pytest.approx(30e-9)
    assert wave["v(en)"][29:32] == pytest.approx([0.0, 0.9, 1.8])
    assert wave["v(ready)"][509] == pytest.approx(0.9)
    assert wave["v(vcn)"][-1] == pytest.approx(1.0)
    assert wave["v(vcp)"][-1] == pytest.approx(0.8)


def test_lock_figures_known_answer():
    found = plots.figures(LOCK_LOG, ["en_at", "ready_at", "vcn_end"])
    assert found == {"en_at": 3.0031e-08, "ready_at": 5.0899e-07, "vcn_end": 0.99654}


@pytest.mark.parametrize("old, new", [
    ("ready_at            =  5.089900e-07\n", ""),
    ("ready_at            =  5.089900e-07", "ready_at            =  failed"),
    ("en_at               =  3.003100e-08", "en_at               =  3.0031x-08"),
])
def test_lock_figures_missing_or_garbled(old, new):
    with pytest.raises(plots.PlotError):
        plots.figures(LOCK_LOG.replace(old, new), ["en_at", "ready_at"])


@pytest.mark.parametrize("text", [
    wave_text(lock_rows(), header=" time v(vcn) v(vcp) v(ready)"),
    wave_text(lock_rows()).replace("5.00000000e-09", "5.0000000Oe-09", 1),
    wave_text(lock_rows()) + " 6.01000000e-07 1.0 0.8 1.8\n",
    wave_text(lock_rows()[:1]),
    wave_text(lock_rows()[::-1]),
    "",
])
def test_lock_wave_garbled(text):
    with pytest.raises(plots.PlotError):
        plots.lock_wave(text)


def test_lock_from_run_folder(tmp_path):
    folder = tmp_path / "spec" / "top_lock" / "typical"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(DECK.replace("ss, 1.62 V, -40 C", "tt, 1.8 V, 27 C").replace("1.62", "1.8"))
    (folder / "run.log").write_text(LOCK_LOG)
    with pytest.raises(plots.PlotError, match="lock_wave.txt is missing"):
        plots.read_lock(tmp_path)
    (folder / "lock_wave.txt").write_text(wave_text(lock_rows()))
    conditions, wave, enable, ready = plots.read_lock(tmp_path)
    assert conditions == "tt, 1.8 V, 27 C"
    assert (enable, ready) == (3.0031e-08, 5.0899e-07)
    (folder / "run.log").write_text(LOCK_LOG.replace("ready_at", "ready_time"))
    with pytest.raises(plots.PlotError, match="no line 'ready_at = number'"):
        plots.read_lock(tmp_path)


# LINEARITY
def case_log():
    return (CASES / "model_linearity.log").read_text()


def test_linearity_known_answer():
    bins = plots.linearity(case_log())
    assert len(bins) == 16
    assert bins[0] == (0.0123, 0.0123, 20246)
    assert bins[2] == (0.0350, 0.0263, 20700)
    assert bins[5] == (-0.0302, -0.0002, 19396)
    assert bins[15] == (-0.0108, 0.0, 19784)
    running = 0.0
    for dnl, inl, _ in bins:
        running += dnl
        assert inl == pytest.approx(running, abs=2e-4)


def test_linearity_missing_bin():
    text = "\n".join(line for line in case_log().splitlines() if not line.startswith("bin 7:"))
    with pytest.raises(plots.PlotError, match="no line for bin 7"):
        plots.linearity(text)


@pytest.mark.parametrize("old, new", [
    ("bin 3: dnl -0.0044 lsb, inl", "bin 3: dnl -0.0044 lsb inl"),
    ("bin 9: dnl +0.0236", "bin 9: dnl +0.02x36"),
    ("count 19700", "count"),
])
def test_linearity_garbled_line(old, new):
    with pytest.raises(plots.PlotError, match="garbled"):
        plots.linearity(case_log().replace(old, new))


@pytest.mark.parametrize("extra", [
    "bin 4: dnl +0.0081 lsb, inl +0.0300 lsb, count 20162",
    "bin 16: dnl +0.0081 lsb, inl +0.0300 lsb, count 20162",
])
def test_linearity_bin_twice_or_out_of_range(extra):
    with pytest.raises(plots.PlotError, match="out of range or given twice"):
        plots.linearity(case_log() + extra + "\n")


def test_missing_log():
    with pytest.raises(plots.PlotError, match="is missing"):
        plots.read(CASES / "no_such.log")


HEADER = """* typical sample 3
.param MC_MM_SWITCH=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.option seed=3
.temp 27
.param vdd=1.8
"""


def test_label_from_run_folder(tmp_path):
    folder = tmp_path / "spec" / "model" / "typical_sample_3"
    folder.mkdir(parents=True)
    log = folder / "command.log"
    log.write_text(case_log())
    with pytest.raises(plots.PlotError, match="--label"):
        plots.log_label(log)
    (folder / "header.spice").write_text(HEADER)
    assert plots.log_label(log) == "typical, sample 3 (tt, 1.8 V, 27 C)"
    (folder / "header.spice").write_text(HEADER.replace(".temp 27\n", ""))
    with pytest.raises(plots.PlotError, match="header.spice"):
        plots.log_label(log)
