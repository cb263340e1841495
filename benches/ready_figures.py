"""Figures of the ready run: codes read while ready is high, and the loop's phase error then."""
import re
import sys

from gap_figures import chain_runs, crossings, numbered, read_measures, reference_period
from top_figures import MeasureError, code_bits, need, print_figures

LOCK_PS = 60.0
READ = re.compile(r"^rt(\d+)$")


def reads(values, vdd):
    """(time, expected ones, ones read, ready) of every read, in order."""
    slots = int(need(values, "read_slots"))
    found = sorted(int(m.group(1)) for m in map(READ.match, values) if m)
    if found != list(range(1, slots + 1)):
        raise MeasureError("read measures are not numbered 1 to read_slots")
    out = []
    for n in found:
        bits = code_bits(need(values, f"rc{n}"))
        ones = int(need(values, f"rx{n}"))
        out.append((need(values, f"rt{n}"), bits, ones, need(values, f"rr{n}") > vdd / 2))
    times = [r[0] for r in out]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("read times do not increase")
    return out


def high_spans(rises, falls):
    """Intervals in which ready is high; the last one may run to the end."""
    return [(rise, falls[k] if k < len(falls) else float("inf")) for k, rise in enumerate(rises)]


def inside(t, spans):
    return any(start <= t < stop for start, stop in spans)


def comparisons(runs, period):
    """(time, phase error) of every PFD comparison: tap 32 edge k against tap 0 edge k+1 of one run."""
    out = []
    for run in runs:
        for (a0, b0), a1 in zip(run["pairs"], run["launched"][1:]):
            if a1 - a0 < 1.5 * period:
                out.append((a1, b0 - a1))
    return out


def lock_time(errors, start, end):
    """First comparison after start from which every one up to end stays within LOCK_PS."""
    window = [(t, e) for t, e in errors if start <= t < end]
    locked = None
    for t, e in reversed(window):
        if abs(e) > LOCK_PS * 1e-12:
            break
        locked = t
    return locked


def ready_figures(values):
    vdd = need(values, "vdd_level")
    t_enable = need(values, "sched_ten")
    gap_start = need(values, "sched_gap_start")
    gap_end = need(values, "sched_gap_end")
    slots = int(need(values, "crossing_slots"))
    run_rises, run_falls = crossings(values, "run", slots, vdd)
    ready_rises, ready_falls = crossings(values, "ready", slots, vdd)
    edge_slots = int(need(values, "edge_slots"))
    taps0 = numbered(values, "ea", edge_slots)
    taps32 = numbered(values, "eb", edge_slots)
    period = reference_period(taps0)
    errors = comparisons(chain_runs(taps0, taps32, run_rises, run_falls, period), period)
    spans = high_spans(ready_rises, ready_falls)

    report = []
    wrong = 0
    judged = 0
    for t, bits, ones, ready in reads(values, vdd):
        if not ready:
            continue
        judged += 1
        if bits != [1] * ones + [0] * (len(bits) - ones):
            wrong += 1
            report.append(f"read at {t * 1e6:.4f} us: code {''.join(map(str, bits))} ones {sum(bits)}, "
                          f"expected {ones}, ready high: WRONG")
    if not judged:
        raise MeasureError("no code was read while ready was high")

    # ready from enable and after the gap, each against the lock of its own run of the chain
    result = {"ready_code_errors": wrong, "ready_reads": judged}
    for name, start, end in (("enable", t_enable, gap_start), ("gap", gap_end, float("inf"))):
        rises = [t for t in ready_rises if start <= t < end]
        if not rises:
            raise MeasureError(f"ready did not rise after the {name} event")
        locked = lock_time(errors, start, end)
        result[f"{name}_ready_us"] = (rises[0] - start) * 1e6
        if locked is None:
            report.append(f"{name}: the loop is not within {LOCK_PS:g} ps at the end of its window")
        else:
            result[f"{name}_lock_us"] = (locked - start) * 1e6
        report.append(f"{name}: ready rose at {rises[0] * 1e6:.4f} us"
                      + ("" if locked is None else f", locked from {locked * 1e6:.4f} us"))

    high = [abs(e) for t, e in errors if inside(t, spans)]
    if not high:
        raise MeasureError("no PFD comparison was made while ready was high")
    result["ready_phase_ps"] = max(high) * 1e12
    return result, report


def main():
    return print_figures("ready_figures", lambda text: ready_figures(read_measures(text)))


if __name__ == "__main__":
    sys.exit(main())
