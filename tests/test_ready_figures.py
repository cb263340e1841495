import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import gap_figures as gf  # noqa: E402
import ready_figures as rf  # noqa: E402
import top_deck as td  # noqa: E402
import top_figures as tf  # noqa: E402

NS = 1e-9
VDD = 1.8
GAP = (1100, 1200)      # ns, the reference is low in between


def approach(start, error_ps, gain):
    """Chain delay (ns) of the edge leaving tap 0 at t: error_ps at start, falling by gain a period."""
    return lambda t: 10.0 + error_ps * 1e-3 * (1 - gain) ** ((t - start) / 10)


def log(ready, delay=None, codes=None, ready_at_read=None, read_slots=None):
    """A log as the ready deck writes it, with times in ns: one run of the chain from 200 ns to the
    gap and one from 1370 ns, ready (rise times, fall times), and codes {read time: ones}."""
    delay = delay or approach(200, -3000, 0.12)
    taps0, taps32 = [], []
    for start, stop in ((200, GAP[0]), (1370, 2300)):
        for t in range(start, stop, 10):
            taps0.append(t * NS)
            taps32.append((t + delay(t if t < GAP[0] else t - 1170)) * NS)
    values = {"sched_ten": 30 * NS, "sched_gap_start": GAP[0] * NS, "sched_gap_end": GAP[1] * NS,
              "vdd_level": VDD, "crossing_slots": 12, "edge_slots": len(taps0) + 1}
    run = ([188, 1358], [1140])
    for node, (rises, falls) in (("run", run), ("ready", ready)):
        values.update({f"{node}_rise{k}": t * NS for k, t in enumerate(rises, 1)})
        values.update({f"{node}_fall{k}": t * NS for k, t in enumerate(falls, 1)})
        values[f"{node}_last"] = VDD if len(rises) > len(falls) else 0.0
    values.update({f"ea{k}": t for k, t in enumerate(taps0, 1)})
    values.update({f"eb{k}": t for k, t in enumerate(taps32, 1)})
    reads = [t + 4.8 for t in range(200, 2300, 10) if not GAP[0] <= t < GAP[1]]
    values["read_slots"] = read_slots or len(reads)
    for n, t in enumerate(reads, 1):
        ones = 9 if n % 2 else 16
        high = any(rise <= t < (ready[1][k] if k < len(ready[1]) else 1e9) for k, rise in enumerate(ready[0]))
        if ready_at_read is not None:
            high = ready_at_read(t)
        values[f"rt{n}"] = t * NS
        values[f"rx{n}"] = ones
        values[f"rc{n}"] = (1 << (codes or {}).get(t, ones)) - 1
        values[f"rr{n}"] = VDD if high else 0.0
    return "".join(f"{name:20s}= {value:.9e}\n" for name, value in values.items())


def figures(text):
    return rf.ready_figures(gf.read_measures(text))


# The loop approaches from 3 ns short at 200 ns with a gain of 0.12 a period, so it is 60 ps short
# after 31 periods (510 ns); after the gap it does the same from 1370 ns.
LATE = ([700, 1870], [1140])
EARLY = ([480, 1650], [1140])


def test_ready_after_lock_reads_no_error():
    result, report = figures(log(LATE))
    assert result["ready_code_errors"] == 0
    assert result["ready_reads"] == 40 + 43
    assert result["enable_ready_us"] == pytest.approx(0.67)
    assert result["gap_ready_us"] == pytest.approx(0.67)
    assert result["enable_lock_us"] == pytest.approx(0.49, abs=0.011)
    assert result["ready_phase_ps"] < 10
    assert not any("WRONG" in line for line in report)


def test_ready_before_lock_gives_the_phase_error_at_its_rise():
    result, _ = figures(log(EARLY))
    # the first comparison with ready high completes at 480 ns, on the edge that left tap 0 at 470 ns
    assert result["ready_phase_ps"] == pytest.approx(3000 * 0.88 ** 27, rel=1e-3)


def test_wrong_code_counts_only_while_ready_is_high():
    codes = {504.8: 10, 904.8: 17, 1404.8: 3}
    result, report = figures(log(LATE, codes=codes))
    # 504.8 ns is before ready; 904.8 ns after it; 1404.8 ns while ready is low after the gap
    assert result["ready_code_errors"] == 1
    assert sum("WRONG" in line for line in report) == 1


def test_bubble_in_a_code_is_wrong():
    text = log(LATE)
    values = gf.read_measures(text)
    values["rc80"] = ((1 << 9) - 1) ^ (1 << 3)
    assert values["rr80"] > VDD / 2
    result, _ = rf.ready_figures(values)
    assert result["ready_code_errors"] == 1


def test_phase_error_picks_the_largest_magnitude_in_either_order():
    for signs in ((1, -1), (-1, 1)):
        def delay(t, signs=signs):
            if 700 <= t < 800:
                return 10.0 + signs[0] * 0.02
            if 800 <= t < 900:
                return 10.0 + signs[1] * 0.045
            return 10.0
        result, _ = figures(log(LATE, delay=delay))
        assert result["ready_phase_ps"] == pytest.approx(45.0, abs=1e-3)


def test_ready_that_never_rises_is_refused():
    with pytest.raises(tf.MeasureError):
        figures(log(([], [])))


def test_ready_that_does_not_come_back_after_the_gap_is_refused():
    with pytest.raises(tf.MeasureError):
        figures(log(([700], [1140])))


def test_missing_read_is_refused():
    text = "".join(line + "\n" for line in log(LATE).splitlines() if not line.startswith("rc7 "))
    with pytest.raises(tf.MeasureError):
        figures(text)


def test_read_count_must_match_the_slots():
    with pytest.raises(tf.MeasureError):
        figures(log(LATE, read_slots=300))


def test_garbled_code_word_is_refused():
    values = gf.read_measures(log(LATE))
    values["rc90"] = 511.5
    with pytest.raises(tf.MeasureError):
        rf.ready_figures(values)


def test_deck_reads_every_stop_and_skips_the_gap():
    text = td.ready_deck().text()
    assert "Cext_vcn vcn 0 1p" in text and "Cext_vcp vcp 0 2p" in text
    first = td.first_run_edge(30e-9)
    reads = [line for line in text.splitlines() if line.startswith(".meas tran rt")]
    assert len(reads) == 215 - first - td.READY_GAP
    assert f".meas tran rx1 param='{td.READY_BINS[0] + 1}'" in text
    assert f".meas tran rx2 param='{td.READY_BINS[1] + 1}'" in text


def test_exit_status(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(log(LATE))
    assert rf.main() == 0
    assert "ready_code_errors = 0" in capsys.readouterr().out
    (tmp_path / "run.log").write_text(log(([], [])))
    assert rf.main() == 1
    assert "ready_figures: no code was read while ready was high" in capsys.readouterr().err
