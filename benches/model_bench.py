"""Model bench: transistor runs of the trim chain, the core and the unit at one corner and sample, then the model."""
import os
import re
import sys
from pathlib import Path

import core

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import channel  # noqa: E402

TRIM_DECK = ROOT / "benches" / "model_trim.sp"
NOISE_DECK = ROOT / "benches" / "model_noise.sp"

NUMBER = r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"
TABLE_POINT = re.compile(rf"(?m)^(?:lock search|table): vcn {NUMBER} V, 32 units {NUMBER} ns\s*$")

# A plain run draws the model's own DLL mismatch from this seed, a sampled run from its sample's.
PLAIN_SEED = 1
RATE_HZ = 10e6
PERIODS = 20_000_000


def table_points(log):
    """(vcn, 32-unit delay in ns) of the trim chain, from the lock search and the two table runs."""
    points = {}
    for vcn, delay in TABLE_POINT.findall(log):
        points[round(float(vcn), 6)] = float(delay)
    if len(points) < 3:
        raise core.BenchError(f"the trim deck gave {len(points)} table points, not 3 or more")
    return sorted(points.items())


def trim(header, netlist, folder):
    """Lock control of the trim chain and the DLL unit delay table around it."""
    log = core.simulate("trim", core.compose(TRIM_DECK, header, netlist), folder)
    found = core.figures(log, ["vcn_lock_v", "vcp_lock_v"], "the trim deck")
    points = table_points(log)
    table = channel.DelayTable([vcn for vcn, _ in points], [1000 * delay / 32 for _, delay in points])
    return found, points, table, log


def noise(header, netlist, folder, vcn):
    """Timing jitter of one unit stage at the trim control, from .noise."""
    log = core.simulate("noise", core.compose(NOISE_DECK, header, netlist, f".csparam trim_vcn={vcn}\n"), folder)
    return core.figures(log, ["jitter_stage_ps", "jitter_ps", "stage_current_ua"], "the noise deck"), log


def measure(header, netlist, folder, seed):
    """Every transistor figure the model takes, with the decks' logs."""
    trim_figures, points, table, trim_log = trim(header, netlist, folder)
    vcn = trim_figures["vcn_lock_v"]
    control = f".param trim_vcn={vcn}\n"
    line_figures, units, edge_shapes, line_log = core.line(header, netlist, folder, control)
    latch_figures, sampling, latch_log = core.latches(header, netlist, folder, edge_shapes, seed)
    noise_figures, noise_log = noise(header, netlist, folder, vcn)
    figures = {**trim_figures, **line_figures, **latch_figures, **noise_figures}
    return figures, points, table, units, sampling, [trim_log, line_log, latch_log, noise_log]


def evaluate(figures, table, units, sampling, seed):
    """The model at the trim control and at its own lock point: agreement, DNL and INL."""
    line = channel.Line(unit_ps=units, sampling_ps=sampling, skew_ps=figures["stop_skew_ps"],
                        start_offset_ps=figures["start_offset_ps"], stage_jitter_ps=figures["jitter_stage_ps"])
    agreement = channel.agreement_pct(table, figures["vcn_lock_v"], figures["bin_ps"])
    lock_vcn, locked = channel.lock(table, line, seed)
    density = channel.code_density(locked, seed, rate_hz=RATE_HZ, periods=PERIODS)
    return {
        "model_bin_ps": float(table.unit_ps(figures["vcn_lock_v"])),
        "agreement_pct": agreement,
        "model_lock_vcn_v": lock_vcn,
        "model_lock_bin_ps": float(sum(locked.unit_ps) / len(locked.unit_ps)),
        "dnl_lsb": density.worst_dnl,
        "inl_lsb": density.worst_inl,
    }, density


def main():
    header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    sample = os.environ.get("SIGNOFF_SEED") or None
    seed = int(sample) if sample else None
    try:
        figures, points, table, units, sampling, logs = measure(header, netlist, folder, seed)
        model_figures, density = evaluate(figures, table, units, sampling, seed if seed is not None else PLAIN_SEED)
    except (core.BenchError, ValueError) as error:
        sys.exit(f"model: {error}")

    for vcn, delay in points:
        print(f"table: vcn {vcn:.6g} V, unit {1000 * delay / 32:.6g} ps")
    for k, delay in enumerate(units, 1):
        print(f"unit {k}: {delay:.6g} ps")
    for k, (zero, one) in enumerate(sampling):
        print(f"latch {k}: sampling point {zero:.6g} ps holding 0, {one:.6g} ps holding 1")
    for k, (dnl, inl) in enumerate(zip(density.dnl, density.inl)):
        print(f"bin {k}: dnl {dnl:+.4f} lsb, inl {inl:+.4f} lsb, count {int(density.counts[k + 1])}")
    print(f"hits below bin 0 {int(density.counts[0])}, overflow {int(density.counts[17])}")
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
