"""Flow bench: the histogram logic through ORFS on sky130hd, then slack, violations and derate from its reports."""
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
STAGE = Path("sky130hd") / "tdc_histogram" / "base"
CORNERS = ("slow", "fast")
METRIC_TOLERANCE_NS = 0.005

CORNER_LINE = re.compile(r"(?m)^corner (\w+): setup ([-+0-9.eE]+) ns, hold ([-+0-9.eE]+) ns\s*$")
ANTENNA_LINE = re.compile(r"(?m)^antenna violations: (\d+) nets\s*$")
ROUTE_VIOLATIONS = re.compile(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
DERATE_LINE = re.compile(r"(?m)^set_timing_derate\b(.*)$")


class BenchError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text()


def corner_slacks(text):
    """Worst setup and hold slack in ns over the corners of the corner report, and the lines by corner."""
    found = {}
    for corner, setup, hold in CORNER_LINE.findall(text):
        if corner in found:
            raise BenchError(f"the corner report gives {corner} twice")
        found[corner] = (float(setup), float(hold))
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise BenchError(f"the corner report has no line for {', '.join(missing)}")
    lines = [line for line in text.splitlines() if line.startswith("corner ")]
    if len(lines) != len(found):
        raise BenchError("the corner report has a line that does not parse")
    setup = min(found[corner][0] for corner in CORNERS)
    hold = min(found[corner][1] for corner in CORNERS)
    return setup, hold, found


def antenna_violations(text):
    found = ANTENNA_LINE.findall(text)
    if len(found) != 1:
        raise BenchError(f"the corner report gives {len(found)} antenna lines, not one")
    return int(found[0])


def route_violations(log):
    """Violations left by the last detailed routing pass."""
    found = ROUTE_VIOLATIONS.findall(log)
    if not found:
        raise BenchError("the routing log gives no violation count")
    return int(found[-1])


def derate_pct(sdc):
    """The smaller of the early and late derates in %, from the SDC that the flow wrote."""
    early, late = [], []
    for options in DERATE_LINE.findall(sdc):
        words = options.split()
        try:
            factor = float(words[-1])
        except (IndexError, ValueError):
            raise BenchError(f"cannot read the derate 'set_timing_derate{options}'") from None
        if "-early" in words and "-late" not in words:
            early.append(factor)
        elif "-late" in words and "-early" not in words:
            late.append(factor)
        else:
            raise BenchError(f"derate without one of -early and -late: 'set_timing_derate{options}'")
    if not early or not late:
        raise BenchError("the flow's SDC lacks an early or a late derate")
    return 100 * min(min(1 - factor for factor in early), min(factor - 1 for factor in late))


def check_metrics(metrics, setup, hold):
    """The flow's own final worst slacks must agree with the corner report."""
    for key, value in (("finish__timing__setup__ws", setup), ("finish__timing__hold__ws", hold)):
        if key not in metrics:
            raise BenchError(f"the flow's metrics have no {key}")
        if abs(float(metrics[key]) - value) > METRIC_TOLERANCE_NS:
            raise BenchError(f"{key} is {metrics[key]} ns in the flow's metrics, {value} ns in the corner report")


def figures(work):
    """setup_slack_ns, hold_slack_ns, violations and derate_pct from a finished flow in work."""
    work = Path(work)
    report = read(work / "reports" / STAGE / "6_corners.rpt")
    setup, hold, by_corner = corner_slacks(report)
    violations = route_violations(read(work / "logs" / STAGE / "5_2_route.log")) + antenna_violations(report)
    derate = derate_pct(read(work / "results" / STAGE / "6_final.sdc"))
    try:
        metrics = json.loads(read(work / "logs" / STAGE / "6_report.json"))
    except json.JSONDecodeError as error:
        raise BenchError(f"the flow's metrics do not parse: {error}") from None
    check_metrics(metrics, setup, hold)
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": violations, "derate_pct": derate}, by_corner


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    work.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        run = subprocess.run(["bash", str(SCRIPT)], stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    minutes = (time.monotonic() - start) / 60
    if run.returncode != 0:
        print(f"flow bench: flow/run.sh stopped with code {run.returncode}, see {work / 'flow.log'}", file=sys.stderr)
        return 1
    try:
        values, by_corner = figures(work)
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    print(f"flow took {minutes:.1f} min")
    for corner, (setup, hold) in by_corner.items():
        print(f"{corner}: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
