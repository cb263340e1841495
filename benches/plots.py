"""Plots for the datasheet, from the runs of runs/plots.toml and from a model bench log."""
import argparse
import re
import sys
from pathlib import Path

NUMBER = r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"
SWEEP_POINT = re.compile(rf"^point: vcn {NUMBER} V, vcp {NUMBER} V, "
                         rf"(?:unit {NUMBER} ps|tap 32 still low at {NUMBER} ns)\s*$")
BIN_LINE = re.compile(rf"^bin ([0-9]+): dnl {NUMBER} lsb, inl {NUMBER} lsb, count ([0-9]+)\s*$")
CORNER_LINE = re.compile(r"^\* run at (.+?)\s*$", re.M)
VDD_LINE = re.compile(rf"^\.param vdd={NUMBER}\s*$", re.M)
TEMP_LINE = re.compile(rf"^\.temp {NUMBER}\s*$", re.M)
PROCESS_LINE = re.compile(r"^\.include \S*/corners/(tt|ss|ff|sf|fs)\.spice\s*$", re.M)

CORNERS = ("typical", "slow_cold", "fast_hot")
LOCKED_UNIT_PS = 312.5
WAVE_COLUMNS = ["time", "v(vcn)", "v(vcp)", "v(en)", "v(ready)"]
BINS = 16
WIDTH_IN, HEIGHT_IN, DPI = 6.4, 4.0, 100


class PlotError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path.read_text()


# RUN FOLDERS
def run_conditions(deck_text, deck_name="run.sp"):
    """Process, supply and temperature line and vdd of a run, from the deck signoff wrote."""
    corner = CORNER_LINE.search(deck_text)
    vdd = VDD_LINE.search(deck_text)
    if not corner or not vdd:
        raise PlotError(f"{deck_name} has no '* run at' line or no '.param vdd=' line")
    return corner.group(1), float(vdd.group(1))


def run_folder(out, bench, corner):
    folder = Path(out) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing: no run of {bench} at {corner} under {out}")
    return folder


# UNIT DELAY SWEEP
def sweep_points(log, vdd):
    """(vcn, vcp, unit delay in ps or None where tap 32 stayed low) of each sweep point, in order."""
    points = []
    for line in log.splitlines():
        if not line.startswith("point:"):
            continue
        match = SWEEP_POINT.match(line)
        if not match:
            raise PlotError(f"garbled sweep line: {line!r}")
        vcn, vcp, unit, _ = match.groups()
        points.append((float(vcn), float(vcp), float(unit) if unit is not None else None))
    if not points:
        raise PlotError("no sweep point lines")
    steps = [later[0] - earlier[0] for earlier, later in zip(points, points[1:])]
    if any(step <= 0 for step in steps):
        raise PlotError("sweep points are not in rising order of vcn")
    if abs(points[-1][0] - vdd) > 1e-6:
        raise PlotError(f"the sweep ends at vcn {points[-1][0]} V, short of the supply {vdd} V")
    if all(unit is None for _, _, unit in points):
        raise PlotError("tap 32 switched at no sweep point")
    return points


def read_sweep(out, corner):
    folder = run_folder(out, "unit_delay", corner)
    conditions, vdd = run_conditions(read(folder / "run.sp"), folder / "run.sp")
    try:
        points = sweep_points(read(folder / "run.log"), vdd)
    except PlotError as error:
        raise PlotError(f"{folder / 'run.log'}: {error}") from None
    return conditions, points


# LOCK TRANSIENT
def lock_wave(text):
    """Columns of the lock run's wrdata file, by name."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows or rows[0] != WAVE_COLUMNS:
        raise PlotError(f"the header is not {' '.join(WAVE_COLUMNS)}")
    columns = {name: [] for name in WAVE_COLUMNS}
    for number, row in enumerate(rows[1:], 2):
        try:
            values = [float(value) for value in row]
        except ValueError:
            values = []
        if len(values) != len(WAVE_COLUMNS):
            raise PlotError(f"garbled row {number}: {' '.join(row)!r}")
        for name, value in zip(WAVE_COLUMNS, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 2:
        raise PlotError("fewer than two rows")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise PlotError("time does not rise from row to row")
    return columns


def figures(log, names):
    """Values of the lines 'name = number' that the deck's measures print, for the names given."""
    found = {}
    for name in names:
        lines = re.findall(rf"^{name}\s*=.*$", log, re.M)
        if not lines:
            raise PlotError(f"no line '{name} = number'")
        match = re.match(rf"^{name}\s*=\s*{NUMBER}(\s|$)", lines[-1])
        if not match:
            raise PlotError(f"garbled line: {lines[-1]!r}")
        found[name] = float(match.group(1))
    return found


def read_lock(out):
    folder = run_folder(out, "top_lock", "typical")
    conditions, _ = run_conditions(read(folder / "run.sp"), folder / "run.sp")
    try:
        times = figures(read(folder / "run.log"), ["en_at", "ready_at"])
    except PlotError as error:
        raise PlotError(f"{folder / 'run.log'}: {error}") from None
    path = folder / "lock_wave.txt"
    try:
        wave = lock_wave(read(path))
    except PlotError as error:
        raise PlotError(f"{path}: {error}") from None
    return conditions, wave, times["en_at"], times["ready_at"]


# LINEARITY
def linearity(log):
    """DNL and INL (LSB) and count of bins 0 to 15, from the model bench's bin lines."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("bin "):
            continue
        match = BIN_LINE.match(line)
        if not match:
            raise PlotError(f"garbled bin line: {line!r}")
        k = int(match.group(1))
        if k >= BINS or k in found:
            raise PlotError(f"bin {k} is out of range or given twice")
        found[k] = (float(match.group(2)), float(match.group(3)), int(match.group(4)))
    missing = [k for k in range(BINS) if k not in found]
    if missing:
        raise PlotError("no line for bin " + ", ".join(str(k) for k in missing))
    return [found[k] for k in range(BINS)]


def header_conditions(text):
    """Process, supply and temperature from the header signoff writes for a command bench."""
    process = PROCESS_LINE.search(text)
    vdd = VDD_LINE.search(text)
    temp = TEMP_LINE.search(text)
    if not (process and vdd and temp):
        raise PlotError("header.spice has no corner include, '.param vdd=' or '.temp' line")
    return f"{process.group(1)}, {float(vdd.group(1)):g} V, {float(temp.group(1)):g} C"


def log_label(path):
    """Corner and sample of a model run, from its folder name and the header beside its log."""
    folder = Path(path).parent
    label = folder.name.replace("_sample_", ", sample ")
    header = folder / "header.spice"
    if not header.is_file():
        raise PlotError(f"{header} is missing: give the corner and sample with --label")
    return f"{label} ({header_conditions(header.read_text())})"


# PLOTTING
def figure():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    fig, axes = pyplot.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    return pyplot, fig, axes


def save(pyplot, fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    pyplot.close(fig)
    print(f"wrote {path}")


def plot_unit_delay(out, png):
    sweeps = [(corner, *read_sweep(out, corner)) for corner in CORNERS]
    pyplot, fig, axes = figure()
    for corner, conditions, points in sweeps:
        kept = [(vcn, unit) for vcn, _, unit in points if unit is not None]
        axes.plot([vcn for vcn, _ in kept], [unit for _, unit in kept], marker=".", label=f"{corner} ({conditions})")
        left_out = len(points) - len(kept)
        print(f"{corner}: {len(kept)} points, {left_out} left out (tap 32 still low), "
              f"unit {kept[-1][1]:.1f} ps at vcn {kept[-1][0]} V")
    axes.axhline(LOCKED_UNIT_PS, color="black", linestyle="--", linewidth=1, label="locked unit, 312.5 ps")
    axes.set_xlabel("vcn (V)")
    axes.set_ylabel("unit delay (ps)")
    axes.set_title("DLL trim chain, 32-unit delay / 32, vcp from bias_gen (runs/unit_delay.sp)", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(pyplot, fig, png)


def plot_lock(out, png):
    conditions, wave, enable, ready = read_lock(out)
    time_us = [(t - enable) * 1e6 for t in wave["time"]]
    kept = [k for k, t in enumerate(time_us) if t >= 0]
    pyplot, fig, axes = figure()
    labels = {"vcn": "vcn", "vcp": "vcp", "ready": f"ready, up at {(ready - enable) * 1e6:.3f} us"}
    for name, label in labels.items():
        values = wave[f"v({name})"]
        axes.plot([time_us[k] for k in kept], [values[k] for k in kept], label=label,
                  linestyle=":" if name == "ready" else "-")
    axes.set_xlim(0, time_us[-1])
    axes.set_xlabel("time from en rising (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title("dll_tdc lock from en rising, no hits (runs/top_lock.sp)", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(title=f"typical ({conditions})", fontsize=8, title_fontsize=8, loc="lower right",
                bbox_to_anchor=(0.69, 0.06))
    save(pyplot, fig, png)
    end = len(time_us) - 1
    print(f"en at {enable * 1e9:.2f} ns, ready {(ready - enable) * 1e6:.3f} us after en, "
          f"at the end vcn {wave['v(vcn)'][end]:.3f} V, vcp {wave['v(vcp)'][end]:.3f} V")


def plot_linearity(log_path, png, label):
    bins = linearity(read(log_path))
    label = label or log_label(log_path)
    pyplot, fig, axes = figure()
    axes.bar(range(BINS), [dnl for dnl, _, _ in bins], width=0.6, label=f"DNL, {label}")
    axes.plot(range(BINS), [inl for _, inl, _ in bins], color="black", marker="o", markersize=3,
              label=f"INL, {label}")
    axes.axhline(0, color="gray", linewidth=0.8)
    axes.set_xticks(range(BINS))
    axes.set_xlabel("bin")
    axes.set_ylabel("DNL, INL (LSB)")
    axes.set_title("Channel model code density (benches/model_bench.py)", fontsize=10)
    axes.grid(True, axis="y", alpha=0.3)
    axes.legend(fontsize=8)
    save(pyplot, fig, png)
    print(f"worst |DNL| {max(abs(dnl) for dnl, _, _ in bins):.4f} LSB, "
          f"worst |INL| {max(abs(inl) for _, inl, _ in bins):.4f} LSB")


def main():
    parser = argparse.ArgumentParser()
    plots = parser.add_subparsers(dest="plot", required=True)
    for name, source in (("unit-delay", "--out folder of the unit_delay runs"),
                         ("lock", "--out folder of the top_lock run")):
        command = plots.add_parser(name)
        command.add_argument("runs", help=source)
        command.add_argument("png")
    command = plots.add_parser("linearity")
    command.add_argument("log", help="log of one model bench run")
    command.add_argument("png")
    command.add_argument("--label", help="corner and sample for the legend (default: from the log's folder)")
    args = parser.parse_args()
    try:
        if args.plot == "unit-delay":
            plot_unit_delay(args.runs, args.png)
        elif args.plot == "lock":
            plot_lock(args.runs, args.png)
        else:
            plot_linearity(args.log, args.png, args.label)
    except PlotError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
