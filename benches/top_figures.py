"""Figures of the top bench, from the measures and PFD edges that top.sp writes to its log."""
import os
import re
import sys

LOCK_PS = 60.0        # phase error inside which the loop counts as locked
BITS = 17

# expected count of ones for each test period; edge and clear are judged apart
EXPECTED = {"enlow": 0, "b0": 1, "b5": 6, "b10": 11, "b15": 16, "over": 17, "none": 0,
            "double": 13, "power": 8}
HITS = ("enlow", "b0", "b5", "b10", "b15", "edge", "over", "none", "clear", "double", "power")
OFFSET_HITS = ("b0", "b5", "b10", "b15")

MEASURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\b", re.M)
EDGE = re.compile(r"^e([ab])(\d+)$")
# ngspice's progress report shares the log with the measures, without line breaks
PROGRESS = re.compile(r"Reference value\s*:\s*[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?")


class MeasureError(Exception):
    pass


def parse_log(text):
    text = PROGRESS.sub("\n", text)
    values = {}
    for name, number in MEASURE.findall(text):
        values[name] = float(number)
    # tap 0 edges are ea1, ea2 ... and tap 32 edges eb1, eb2 ...
    taps = {"a": {}, "b": {}}
    for name, value in values.items():
        match = EDGE.match(name)
        if match:
            taps[match.group(1)][int(match.group(2))] = value
    # A deck that counts its edges from the earliest release of run (the power-up run) ends with a
    # tap 0 edge whose tap 32 edge comes after the end.
    launched, arrived = sorted(taps["a"]), sorted(taps["b"])
    if arrived != launched and arrived != launched[:-1]:
        raise MeasureError("tap 0 and tap 32 edge measures do not pair up")
    edges = [(k, taps["a"][k], taps["b"].get(k)) for k in launched]
    return values, edges


def need(values, name):
    if name not in values:
        raise MeasureError(f"measure {name} is missing from the log")
    return values[name]


def code_bits(word):
    code = int(round(word))
    if code < 0 or code >= 2 ** BITS or abs(word - code) > 0.01:
        raise MeasureError(f"code word {word} is not a {BITS}-bit integer")
    return [(code >> k) & 1 for k in range(BITS)]


def code_ok(name, bits):
    ones = sum(bits)
    if name == "edge":
        # bin 0 or no hit, with at most one bubble into q1
        return ones <= 1 and not any(bits[2:])
    if name == "clear":
        # lost in the clear, or taken after it and read as overflow; never an in-range code
        return ones in (0, BITS) and bits == [1] * ones + [0] * (BITS - ones)
    return bits == [1] * EXPECTED[name] + [0] * (BITS - EXPECTED[name])


def pfd_edges(edges):
    """Tap 0 and tap 32 rising edges, checked for order. The tap 0 list may be one longer."""
    if len(edges) < 3:
        raise MeasureError("fewer than three PFD edges in the log")
    indices = [e[0] for e in edges]
    if indices != list(range(1, len(edges) + 1)):
        raise MeasureError("PFD edges are not numbered 1, 2, 3 ...")
    taps0 = [e[1] for e in edges]
    taps32 = [e[2] for e in edges if e[2] is not None]
    if any(e[2] is None for e in edges[:-1]):
        raise MeasureError("a tap 32 edge is missing before the last tap 0 edge")
    for series in (taps0, taps32):
        if any(later <= earlier for earlier, later in zip(series, series[1:])):
            raise MeasureError("PFD edges do not increase; a measure failed")
    return taps0, taps32


def loop_figures(values, edges):
    """Loop figures, and the reason lock_us is left out when the loop has not locked."""
    taps0, taps32 = pfd_edges(edges)
    t_enable = need(values, "sched_ten")
    t_phase = need(values, "sched_tphase")
    t_phase_end = need(values, "sched_tphase_end")
    period = sorted(b - a for a, b in zip(taps0, taps0[1:]))[len(taps0) // 2]

    # edge k at tap 32 against edge k+1 at tap 0
    errors = [(taps0[k + 1], taps32[k] - taps0[k + 1], taps32[k] - taps0[k])
              for k in range(len(taps0) - 1)]
    window = [(e, d) for t, e, d in errors if t_phase <= t <= t_phase_end]
    if len(window) < 4:
        raise MeasureError("fewer than four PFD comparisons in the phase window")
    phase = sum(e for e, _ in window) / len(window)
    delay = sum(d for _, d in window) / len(window)
    result = {
        "phase_ps": abs(phase) * 1e12,
        "phase_signed_ps": phase * 1e12,
        "delay_periods": delay / period,
        "period_ns": period * 1e9,
    }

    # Lock is judged up to the end of the phase window, before the test hits disturb the
    # loop. A loop that locks inside the window keeps its late lock time, and the window's
    # mean then holds the comparisons that were still settling.
    before = [e for e in errors if e[0] <= t_phase_end]
    if before[0][0] >= t_phase:
        raise MeasureError("no PFD comparison before the phase window")
    locked_from = None
    for time, error, _ in reversed(before):
        if abs(error) > LOCK_PS * 1e-12:
            break
        locked_from = time
    if locked_from is None:
        return result, "the loop is not locked at the end of the phase window, so lock_us is not given"
    result["lock_us"] = (locked_from - t_enable) * 1e6
    result["locked_in_window"] = 1 if locked_from > t_phase else 0
    return result, None


def ready_figures(values, edges):
    """When ready rises, and the largest phase error of a comparison made while it is high."""
    if "ready_at" not in values:
        return {}, ["ready: does not rise in the run, so ready_us and ready_phase_ps are not given"]
    rise = values["ready_at"]
    fall = values.get("ready_fall", float("inf"))
    if fall <= rise:
        raise MeasureError("ready falls before it first rises")
    taps0, taps32 = pfd_edges(edges)
    errors = [abs(taps32[k] - taps0[k + 1]) for k in range(len(taps32))
              if k + 1 < len(taps0) and rise <= taps0[k + 1] < fall]
    result = {"ready_us": (rise - need(values, "sched_ten")) * 1e6}
    report = [] if fall == float("inf") else [f"ready: falls at {fall * 1e6:.4f} us"]
    if not errors:
        report.append("ready: no comparison is made while ready is high, so ready_phase_ps is not given")
    else:
        result["ready_phase_ps"] = max(errors) * 1e12
    return result, report


def hit_figures(values):
    errors = 0
    report = []
    for name in HITS:
        if name == "enlow" and values.get("sched_no_enlow") == 1:
            report.append("hit enlow: none, en is high from power-up in this run")
            continue
        bits = code_bits(need(values, f"code_{name}"))
        ok = code_ok(name, bits)
        errors += 0 if ok else 1
        report.append(f"hit {name}: code {''.join(map(str, bits))} ones {sum(bits)} {'ok' if ok else 'WRONG'}")
    offsets = []
    for name in OFFSET_HITS:
        start = need(values, f"t0_{name}") - need(values, f"th_{name}")
        stop = need(values, f"ts_{name}") - need(values, f"tr_{name}")
        offsets.append((start - stop) * 1e12)
    line = need(values, "t16_b15") - need(values, "t0_b15")
    return {
        "code_errors": errors,
        "start_offset_ps": sum(offsets) / len(offsets),
        "start_offset_worst_ps": max(offsets, key=abs),
        "bin_ps": line / 16 * 1e12,
    }, report


def supply_figures(values):
    vdd = need(values, "vdd_level")
    power = -need(values, "ivdd_power") * vdd
    idle = -need(values, "ivdd_idle")
    if power <= 0 or idle <= 0:
        raise MeasureError("supply current has the wrong sign")
    ripple = max(need(values, "vcn_max") - need(values, "vcn_min"),
                 need(values, "vcp_max") - need(values, "vcp_min"))
    return {
        "power_mw": power * 1e3,
        "idle_ua": idle * 1e6,
        "ripple_mv": ripple * 1e3,
        "vcn_lock_v": need(values, "vcn_mean"),
        "vcp_lock_v": need(values, "vcp_mean"),
    }


def figures(text):
    values, edges = parse_log(text)
    result, unlocked = loop_figures(values, edges)
    hits, report = hit_figures(values)
    if unlocked:
        report.append(f"loop: {unlocked}")
    result.update(hits)
    result.update(supply_figures(values))
    ready, lines = ready_figures(values, edges)
    result.update(ready)
    report += lines
    return result, report


def print_figures(name, figures_of):
    """Reads run.log in $SIGNOFF_DIR, prints the report lines and the figures; 1 if it can't."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(folder, "run.log")) as log:
            result, report = figures_of(log.read())
    except (OSError, MeasureError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for line in report:
        print(line)
    for figure, value in result.items():
        print(f"{figure} = {value:.6g}")
    return 0


def main():
    return print_figures("top_figures", figures)


if __name__ == "__main__":
    sys.exit(main())
