"""Time taken by a sign-off run: CPU of each configuration, and ngspice's own time for each bench."""
import argparse
import collections
import pathlib
import re
import sys

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = *([0-9.]+)", re.M)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = *([0-9.]+)", re.M)


class ReportError(Exception):
    pass


def bench_of(log, root):
    """Configuration and bench of a run log under build/signoff/CONFIG/..."""
    parts = log.relative_to(root).parts
    config = parts[0]
    if "faults" in parts:
        return config, "fault " + parts[parts.index("faults") + 1]
    if "spec" in parts:
        return config, parts[parts.index("spec") + 1]
    return config, "/".join(parts[1:-1])


def bench_times(root):
    """Per (configuration, bench): logs, ngspice elapsed and analysis seconds, logs without them.

    A deck's run writes run.log and a command's command.log, which holds the totals of every
    ngspice run that the command made.
    """
    table = collections.defaultdict(lambda: [0, 0.0, 0.0, 0])
    logs = [*root.rglob("run.log"), *root.rglob("command.log")]
    for log in sorted(logs):
        text = log.read_text(errors="replace")
        row = table[bench_of(log, root)]
        row[0] += 1
        elapsed, analysis = ELAPSED.findall(text), ANALYSIS.findall(text)
        if elapsed and analysis:
            row[1] += sum(map(float, elapsed))
            row[2] += sum(map(float, analysis))
        else:
            row[3] += 1
    return dict(table)


def config_cpu(path):
    """User and system seconds and wall seconds, as /usr/bin/time -f '%U %S %e' writes them."""
    fields = path.read_text().split()
    if len(fields) < 3:
        raise ReportError(f"{path}: expected user, system and wall seconds")
    try:
        user, system, wall = (float(f) for f in fields[-3:])
    except ValueError as error:
        raise ReportError(f"{path}: {error}") from error
    return user + system, wall


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--signoff", default="build/signoff", help="folder of the sign-off runs")
    parser.add_argument("--cpu", nargs="+", required=True, help="time files of the configurations")
    args = parser.parse_args()
    try:
        total = 0.0
        print("| Configuration | CPU time | Wall time |")
        print("|---|---|---|")
        for path in map(pathlib.Path, args.cpu):
            cpu, wall = config_cpu(path)
            total += cpu
            print(f"| {path.stem.removeprefix('cpu-')} | {cpu / 60:.1f} min | {wall / 60:.1f} min |")
        print(f"| all | {total / 60:.1f} min | |")
        print()
        print("| Configuration | Bench | Runs | ngspice time, all runs | of which analysis |")
        print("|---|---|---|---|---|")
        for (config, bench), (runs, elapsed, analysis, unfinished) in sorted(bench_times(pathlib.Path(args.signoff)).items()):
            note = f" ({unfinished} without ngspice totals)" if unfinished else ""
            print(f"| {config} | {bench} | {runs}{note} | {elapsed / 60:.1f} min | {analysis / 60:.1f} min |")
    except (OSError, ReportError) as error:
        print(f"cpu_report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
