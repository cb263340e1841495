#!/usr/bin/env python3
# Usage: python3 sizing/gmid.py [--out sizing/gmid_tables.txt] [--jobs 2]

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time

import numpy as np

# SETUP
PDK_ROOT = os.environ.get("PDK_ROOT")
if not PDK_ROOT:
    sys.exit("gmid.py: PDK_ROOT is not set; it must point at the folder that holds sky130A")
MODEL_LIBRARY = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
CORNERS = (  # name, model section, supply (V), temperature (C)
    ("typical", "tt", 1.80, 27),
    ("slow_cold", "ss", 1.62, -40),
    ("fast_hot", "ff", 1.98, 125),
)
DEVICES = (("nfet", "sky130_fd_pr__nfet_01v8"), ("pfet", "sky130_fd_pr__pfet_01v8"))
LENGTHS = (0.15, 0.5, 1.0)  # um
WIDTH = 1.0  # um
SWEEP_STEP = 0.005  # V, fine grid for the threshold and the terminal gm
TABLE_START = 0.30
TABLE_STEP = 0.05
THRESHOLD_CURRENT = 0.1e-6  # A, times W/L
INSTANCE_PARAMETERS = ("gm", "gds", "cgg", "cgso", "cgdo", "cgbo")
RUN_TIMEOUT = 150  # s, per ngspice run
ERROR_PATTERN = re.compile(r"\berror\b|\bfatal\b|aborted|too small|singular matrix|failed", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def instance_tag(kind, length):
    return f"{kind[0]}{round(length * 100):03d}"


def vector_names(kind):
    names = []
    for length in LENGTHS:
        tag = instance_tag(kind, length)
        names.append(f"{tag}_id")
        names.extend(f"{tag}_{parameter}" for parameter in INSTANCE_PARAMETERS)
    return names


# NETLIST
def build_deck(corner, section, supply, temperature):
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    lines = [
        f"* gm/ID sweep, {corner}",
        f".lib {MODEL_LIBRARY} {section}",
        ".option num_threads=1",
        f".temp {temperature}",
        f"vrail rail 0 {supply}",
        "vgn gn 0 0",
        "vgp rail gp 0",  # |VGS| of every pfet
    ]
    saves = []
    lets = {"nfet": [], "pfet": []}
    for kind, model in DEVICES:
        for length in LENGTHS:
            tag = instance_tag(kind, length)
            drain = f"d{tag}"
            if kind == "nfet":
                gate, rail = "gn", "0"
            else:
                gate, rail = "gp", "rail"
            lines.append(f"vd{tag} {drain} 0 {supply / 2}")
            lines.append(
                f"x{tag} {drain} {gate} {rail} {rail} {model} w={WIDTH} l={length} nf=1 "
                f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
            )
            saves.append(f"i(vd{tag})")
            lets[kind].append(f"let {tag}_id = abs(i(vd{tag}))")
            for parameter in INSTANCE_PARAMETERS:
                vector = f"@m.x{tag}.m{model}[{parameter}]"
                saves.append(vector)
                lets[kind].append(f"let {tag}_{parameter} = {vector}")

    lines += [
        ".control",
        "set num_threads=1",
        "set rndseed=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "save " + " ".join(saves),
    ]
    for kind, source in (("nfet", "vgn"), ("pfet", "vgp")):
        lines.append(f"dc {source} 0 {supply + SWEEP_STEP / 2:.4f} {SWEEP_STEP}")
        lines += lets[kind]
        lines.append(f"wrdata {kind}.txt " + " ".join(vector_names(kind)))
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# PARSING
def parse_wrdata(text, expected):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) as arrays by name."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 2:
        raise ValueError("wrdata output has no data rows")
    header = rows[0]
    missing = [name for name in expected if name not in header]
    if missing:
        raise ValueError("wrdata output lacks " + ", ".join(missing))
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise ValueError(f"line {number} has {len(row)} fields, header has {len(header)}")
        try:
            values.append([float(field) for field in row])
        except ValueError:
            raise ValueError(f"line {number} is not numeric: {' '.join(row)}") from None
    table = np.array(values)
    if not np.all(np.isfinite(table)):
        raise ValueError("wrdata output contains a non-finite value")
    return {name: table[:, index] for index, name in enumerate(header)}


# SIMULATION
def run_corner(corner, section, supply, temperature, ngspice):
    deck = build_deck(corner, section, supply, temperature)
    with tempfile.TemporaryDirectory(prefix=f"gmid_{corner}_") as folder:
        with open(os.path.join(folder, "sweep.sp"), "w") as handle:
            handle.write(deck)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            result = subprocess.run(
                [ngspice, "-b", "sweep.sp"], cwd=folder, env=environment,
                capture_output=True, text=True, timeout=RUN_TIMEOUT,
            )
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{corner}: ngspice timed out after {RUN_TIMEOUT} s") from None
        log = result.stdout + result.stderr
        if result.returncode != 0:
            raise SimulationError(f"{corner}: ngspice exited with {result.returncode}\n{log[-2000:]}")
        # ngspice exits 0 after most errors, so its log is searched as well
        bad = [line for line in log.splitlines() if ERROR_PATTERN.search(line)]
        if bad:
            raise SimulationError(f"{corner}: ngspice reported\n" + "\n".join(bad[:20]))
        sweeps = {}
        points = int(round(supply / SWEEP_STEP)) + 1
        for kind, _ in DEVICES:
            path = os.path.join(folder, f"{kind}.txt")
            if not os.path.exists(path):
                raise SimulationError(f"{corner}: ngspice wrote no {kind}.txt")
            with open(path) as handle:
                try:
                    data = parse_wrdata(handle.read(), ["v-sweep"] + vector_names(kind))
                except ValueError as problem:
                    raise SimulationError(f"{corner}, {kind}: {problem}") from None
            grid = np.arange(points) * SWEEP_STEP
            if len(data["v-sweep"]) != points or np.max(np.abs(data["v-sweep"] - grid)) > 1e-6:
                raise SimulationError(f"{corner}, {kind}: sweep has {len(data['v-sweep'])} points, expected {points}")
            sweeps[kind] = data
    return sweeps


# FIGURES
def threshold(vgs, current, target):
    """|VGS| where the drain current first reaches target, interpolated in log(ID)."""
    above = np.nonzero(current >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise SimulationError(f"drain current never crosses {target:.3g} A inside the sweep")
    index = above[0]
    low, high = current[index - 1], current[index]
    if low <= 0:
        raise SimulationError("non-positive drain current below the threshold")
    fraction = (math.log(target) - math.log(low)) / (math.log(high) - math.log(low))
    return vgs[index - 1] + fraction * (vgs[index] - vgs[index - 1])


def device_table(data, tag, supply):
    vgs = data["v-sweep"]
    current = data[f"{tag}_id"]
    gm = data[f"{tag}_gm"]
    gds = data[f"{tag}_gds"]
    # op's cgg leaves out the overlap capacitance, which is added back here
    cgg = sum(data[f"{tag}_{name}"] for name in ("cgg", "cgso", "cgdo", "cgbo"))
    terminal_gm = np.gradient(current, vgs)

    rows = []
    count = int(math.floor((supply - TABLE_START) / TABLE_STEP + 1e-6)) + 1
    for step in range(count):
        target = TABLE_START + step * TABLE_STEP
        index = int(round(target / SWEEP_STEP))
        if abs(vgs[index] - target) > 1e-6:
            raise SimulationError(f"{tag}: no sweep point at {target:.3f} V")
        if current[index] <= 0 or cgg[index] <= 0:
            raise SimulationError(f"{tag}: non-positive ID or Cgg at {target:.3f} V")
        rows.append({
            "vgs": target,
            "id_per_width": current[index] / WIDTH * 1e6,
            "gm_over_id": gm[index] / current[index],
            "gds_over_id": gds[index] / current[index],
            "ft": gm[index] / (2 * math.pi * cgg[index]) * 1e-9,
            "cgg_per_width": cgg[index] / WIDTH * 1e15,
            "gm_excess": gm[index] / terminal_gm[index] - 1,
        })
    return rows


def collect(results):
    tables, thresholds = {}, {}
    for corner, _, supply, _ in CORNERS:
        for kind, _ in DEVICES:
            data = results[corner][kind]
            for length in LENGTHS:
                tag = instance_tag(kind, length)
                tables[corner, kind, length] = device_table(data, tag, supply)
                target = THRESHOLD_CURRENT * WIDTH / length
                thresholds[corner, kind, length] = threshold(data["v-sweep"], data[f"{tag}_id"], target)
    return tables, thresholds


# REPORT
def format_report(tables, thresholds):
    lines = [
        "Generated by sizing/gmid.py from ngspice runs on the SKY130 models. Do not edit by hand.",
        "",
        "Models: $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, sections tt, ss and ff.",
        f"Devices: W = {WIDTH:g} um, nf = 1, ad = as = W x 0.29, pd = ps = 2 (W + 0.29), source and bulk at their rail, |VDS| = VDD/2.",
        "ID is the current of the drain voltage source. gm, gds and Cgg are the device operating-point values of the BSIM4",
        "instance inside the kit subcircuit (@m.xNAME.msky130_fd_pr__nfet_01v8[gm] and so on), saved across a .dc sweep.",
        "Cgg = cgg + cgso + cgdo + cgbo, because the instance cgg alone leaves out the overlap capacitance.",
        "fT = gm / (2 pi Cgg).",
    ]
    worst = max(
        ((row["gm_excess"], key, row["vgs"]) for key, rows in tables.items() for row in rows
         if row["id_per_width"] > 0.01),
        key=lambda item: abs(item[0]),
    )
    excess, (corner, kind, length), vgs = worst
    lines += [
        "The instance gm is intrinsic. The source resistance (rdsmod = 1) lies outside it, so the terminal dID/dVGS",
        f"of the same sweep is lower, by at most {100 * excess:.1f} % ({kind}, L = {length:g} um, {corner}, |VGS| = {vgs:.2f} V,",
        "rows with ID/W above 0.01 uA/um).",
        "",
        "CONSTANT-CURRENT THRESHOLD",
        "",
        "|VGS| (V) at ID = 100 nA x W/L, from a 5 mV sweep interpolated in log(ID).",
        "",
        "device  L (um)" + "".join(f"  {f'{name} ({supply:.2f} V)':>18}" for name, _, supply, _ in CORNERS),
    ]
    for kind, _ in DEVICES:
        for length in LENGTHS:
            lines.append(f"{kind:<6}  {length:6.2f}" + "".join(
                f"  {thresholds[name, kind, length]:18.3f}" for name, _, _, _ in CORNERS))

    columns = ("|VGS|", "ID/W", "gm/ID", "gds/ID", "fT", "Cgg/W")
    units = ("(V)", "(uA/um)", "(1/V)", "(1/V)", "(GHz)", "(fF/um)")
    widths = (6, 11, 8, 9, 9, 8)
    for corner, section, supply, temperature in CORNERS:
        for kind, _ in DEVICES:
            for length in LENGTHS:
                lines += [
                    "",
                    f"{kind.upper()} L = {length:g} um, {corner.upper()} ({section}, {supply:.2f} V, {temperature} C), "
                    f"|VDS| = {supply / 2:.2f} V",
                    "",
                    "".join(f"{name:>{width}}" for name, width in zip(columns, widths)),
                    "".join(f"{unit:>{width}}" for unit, width in zip(units, widths)),
                ]
                for row in tables[corner, kind, length]:
                    lines.append(
                        f"{row['vgs']:6.2f}{row['id_per_width']:11.4g}{row['gm_over_id']:8.2f}"
                        f"{row['gds_over_id']:9.4f}{row['ft']:9.3f}{row['cgg_per_width']:8.3f}"
                    )
    return "\n".join(lines) + "\n"


def main(argv=None):
    here = os.path.dirname(os.path.abspath(__file__))
    parser = argparse.ArgumentParser(description="gm/ID tables of the SKY130 1.8 V MOSFETs at three corners")
    parser.add_argument("--out", default=os.path.join(here, "gmid_tables.txt"))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    arguments = parser.parse_args(argv)

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        print("gmid.py: ngspice not found on PATH", file=sys.stderr)
        return 1

    start = time.monotonic()
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {name: pool.submit(run_corner, name, section, supply, temperature, ngspice)
                       for name, section, supply, temperature in CORNERS}
            results = {name: future.result() for name, future in futures.items()}
        tables, thresholds = collect(results)
    except SimulationError as problem:
        print(f"gmid.py: {problem}", file=sys.stderr)
        return 1
    report = format_report(tables, thresholds)
    print(f"gmid.py: {len(CORNERS)} corners in {time.monotonic() - start:.0f} s", file=sys.stderr)

    # write through a temporary file so that a failed run leaves the old table whole
    folder = os.path.dirname(os.path.abspath(arguments.out))
    with tempfile.NamedTemporaryFile("w", dir=folder, delete=False, suffix=".tmp") as handle:
        handle.write(report)
    os.chmod(handle.name, 0o644)
    os.replace(handle.name, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
