import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402


def thermometer(n):
    row = np.zeros(17, dtype=np.uint8)
    row[:n] = 1
    return row


def columns(rows, ready=None, clear=None):
    q = np.array(rows, dtype=np.uint8)
    count = len(q)
    ready = np.ones(count, bool) if ready is None else np.array(ready, bool)
    clear = np.zeros(count, bool) if clear is None else np.array(clear, bool)
    return q, q[:, 0], ready, clear


# EXPECTED COUNTS
def test_known_sequence():
    bubble = thermometer(5)
    bubble[3] = 0                                     # four ones: bin 3
    rows = [thermometer(3), thermometer(0), thermometer(17), thermometer(1), thermometer(16), bubble,
            thermometer(3)]
    q, valid, ready, clear = columns(rows, ready=[1, 1, 1, 0, 1, 1, 1])
    counts, flags = logic.expected(q, valid, ready, clear)
    want = np.zeros(16, int)
    want[[2, 15, 3]] = [2, 1, 1]
    assert counts.tolist() == want.tolist()
    assert flags.tolist() == [0, 0, 1, 1, 1, 1, 1]


def test_first_and_last_bins_in_both_orders():
    for order in ([1, 16], [16, 1]):
        q, valid, ready, clear = columns([thermometer(n) for n in order])
        counts, _ = logic.expected(q, valid, ready, clear)
        assert counts[0] == 1 and counts[15] == 1 and counts.sum() == 2


def test_clear_drops_its_own_period_and_everything_before():
    rows = [thermometer(2), thermometer(17), thermometer(2), thermometer(2), thermometer(7)]
    q, valid, ready, clear = columns(rows, clear=[0, 0, 0, 1, 0])
    counts, flags = logic.expected(q, valid, ready, clear)
    assert counts[1] == 0 and counts[6] == 1 and counts.sum() == 1
    assert flags.tolist() == [0, 1, 1, 0, 0]


def test_valid_low_is_no_hit():
    q, _, ready, clear = columns([thermometer(4)])
    counts, _ = logic.expected(q, np.zeros(1, np.uint8), ready, clear)
    assert counts.sum() == 0


def test_counter_saturates_at_2047():
    for hits, want in ((2046, 2046), (2047, 2047), (2050, 2047)):
        q, valid, ready, clear = columns([thermometer(5)] * hits)
        counts, _ = logic.expected(q, valid, ready, clear)
        assert counts[4] == want


# BUBBLES
def test_bubbles_move_the_ones_count_by_one_beside_the_transition():
    q = np.array([thermometer(n % 18) for n in range(360)], dtype=np.uint8)
    bubbled, rows = logic.add_bubbles(q, share=0.5, seed=3)
    in_range = sum(1 <= n % 18 <= 16 for n in range(360))
    assert len(rows) == round(0.5 * in_range)
    changed = np.flatnonzero((bubbled != q).any(axis=1))
    assert changed.tolist() == rows.tolist()
    for row in rows:
        n = int(q[row].sum())
        flipped = np.flatnonzero(bubbled[row] != q[row])
        assert len(flipped) == 1
        assert flipped[0] in (n - 2, n + 1)
        assert abs(int(bubbled[row].sum()) - n) == 1


def test_no_bubble_on_empty_or_overflow_rows():
    q = np.array([thermometer(0), thermometer(17)] * 10, dtype=np.uint8)
    bubbled, rows = logic.add_bubbles(q, share=1.0)
    assert len(rows) == 0 and (bubbled == q).all()


# SCHEDULE
def test_schedule_follows_its_segments():
    pool = np.array([thermometer(n % 18) for n in range(200)], dtype=np.uint8)
    segments = [(10, "low"), ("clear", "high"), (20, "toggle"), ("saturate", "high")]
    q, ready, clear = logic.schedule(pool, segments)
    assert len(q) == 10 + 1 + 20 + logic.SATURATE_PERIODS
    assert not ready[:10].any() and ready[10]
    assert clear.tolist().index(True) == 10 and clear.sum() == 1
    assert ready[11:11 + logic.TOGGLE_RUN].all() and not ready[11 + logic.TOGGLE_RUN]
    assert (q[31:].sum(axis=1) == logic.SATURATED_BIN + 1).all()


def test_short_pool_fails():
    pool = np.array([thermometer(10)] * 5, dtype=np.uint8)
    with pytest.raises(logic.BenchError, match="too short"):
        logic.schedule(pool, [(10, "high")])


# VECTOR FILES
def test_vector_word_layout(tmp_path):
    q = np.zeros((1, 17), np.uint8)
    q[0, [0, 16]] = 1
    vectors, expected = logic.write_vectors(tmp_path, q, np.array([1]), np.array([0]), np.array([1]),
                                            np.arange(16) * 100, np.array([1]))
    assert vectors.read_text() == f"{(1 << 20) | (1 << 19) | (1 << 17) | (1 << 16) | 1:06x}\n"
    assert expected.read_text().split() == [f"{n * 100:03x}" for n in range(16)]


# SUMMARY
def test_summary_is_read():
    log = "FAIL address 3: read 7, expected 8\nlogic_tb summary: failures = 1, unknown_outputs = 33\n"
    assert logic.summary(log) == (1, 33)


def test_missing_summary_fails():
    with pytest.raises(logic.BenchError, match="0 summary lines"):
        logic.summary("FAIL address 3: read 7, expected 8\n")


def test_garbled_summary_fails():
    with pytest.raises(logic.BenchError, match="0 summary lines"):
        logic.summary("logic_tb summary: failures = x, unknown_outputs = 0\n")


def test_repeated_summary_fails():
    line = "logic_tb summary: failures = 0, unknown_outputs = 0\n"
    with pytest.raises(logic.BenchError, match="2 summary lines"):
        logic.summary(line + line)


def test_summary_must_match_the_listed_failures():
    with pytest.raises(logic.BenchError, match="lists 1"):
        logic.summary("FAIL address 3: read 7, expected 8\nlogic_tb summary: failures = 2, unknown_outputs = 0\n")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    with pytest.raises(logic.BenchError, match="iverilog is not on PATH"):
        logic.simulate(tmp_path, tmp_path / "v.hex", tmp_path / "e.hex", 1)


# TESTBENCH, A FEW PERIODS
def short_run(tmp_path, change=None):
    rows = [thermometer(n) for n in (0, 3, 17, 16, 1, 3, 9)]
    q, valid, ready, clear = columns(rows, ready=[1, 1, 1, 1, 0, 1, 1])
    counts, flags = logic.expected(q, valid, ready, clear)
    if change:
        change(counts)
    vectors, expected = logic.write_vectors(tmp_path, q, valid, ready, clear, counts, flags)
    return logic.summary(logic.simulate(tmp_path, vectors, expected, len(q)))


def test_testbench_passes_a_known_sequence(tmp_path):
    assert short_run(tmp_path) == (0, 0)


def test_testbench_reports_a_wrong_count(tmp_path):
    def wrong(counts):
        counts[2] += 1
    assert short_run(tmp_path, wrong) == (1, 0)


def test_truncated_vector_file_fails(tmp_path):
    q, valid, ready, clear = columns([thermometer(3)] * 4)
    counts, flags = logic.expected(q, valid, ready, clear)
    vectors, expected = logic.write_vectors(tmp_path, q, valid, ready, clear, counts, flags)
    vectors.write_text("".join(vectors.read_text().splitlines(keepends=True)[:2]))
    with pytest.raises(logic.BenchError):
        logic.simulate(tmp_path, vectors, expected, len(q))


def test_garbled_expected_file_fails(tmp_path):
    q, valid, ready, clear = columns([thermometer(3)] * 4)
    counts, flags = logic.expected(q, valid, ready, clear)
    vectors, expected = logic.write_vectors(tmp_path, q, valid, ready, clear, counts, flags)
    expected.write_text(expected.read_text().replace("004", "0g4"))
    with pytest.raises(logic.BenchError):
        logic.simulate(tmp_path, vectors, expected, len(q))
