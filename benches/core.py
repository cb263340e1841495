"""Core decks: the TDC line at a given control, then its latches alone, at one corner and sample."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LINE_DECK = ROOT / "benches" / "core_line.sp"
LATCH_DECK = ROOT / "benches" / "core_latch.sp"

# signoff's own deck runs read these settings
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# The latch deck draws its mismatch from a seed of its own. With the line deck's seed its latches
# would repeat the draws of the line deck's first devices. ngspice keeps the first seed option it
# reads, so the header's own line is changed.
LATCH_SEED_OFFSET = 100000
SEED = re.compile(r"(?m)^\.option seed=(\d+)")

FIGURE = re.compile(r"(?m)^([a-z_0-9]+) = ([-+0-9.eE]+)\s*$")
SHAPE = re.compile(r"(?m)^(tap|clock) shape ([0-4]): ([-+0-9.eE]+) s\s*$")
ELAPSED = re.compile(r"(?m)^Total elapsed time \(seconds\) = *([0-9.]+)")
ANALYSIS = re.compile(r"(?m)^Total analysis time \(seconds\) = *([0-9.]+)")


class BenchError(Exception):
    pass


def compose(deck, header, netlist, extra=""):
    """The deck's title line, then the corner's header and netlist, extra lines, and the deck's body."""
    title, body = deck.read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    return f"{title}\n.include {header}\n.include {netlist}\n{extra}{body}"


def simulate(name, text, folder):
    """Runs one deck in folder with signoff's settings; returns its log."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), ROOT=str(ROOT))
    run = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=folder, env=env)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or re.search(r"(?m)^\s*(Error|Fatal)", log) or not ELAPSED.search(log):
        raise BenchError(f"ngspice failed on {deck}, see {folder / (name + '.log')}")
    return log


def figures(log, names, source):
    """The named 'name = value' figures of a log; every one must be there."""
    found = dict(FIGURE.findall(log))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source} printed no {', '.join(missing)}")
    return {name: float(found[name]) for name in names}


def shapes(log):
    """csparam lines that hand the line's tap and clock edges to the latch deck."""
    found = {(kind, int(j)): value for kind, j, value in SHAPE.findall(log)}
    missing = [f"{kind} {j}" for kind in ("tap", "clock") for j in range(5) if (kind, j) not in found]
    if missing:
        raise BenchError(f"the line deck printed no edge shape for {', '.join(missing)}")
    return "".join(f".csparam {kind}_shape_{j}={found[kind, j]}\n" for kind in ("tap", "clock") for j in range(5))


def line(header, netlist, folder, control):
    """Unit delays, stop skew and start offset of the core at the control that the .param lines give;
    the figures and the latch deck's shapes."""
    log = simulate("line", compose(LINE_DECK, header, netlist, control), folder)
    names = ["vcn_core_v", "vcp_core_v", "bin_ps", "unit_sigma_pct", "unit_worst_pct", "stop_skew_ps",
             "start_offset_ps", "tap_rise_ps", "clock_rise_ps"]
    units = [float(value) for value in re.findall(r"(?m)^unit \d+: ([-+0-9.eE]+) ps\s*$", log)]
    if len(units) != 16:
        raise BenchError(f"the line deck printed {len(units)} unit delays, not 16")
    return figures(log, names, "the line deck"), units, shapes(log), log


def latch_header(header, folder, seed):
    """The corner's header with the latch deck's seed, or the header itself without mismatch."""
    if seed is None:
        return header
    text = Path(header).read_text()
    if len(SEED.findall(text)) != 1:
        raise BenchError(f"{header} has no single seed option to move")
    path = Path(folder) / "latch_header.spice"
    path.write_text(SEED.sub(f".option seed={seed + LATCH_SEED_OFFSET}", text))
    return str(path)


def latches(header, netlist, folder, edge_shapes, seed):
    """Sampling points of seventeen latches holding 0 and 1."""
    header = latch_header(header, folder, seed)
    log = simulate("latch", compose(LATCH_DECK, header, netlist, edge_shapes), folder)
    names = ["latch_mean_ps", "latch_resolution_ps", "latch_sigma_ps", "latch_worst_ps", "history_ps",
             "history_mean_ps"]
    points = re.findall(r"(?m)^latch (\d+): sampling point ([-+0-9.eE]+) ps holding 0, ([-+0-9.eE]+) ps holding 1",
                        log)
    if len(points) != 17:
        raise BenchError(f"the latch deck printed {len(points)} sampling points, not 17")
    return figures(log, names, "the latch deck"), [(float(zero), float(one)) for _, zero, one in points], log
