"""Figures of the reference-gap run: the chain delay and phase error after each gap's relock."""
import math
import re
import sys

from top_figures import MEASURE, PROGRESS, MeasureError, need, print_figures

EVENT = re.compile(r"^sched_(gap\w+)_start$")
SETTLED = 5          # comparisons averaged at the end of each relock
LOCK_PS = 60.0
JUMP = 0.5           # largest change of chain delay, in periods, between neighbouring edges of a run


def read_measures(text):
    return {name: float(number) for name, number in MEASURE.findall(PROGRESS.sub("\n", text))}


def numbered(values, prefix, slots):
    """Values of prefix1, prefix2 ... in order. The deck's last slot must be empty, so none is left out."""
    pattern = re.compile(rf"^{prefix}(\d+)$")
    found = {}
    for name, value in values.items():
        match = pattern.match(name)
        if match:
            found[int(match.group(1))] = value
    count = len(found)
    if sorted(found) != list(range(1, count + 1)):
        raise MeasureError(f"{prefix} measures are not numbered 1, 2, 3 ..., so one failed")
    if count >= slots:
        raise MeasureError(f"all {slots} {prefix} measures of the deck are used, so later ones may be missing")
    times = [found[k] for k in range(1, count + 1)]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{prefix} measures do not increase")
    return times


def crossings(values, node, slots, vdd):
    """Rise and fall times of a node that starts low, checked against its level at the end."""
    rises = numbered(values, f"{node}_rise", slots)
    falls = numbered(values, f"{node}_fall", slots)
    high = need(values, f"{node}_last") > vdd / 2
    if len(rises) != len(falls) + (1 if high else 0):
        raise MeasureError(f"{node} rises and falls do not end at its level at the end of the run")
    order = []
    for k, rise in enumerate(rises):
        order += [rise] + falls[k:k + 1]
    if any(later <= earlier for earlier, later in zip(order, order[1:])):
        raise MeasureError(f"{node} rises and falls do not alternate")
    return rises, falls


def reference_period(taps0):
    if len(taps0) < 3:
        raise MeasureError("fewer than three tap 0 edges in the log")
    spacings = sorted(b - a for a, b in zip(taps0, taps0[1:]))
    return spacings[len(spacings) // 2]


def chain_runs(taps0, taps32, rises, falls, period):
    """Edges of each run of the chain, from one rise of run to the next, paired in order.

    The chain keeps its edges in order, so inside a run the k-th tap 32 edge left tap 0 as the k-th
    tap 0 edge. Edges are lost when run falls: the gate cuts the last pulse short, and a starved chain
    can swallow the pulses still in it. The edges in the chain at that moment are paired only if all
    of them or none of them arrive, and otherwise their tap 32 edges are left out. A loss while run is
    high would step the delay by a period between neighbouring edges, and is refused."""
    if not rises:
        raise MeasureError("run never rose, so the chain never ran")
    if min(taps0[:1] + taps32[:1]) < rises[0]:
        raise MeasureError("a chain edge comes before run first rose")
    runs = []
    for k, start in enumerate(rises):
        stop = rises[k + 1] if k + 1 < len(rises) else math.inf
        fall = falls[k] if k < len(falls) else math.inf
        launched = [a for a in taps0 if start <= a < stop]
        arrived = [b for b in taps32 if start <= b < stop]
        if len(arrived) > len(launched):
            raise MeasureError(f"more tap 32 than tap 0 edges in the run of the chain from {start * 1e6:.4f} us")
        early = sum(1 for b in arrived if b < fall)
        in_flight = len(launched) - early
        late = len(arrived) - early
        paired = len(arrived) if late in (0, in_flight) else early
        pairs = list(zip(launched, arrived[:paired]))
        if any(b <= a for a, b in pairs):
            raise MeasureError(f"a tap 32 edge comes before its tap 0 edge in the run from {start * 1e6:.4f} us")
        for (a0, b0), (a1, b1) in zip(pairs[:early], pairs[1:early]):
            step = (b1 - a1) - (b0 - a0)
            if a1 - a0 < 1.5 * period and abs(step) > JUMP * period:
                raise MeasureError(f"the chain delay steps by {step * 1e9:.2f} ns at {a1 * 1e6:.4f} us, "
                                   "so an edge was lost while run was high")
        runs.append({
            "start": start,
            "fall": fall,
            "launched": launched,
            "pairs": pairs,
            "lost": in_flight - late if fall < math.inf else 0,
            "unpaired": len(arrived) - paired,
        })
    return runs


def window_figures(name, start, end, runs, period, ready):
    """Restart, peak delay and the settled delay and phase of one window, with lines for the report."""
    falls = [run["fall"] for run in runs if start <= run["fall"] < end]
    ready_rises, ready_falls = ready
    report = []
    if falls:
        report.append(f"{name}: run fell at " + ", ".join(f"{t * 1e6:.4f}" for t in falls) + " us")
    else:
        report.append(f"{name}: no restart")
    moves = sorted([(t, "fell") for t in ready_falls if start <= t < end]
                   + [(t, "rose") for t in ready_rises if start <= t < end])
    if moves:
        report.append(f"{name}: ready " + ", ".join(f"{word} at {t * 1e6:.4f} us" for t, word in moves))
    ended = [run for run in runs if start <= run["fall"] < end]
    lost = sum(run["lost"] for run in ended)
    unpaired = sum(run["unpaired"] for run in ended)
    if lost:
        report.append(f"{name}: {lost} edge(s) lost in the chain at a restart")
    if unpaired:
        report.append(f"{name}: {unpaired} tap 32 edge(s) arriving after a restart could not be matched "
                      "to their tap 0 edges and are left out")

    result = {f"{name}_restarted": 1 if falls else 0}
    peak_end = falls[0] if falls else end
    delays = [b - a for run in runs for a, b in run["pairs"] if start <= a < peak_end]
    if delays:
        result[f"{name}_peak_periods"] = max(delays) / period
    else:
        report.append(f"{name}: no edge launched between the event and the restart reached tap 32, "
                      f"so {name}_peak_periods is not given")

    # the five comparisons before the end, all in the run of the chain that is on at the end
    current = [run for run in runs if run["start"] < end]
    if not current or current[-1]["fall"] < end:
        raise MeasureError(f"run is low at the end of {name} ({end * 1e6:.4f} us)")
    run = current[-1]
    comparisons = [(a0, a1, b0) for (a0, b0), a1 in zip(run["pairs"], run["launched"][1:])
                   if start <= a0 and a1 < end and a1 - a0 < 1.5 * period]
    if len(comparisons) < SETTLED:
        raise MeasureError(f"fewer than {SETTLED} comparisons in {name} after its last restart")
    last = comparisons[-SETTLED:]
    delay = sum(b - a0 for a0, _, b in last) / SETTLED / period
    phase = sum(b - a1 for _, a1, b in last) / SETTLED * 1e12
    result[f"{name}_periods"] = delay
    result[f"{name}_phase_ps"] = phase
    result[f"{name}_locked"] = 1 if abs(phase) < LOCK_PS and 0.5 < delay < 1.5 else 0
    return result, report


def relock_figures(values):
    slots = int(need(values, "crossing_slots"))
    vdd = need(values, "vdd_level")
    rises, falls = crossings(values, "run", slots, vdd)
    ready = crossings(values, "ready", slots, vdd)
    edge_slots = int(need(values, "edge_slots"))
    taps0 = numbered(values, "ea", edge_slots)
    taps32 = numbered(values, "eb", edge_slots)
    period = reference_period(taps0)
    runs = chain_runs(taps0, taps32, rises, falls, period)

    names = [m.group(1) for m in map(EVENT.match, values) if m]
    if not names:
        raise MeasureError("no gap events in the log")
    names.sort(key=lambda name: need(values, f"sched_{name}_start"))
    windows = [("enable", need(values, "sched_ten"), need(values, f"sched_{names[0]}_start"))]
    windows += [(name, need(values, f"sched_{name}_start"), need(values, f"sched_{name}_end")) for name in names]
    for (_, _, end), (name, start, stop) in zip(windows, windows[1:]):
        if start < end or stop <= start:
            raise MeasureError(f"the window of {name} is out of order")

    result = {}
    report = []
    for name, start, end in windows:
        figures, lines = window_figures(name, start, end, runs, period, ready)
        result.update(figures)
        report += lines

    # worst over the gap events, without the lock from enable
    errors = [result[f"{name}_periods"] - 1.0 for name in names]
    phases = [result[f"{name}_phase_ps"] for name in names]
    peaks = [result[f"{name}_peak_periods"] for name in names if f"{name}_peak_periods" in result]
    result["all_relocked"] = int(all(result[f"{name}_locked"] for name in names))
    result["worst_periods_error"] = max(errors, key=abs)
    result["worst_phase_ps"] = max(phases, key=abs)
    if peaks:
        result["worst_peak_periods"] = max(peaks)
    else:
        report.append("no gap event has a measured peak, so worst_peak_periods is not given")
    return result, report


def main():
    return print_figures("gap_figures", lambda text: relock_figures(read_measures(text)))


if __name__ == "__main__":
    sys.exit(main())
