import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import gap_figures as gf  # noqa: E402
import top_figures as tf  # noqa: E402

PERIOD = 10e-9
EVENTS = (("gap1", 300e-9, 600e-9), ("gap250", 600e-9, 1200e-9))


def make_log(delay, events=EVENTS):
    """Edges every period from 50 ns; delay(t) is the chain delay of the edge that leaves at t."""
    lines = []
    t = 50e-9
    k = 1
    while t < 1200e-9:
        lines.append(f"ea{k} = {t:.9e}")
        lines.append(f"eb{k} = {t + delay(t):.9e}")
        t += PERIOD
        k += 1
    for name, start, end in events:
        lines.append(f"sched_{name}_start = {start:.9e}")
        lines.append(f"sched_{name}_end = {end:.9e}")
    return "\n".join(lines) + "\n"


def figures(text):
    values, edges = tf.parse_log(text)
    return gf.relock_figures(values, edges)


def test_relocked_at_one_period():
    result = figures(make_log(lambda t: PERIOD + 5e-12))
    assert result["gap1_periods"] == pytest.approx(1.0, abs=1e-3)
    assert result["gap1_phase_ps"] == pytest.approx(5.0, abs=0.01)
    assert result["all_relocked"] == 1


def test_two_period_lock_is_reported_unlocked():
    result = figures(make_log(lambda t: 2 * PERIOD if t > 600e-9 else PERIOD))
    assert result["gap250_periods"] == pytest.approx(2.0, abs=1e-3)
    assert result["gap250_locked"] == 0
    assert result["gap1_locked"] == 1
    assert result["all_relocked"] == 0


def test_peak_after_a_missing_edge():
    def delay(t):
        return PERIOD * (1.3 if 320e-9 < t < 340e-9 else 1.0)
    result = figures(make_log(delay))
    assert result["gap1_peak_periods"] == pytest.approx(1.3, abs=1e-3)
    assert result["gap250_peak_periods"] == pytest.approx(1.0, abs=1e-3)


def test_worst_error_in_either_order():
    early = figures(make_log(lambda t: PERIOD * (1.2 if t < 600e-9 else 1.05)))
    late = figures(make_log(lambda t: PERIOD * (1.05 if t < 600e-9 else 1.2)))
    assert early["worst_periods_error"] == pytest.approx(0.2, abs=1e-3)
    assert late["worst_periods_error"] == pytest.approx(0.2, abs=1e-3)


def test_no_events_is_refused():
    with pytest.raises(tf.MeasureError):
        figures(make_log(lambda t: PERIOD, events=()))


def test_garbled_edges_are_refused():
    text = "\n".join(line for line in make_log(lambda t: PERIOD).splitlines() if not line.startswith("eb7 "))
    with pytest.raises(tf.MeasureError):
        figures(text)
