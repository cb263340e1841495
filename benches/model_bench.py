"""Model bench: transistor runs of the trim chain, the core and the unit at one corner and sample, then the model."""
import os
import re
import sys
from pathlib import Path

import numpy as np

import core

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import channel, density  # noqa: E402

TRIM_DECK = ROOT / "benches" / "model_trim.sp"
NOISE_DECK = ROOT / "benches" / "model_noise.sp"

NUMBER = r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"
TABLE_POINT = re.compile(rf"(?m)^(?:lock search|table): vcn {NUMBER} V, (16|32) units {NUMBER} ns\s*$")

# A plain run draws the model's own DLL mismatch from this seed, a sampled run from its sample's.
PLAIN_SEED = 1
RATE_HZ = 10e6
PERIODS = 20_000_000
DRAWN_LIMIT_LSB = 0.3       # the DNL limit, for the count of drawn lines over it in the log


def table_points(log, units):
    """(vcn, delay in ns) of every point of a chain of the given number of units that a deck printed."""
    points = {}
    for vcn, count, delay in TABLE_POINT.findall(log):
        if int(count) == units:
            points[round(float(vcn), 6)] = float(delay)
    if len(points) < 2:
        raise core.BenchError(f"the log gave {len(points)} table points of {units} units, not 2 or more")
    return sorted(points.items())


def delay_table(points, units):
    return channel.DelayTable([vcn for vcn, _ in points], [1000 * delay / units for _, delay in points])


def trim(header, netlist, folder):
    """Lock control of the trim chain and its points, each 32-unit delay."""
    log = core.simulate("trim", core.compose(TRIM_DECK, header, netlist), folder)
    return core.figures(log, ["vcn_lock_v", "vcp_lock_v"], "the trim deck"), table_points(log, 32), log


def noise(header, netlist, folder, vcn):
    """Timing jitter of one unit stage at the line's control, from .noise."""
    log = core.simulate("noise", core.compose(NOISE_DECK, header, netlist, f".csparam trim_vcn={vcn}\n"), folder)
    return core.figures(log, ["jitter_stage_ps", "jitter_ps", "stage_current_ua"], "the noise deck"), log


def measure(header, netlist, folder, sampled, seed):
    """Every transistor figure the model takes, its delay table, and the decks' logs.

    A plain run trims the DLL chain and runs the core at that control, so the model's table
    (the chain's unit) and the line (the core's units) are independent and the agreement can
    fail. A sampled run finds the core's own lock control instead, and its table is the core's
    16-unit delay, because the chain's trim would take about a minute of each sample's 1.5
    minutes and moves neither DNL nor INL, which are ratios of bins.
    """
    figures, logs = {}, []
    if sampled:
        control = ".csparam line_vcn=0\n"
    else:
        trim_figures, points, trim_log = trim(header, netlist, folder)
        figures.update(trim_figures)
        logs.append(trim_log)
        control = f".csparam line_vcn={trim_figures['vcn_lock_v']}\n"
    line_figures, units, edge_shapes, line_log = core.line(header, netlist, folder, control)
    if sampled:
        points = table_points(line_log, 16)
    latch_figures, sampling, latch_log = core.latches(header, netlist, folder, edge_shapes, seed)
    noise_figures, noise_log = noise(header, netlist, folder, line_figures["vcn_core_v"])
    figures.update({**line_figures, **latch_figures, **noise_figures})
    logs += [line_log, latch_log, noise_log]
    table = delay_table(points, 16 if sampled else 32)
    return figures, points, table, units, sampling, logs


def evaluate(figures, table, units, sampling, seed, agreement):
    """The model at its own lock point (DNL and INL) and, for a plain run, at the trim control."""
    line = channel.Line(unit_ps=units, sampling_ps=sampling, skew_ps=figures["stop_skew_ps"],
                        start_offset_ps=figures["start_offset_ps"], stage_jitter_ps=figures["jitter_stage_ps"])
    lock_vcn, locked = channel.lock(table, line, seed)
    record = density.code_density(locked, seed, rate_hz=RATE_HZ, periods=PERIODS)
    drawn = density.drawn_dnl(line, seed)
    found = {
        "model_lock_vcn_v": lock_vcn,
        "model_lock_bin_ps": float(sum(locked.unit_ps) / len(locked.unit_ps)),
        "dnl_lsb": record.dnl_lsb,
        "inl_lsb": record.inl_lsb,
        "dnl_drawn_lsb": float(drawn.max()),
    }
    if agreement:
        found["model_bin_ps"] = float(table.unit_ps(figures["vcn_lock_v"]))
        found["agreement_pct"] = density.agreement_pct(table, figures["vcn_lock_v"], figures["bin_ps"])
    return found, record, drawn


def main():
    header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    sample = os.environ.get("SIGNOFF_SEED") or None
    seed = int(sample) if sample else None
    try:
        figures, points, table, units, sampling, logs = measure(header, netlist, folder, seed is not None, seed)
        model_figures, record, drawn = evaluate(figures, table, units, sampling, PLAIN_SEED if seed is None else seed,
                                         agreement=seed is None)
    except (core.BenchError, ValueError) as error:
        sys.exit(f"model: {error}")

    for vcn, unit in zip(table.vcn_v, table.points_ps):
        print(f"table: vcn {vcn:.6g} V, unit {unit:.6g} ps")
    for k, delay in enumerate(units, 1):
        print(f"unit {k}: {delay:.6g} ps")
    for k, (zero, one) in enumerate(sampling):
        print(f"latch {k}: sampling point {zero:.6g} ps holding 0, {one:.6g} ps holding 1")
    for k, (dnl, inl) in enumerate(zip(record.dnl, record.inl)):
        print(f"bin {k}: dnl {dnl:+.4f} lsb, inl {inl:+.4f} lsb, count {int(record.counts[k + 1])}")
    print(f"hits below bin 0 {int(record.counts[0])}, overflow {int(record.counts[17])}")
    print(f"lines drawn with this sample's spreads: {len(drawn)}, worst whole-bin |dnl| median "
          f"{np.median(drawn):.4f} lsb, 99th percentile {np.percentile(drawn, 99):.4f} lsb, "
          f"over {DRAWN_LIMIT_LSB} lsb {int(np.sum(drawn > DRAWN_LIMIT_LSB))}")
    for name, value in {**figures, **model_figures}.items():
        print(f"{name} = {value:.6g}")

    # ngspice's own totals of every deck, for the CPU report
    for log in logs:
        print(core.ELAPSED.search(log).group(0))
        analysis = core.ANALYSIS.search(log)
        if analysis:
            print(analysis.group(0))


if __name__ == "__main__":
    main()
