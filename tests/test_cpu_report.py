import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cpu_report as cr  # noqa: E402

TOTALS = "x = 1\nTotal analysis time (seconds) = 100.5\n\nTotal elapsed time (seconds) = 120.25 \n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_runs_are_summed_per_bench(tmp_path):
    write(tmp_path / "dll_tdc/spec/top/typical/run.log", TOTALS)
    write(tmp_path / "dll_tdc/spec/top/fast_hot/run.log", TOTALS)
    write(tmp_path / "dll_tdc/spec/ota/typical/run.log", TOTALS)
    table = cr.bench_times(tmp_path)
    assert table[("dll_tdc", "top")] == [2, pytest.approx(240.5), pytest.approx(201.0), 0]
    assert table[("dll_tdc", "ota")][0] == 1


def test_log_without_totals_is_counted_apart(tmp_path):
    write(tmp_path / "dll_tdc/spec/top/typical/run.log", TOTALS)
    write(tmp_path / "dll_tdc/spec/top/slow_cold/run.log", "doAnalyses: TRAN:  Timestep too small\n")
    runs, elapsed, _, unfinished = cr.bench_times(tmp_path)[("dll_tdc", "top")]
    assert (runs, unfinished) == (2, 1)
    assert elapsed == pytest.approx(120.25)


def test_command_log_sums_its_runs(tmp_path):
    write(tmp_path / "dll_tdc/spec/core/typical_sample_1/command.log", "y = 2\n" + TOTALS + TOTALS)
    assert cr.bench_times(tmp_path)[("dll_tdc", "core")] == [1, pytest.approx(240.5), pytest.approx(201.0), 0]


def test_command_log_without_totals_is_counted_apart(tmp_path):
    write(tmp_path / "tdc_core/spec/stop_tree/typical/command.log", "spread_ps = 1.2\n")
    assert cr.bench_times(tmp_path)[("tdc_core", "stop_tree")] == [1, 0.0, 0.0, 1]


def test_fault_runs_are_their_own_row(tmp_path):
    write(tmp_path / "dll_tdc/faults/ota_compensation/run/spec/ota/typical/run.log", TOTALS)
    assert ("dll_tdc", "fault ota_compensation") in cr.bench_times(tmp_path)


def test_time_file(tmp_path):
    path = tmp_path / "cpu-dll_tdc.txt"
    path.write_text("3000.5 20.5 1500.0\n")
    assert cr.config_cpu(path) == (pytest.approx(3021.0), pytest.approx(1500.0))


@pytest.mark.parametrize("text", ["", "12.0 3.0\n", "a b c\n"])
def test_garbled_time_file_fails(tmp_path, text):
    path = tmp_path / "cpu-x.txt"
    path.write_text(text)
    with pytest.raises(cr.ReportError):
        cr.config_cpu(path)
