#!/usr/bin/env python3
"""Cuts a simulator log down to the measure lines that the figure scripts read."""
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))
from top_figures import MEASURE, PROGRESS  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("log", help="run.log of a recorded run")
    parser.add_argument("case", help="file to write under tests/cases")
    parser.add_argument("--source", required=True, help="the run that wrote the log, for the first line")
    args = parser.parse_args()
    text = PROGRESS.sub("\n", pathlib.Path(args.log).read_text())
    lines = [line.rstrip() for line in text.splitlines() if MEASURE.match(line)]
    if not lines:
        raise SystemExit(f"no measure lines in {args.log}")
    first = f"* {args.source}: run.log trimmed by tests/cases/trim_log.py to its measure lines"
    pathlib.Path(args.case).write_text("\n".join([first] + lines) + "\n")


if __name__ == "__main__":
    main()
