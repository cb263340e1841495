"""Figures of the reference-gap run: the chain delay and phase error after each gap's relock."""
import os
import re
import sys

from top_figures import MeasureError, need, parse_log, pfd_edges

EVENT = re.compile(r"^sched_(gap\w+)_start$")
SETTLED = 5          # comparisons averaged at the end of each relock
LOCK_PS = 60.0


def event_names(values):
    names = [m.group(1) for m in map(EVENT.match, values) if m]
    if not names:
        raise MeasureError("no gap events in the log")
    return sorted(names, key=lambda name: need(values, f"sched_{name}_start"))


def relock_figures(values, edges):
    taps0, taps32 = pfd_edges(edges)
    result = {}
    worst = 0.0
    for name in event_names(values):
        start = need(values, f"sched_{name}_start")
        end = need(values, f"sched_{name}_end")
        # edge k at tap 32 against edge k+1 at tap 0, the last few before the next event
        pairs = [(taps0[k], taps0[k + 1], taps32[k]) for k in range(len(taps0) - 1)
                 if taps0[k + 1] < end]
        if len(pairs) < SETTLED:
            raise MeasureError(f"fewer than {SETTLED} comparisons before the end of {name}")
        last = pairs[-SETTLED:]
        period = sum(b - a for a, b, _ in last) / SETTLED
        delay = sum(c - a for a, _, c in last) / SETTLED
        phase = sum(c - b for _, b, c in last) / SETTLED
        during = [c - a for a, b, c in pairs if a >= start]
        if not during:
            raise MeasureError(f"no comparison after the start of {name}")
        result[f"{name}_peak_periods"] = max(during) / period
        result[f"{name}_periods"] = delay / period
        result[f"{name}_phase_ps"] = phase * 1e12
        worst = max(worst, abs(delay / period - 1.0))
        locked = abs(phase) * 1e12 < LOCK_PS and 0.5 < delay / period < 1.5
        result[f"{name}_locked"] = 1 if locked else 0
    result["worst_periods_error"] = worst
    result["all_relocked"] = int(all(v for k, v in result.items() if k.endswith("_locked")))
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(folder, "run.log")) as log:
            values, edges = parse_log(log.read())
        result = relock_figures(values, edges)
    except (OSError, MeasureError) as error:
        print(f"gap_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
