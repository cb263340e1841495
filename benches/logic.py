"""Logic bench: histogram vectors from the channel model, then the Icarus testbench and reset test."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.channel import NONE, OVERFLOW, Line, decode, periods  # noqa: E402

RTL = ROOT / "rtl" / "tdc_histogram.sv"
TESTBENCH = ROOT / "benches" / "logic_tb.sv"

SATURATION = 2047
MAX_PERIODS = 65536  # the testbench's vector memory

# CHANNEL DRAW
UNIT_PS = 312.5
UNIT_MISMATCH = 0.03     # sigma over the nominal unit
LATCH_OFFSET_PS = 25.0   # sigma of the sampling points
HISTORY_PS = 6.0         # shift of a latch that held a one
START_OFFSET_PS = 20.0
RATE_HZ = 1e8
POOL = 12000
LINE_SEED = 11
HIT_SEED = 12
BUBBLE_SEED = 13
BUBBLE_SHARE = 0.1       # of the in-range hits
SATURATED_BIN = 9

# SCHEDULE
# Segments in order, each (length, ready). A length is a count of the pool's rows in turn, "clear"
# for one row with clear high, or "saturate" for rows of one bin only. The clear sits between the
# first two counted segments, so every count read back starts from it.
SEGMENTS = [
    (50, "low"),
    (1500, "high"),
    ("clear", "high"),
    (2000, "high"),
    (200, "low"),
    (2000, "toggle"),
    ("saturate", "high"),
    (1000, "high"),
]
SATURATE_PERIODS = 2100
TOGGLE_RUN = 7           # ready flips every seven periods

SUMMARY = re.compile(r"(?m)^logic_tb summary: failures = (\d+), unknown_outputs = (\d+)\s*$")
FAIL_LINE = re.compile(r"(?m)^FAIL ")


class BenchError(Exception):
    pass


def draw_line(seed=LINE_SEED):
    """A line with a few percent of unit mismatch and latch offsets of some tens of ps."""
    rng = np.random.default_rng(seed)
    unit = UNIT_PS * (1 + UNIT_MISMATCH * rng.standard_normal(16))
    offset = LATCH_OFFSET_PS * rng.standard_normal(17)
    sampling = np.stack([offset, offset + HISTORY_PS], axis=1)
    return Line(unit_ps=unit, sampling_ps=sampling, start_offset_ps=START_OFFSET_PS)


def draw_codes(count=POOL, seed=HIT_SEED):
    """count periods of the model's line, one row of q0..q16 each."""
    q = np.asarray(periods(draw_line(), count, RATE_HZ, seed).q, dtype=np.uint8)
    if q.shape != (count, 17):
        raise BenchError(f"the model gave codes of shape {q.shape}, not ({count}, 17)")
    return q


def decode_rows(q):
    """The model's decode of each row."""
    codes = np.asarray(decode(q)).astype(int)
    if codes.shape != (len(q),):
        raise BenchError(f"the model's decode gave shape {codes.shape} for {len(q)} rows")
    return codes


def add_bubbles(q, share=BUBBLE_SHARE, seed=BUBBLE_SEED):
    """One bubble beside the transition in share of the clean in-range rows; the rows and their indices.

    A latch just above the transition reads high (n + 1 ones), or one just below it reads low
    (n - 1 ones), so the ones count moves by exactly one.
    """
    rng = np.random.default_rng(seed)
    q = q.copy()
    ones = q.sum(axis=1)
    clean = np.array([row[:n].all() for row, n in zip(q, ones)])
    candidates = np.flatnonzero(clean & (ones >= 1) & (ones <= 16))
    chosen = np.sort(rng.choice(candidates, size=round(share * len(candidates)), replace=False))
    for row in chosen:
        n = ones[row]
        if n <= 15 and (n < 3 or rng.random() < 0.5):
            q[row, n + 1] = 1
        else:
            q[row, n - 2] = 0
    return q, chosen


def schedule(pool, segments=SEGMENTS):
    """Rows of q with the ready and clear columns, period by period."""
    codes = decode_rows(pool)
    saturating = pool[codes == SATURATED_BIN]
    if len(saturating) == 0:
        raise BenchError(f"the model's draw has no code in bin {SATURATED_BIN}")
    rows, ready, clear = [], [], []
    start = 0
    for length, level in segments:
        if length == "saturate":
            picked = saturating[np.arange(SATURATE_PERIODS) % len(saturating)]
        elif length == "clear":
            picked = pool[start:start + 1]
            start += 1
        else:
            picked = pool[start:start + length]
            start += length
        if len(picked) == 0 or start > len(pool):
            raise BenchError(f"the pool of {len(pool)} rows is too short for the schedule")
        count = len(picked)
        if level == "toggle":
            levels = (np.arange(count) // TOGGLE_RUN) % 2 == 0
        else:
            levels = np.full(count, level == "high")
        rows.append(picked)
        ready.append(levels)
        clear.append(np.full(count, length == "clear"))
    return np.concatenate(rows), np.concatenate(ready), np.concatenate(clear)


def expected(q, valid, ready, clear):
    """Counts of the sixteen bins at the end, and the overflow flag after each period.

    A clear empties every counter and the flag, and its own period's code is dropped. A code
    counts while ready and valid are high, and a counter stops at 2047.
    """
    codes = decode_rows(q)
    counts = np.zeros(16, dtype=int)
    flag = 0
    flags = np.zeros(len(q), dtype=int)
    for period, code in enumerate(codes):
        if clear[period]:
            counts[:] = 0
            flag = 0
        elif ready[period] and valid[period]:
            if code == OVERFLOW:
                flag = 1
            elif code != NONE:
                if not 0 <= code < 16:
                    raise BenchError(f"the model decoded period {period} as {code}")
                counts[code] = min(counts[code] + 1, SATURATION)
        flags[period] = flag
    return counts, flags


def write_vectors(folder, q, valid, ready, clear, counts, flags):
    """vectors.hex, one word a period, and expected.hex, the sixteen counts."""
    if len(q) > MAX_PERIODS:
        raise BenchError(f"{len(q)} periods exceed the testbench's {MAX_PERIODS}")
    folder = Path(folder)
    weights = 1 << np.arange(17)
    words = (q.astype(np.int64) @ weights) | (valid.astype(np.int64) << 17) | (ready.astype(np.int64) << 18) \
        | (clear.astype(np.int64) << 19) | (flags.astype(np.int64) << 20)
    (folder / "vectors.hex").write_text("".join(f"{word:06x}\n" for word in words))
    (folder / "expected.hex").write_text("".join(f"{count:03x}\n" for count in counts))
    return folder / "vectors.hex", folder / "expected.hex"


def simulate(folder, vector_file, expected_file, count, rtl=RTL):
    """Compiles and runs the testbench in folder; its log."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    folder = Path(folder)
    compiled = folder / "logic_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "logic_tb", "-o", str(compiled), str(rtl),
                            str(TESTBENCH)], capture_output=True, text=True, cwd=folder)
    (folder / "compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed, see {folder / 'compile.log'}")
    run = subprocess.run(["vvp", "-n", str(compiled), f"+vectors={vector_file}", f"+expected={expected_file}",
                          f"+periods={count}"], capture_output=True, text=True, cwd=folder)
    log = run.stdout + run.stderr
    (folder / "simulation.log").write_text(log)
    if run.returncode != 0:
        raise BenchError(f"the testbench stopped with code {run.returncode}, see {folder / 'simulation.log'}")
    if re.search(r"(?mi)^(warning|error)", log):
        raise BenchError(f"the simulator warned, see {folder / 'simulation.log'}")
    return log


def summary(log):
    """failures and unknown_outputs from the testbench's one summary line."""
    found = SUMMARY.findall(log)
    if len(found) != 1:
        raise BenchError(f"the testbench printed {len(found)} summary lines, not one")
    failures, unknown = (int(value) for value in found[0])
    listed = len(FAIL_LINE.findall(log))
    if listed != failures:
        raise BenchError(f"the summary counts {failures} failures but the log lists {listed}")
    return failures, unknown


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        pool, bubbled = add_bubbles(draw_codes())
        q, ready, clear = schedule(pool)
        valid = q[:, 0]
        counts, flags = expected(q, valid, ready, clear)
        vector_file, expected_file = write_vectors(folder, q, valid, ready, clear, counts, flags)
        codes = decode_rows(q)
        print(f"vectors: {len(q)} periods, {int(ready.sum())} with ready, {int(clear.sum())} clear, "
              f"{int((codes == NONE).sum())} empty, {int((codes == OVERFLOW).sum())} overflow, "
              f"{len(bubbled)} bubbled rows in the pool of {len(pool)}")
        print("expected counts: " + " ".join(str(count) for count in counts))
        log = simulate(folder, vector_file, expected_file, len(q))
        for line in FAIL_LINE.finditer(log):
            end = log.find("\n", line.start())
            print(log[line.start():end if end >= 0 else None])
        failures, unknown = summary(log)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
