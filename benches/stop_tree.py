import os
import re
import subprocess
import sys
from pathlib import Path

LATCHES = 17

# Lock points of the top bench at each corner (schematic). The line is idle in this bench, so they
# only set its static state.
LOCK = {"typical": (0.943, 0.551), "slow_cold": (1.017, 0.155), "fast_hot": (0.906, 0.894)}

DECK = """stop tree spread over the latch clock pins
.include {header}
.include {netlist}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vcn vcn 0 {vcn}
vcp vcp 0 {vcp}

* STOP BUFFER
* the channel's B2 inverter, fed by a 60 ps edge through 100 ohm
vin drive 0 pwl(0 {vdd} 0.1n {vdd} 0.16n 0)
rin drive stop_mid 100
XB2P stop stop_mid vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XB2N stop stop_mid vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* CORE
* start held low through 100 ohm, so the line is empty
vstart start_source 0 0
rstart start_source start 100
xcore start stop vcn vcp {outputs} vdd vss tdc_core

.control
* KLU, because the supply meshes of the extracted core make Sparse's factorisation about 15 times slower
option klu
save v(stop_mid) {saved}
tran 1p 0.8n
meas tran t_in when v(stop_mid)={half} fall=1
{measures}
.endc
.end
"""


def clock_pins(netlist):
    """{latch: node} for each latch's clock pin, taken as the gate of its clock transistor (tail to vss)."""
    found = {}
    for line in netlist.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or "nfet" not in words[5]:
            continue
        drain, gate, source = words[1:4]
        bases = {drain.split("__")[0], source.split("__")[0]}
        for base in bases - {"vss"}:
            match = re.fullmatch(r"xs(\d+)_xlatch_tail", base)
            if match and "vss" in bases and int(match[1]) < LATCHES:
                found.setdefault(int(match[1]), []).append(gate)
    wrong = [k for k in range(LATCHES) if len(found.get(k, [])) != 1]
    if wrong:
        raise ValueError(f"no single clock transistor found for latches {wrong}")
    return {k: found[k][0] for k in range(LATCHES)}


def arrivals(log):
    """{latch: seconds} from the measures in an ngspice log, and the buffer's input crossing."""
    values = dict(re.findall(r"(?m)^\s*(t_in|t\d+)\s*=\s*([-+0-9.eE]+)", log))
    missing = [name for name in ["t_in", *(f"t{k}" for k in range(LATCHES))] if name not in values]
    if missing:
        raise ValueError(f"measures missing from the log: {missing}")
    return float(values["t_in"]), {k: float(values[f"t{k}"]) for k in range(LATCHES)}


def spread(times):
    """Latest minus earliest arrival, and the two latches."""
    early = min(times, key=times.get)
    late = max(times, key=times.get)
    return times[late] - times[early], early, late


def main():
    header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    vdd, corner = float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"]
    try:
        pins = clock_pins(Path(netlist).read_text())
    except ValueError as error:
        sys.exit(f"{netlist}: {error}")
    vcn, vcp = LOCK[corner]
    deck = DECK.format(
        header=header, netlist=netlist, vdd=vdd, vcn=vcn, vcp=vcp, half=vdd / 2,
        outputs=" ".join(f"q{k}" for k in range(LATCHES)),
        saved=" ".join(f"v(xcore.{pins[k]})" for k in range(LATCHES)),
        measures="\n".join(f"meas tran t{k} when v(xcore.{pins[k]})={vdd / 2} rise=1" for k in range(LATCHES)))
    path = Path(folder) / "stop_tree.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    (Path(folder) / "stop_tree.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"(?m)^\s*(Error|Fatal)", run.stdout + run.stderr):
        sys.exit(f"ngspice failed, see {folder}/stop_tree.log")
    try:
        start, times = arrivals(run.stdout)
    except ValueError as error:
        sys.exit(f"{error}, see {folder}/stop_tree.log")
    width, early, late = spread(times)
    print(f"spread_ps = {width * 1e12:.4g}")
    print(f"delay_ps = {(sum(times.values()) / LATCHES - start) * 1e12:.4g}")
    print(f"earliest_latch = {early}")
    print(f"latest_latch = {late}")


if __name__ == "__main__":
    main()
