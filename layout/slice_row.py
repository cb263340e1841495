import sys
from collections import defaultdict
from pathlib import Path

RAILS = {"vdd", "vss", "vcn", "vcp"}
CORE_SLICE = 8  # a slice in the middle of the core's line


def net_capacitance(netlist):
    """{net: farads}, every capacitor counted on each net that it touches, coupling included.

    With wire resistance a net's pieces are NET__PIECE, and they are summed into NET.
    """
    total = defaultdict(float)
    for line in netlist.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc":
            for net in {word.split("__")[0] for word in words[1:3]}:
                total[net] += float(words[3])
    return dict(total)


def compare(lone, row, core):
    """(net, lone, middle of the row, core slice) in farads for each net of the slice; None where not comparable.

    A tap joins one slice's out to the next one's in, so the lone slice's in and out together stand against
    the taps on either side. Rails are left out, since the row's and the core's run through every slice, and
    the core's clock pins are one net, the stop tree.
    """
    inner = [net for net in sorted(lone) if net not in RAILS | {"in", "out", "clk", "q"}]
    pairs = [(net, [net], [f"x1_{net}"], [f"xs{CORE_SLICE}_{net}"]) for net in inner]
    pairs += [("clk", ["clk"], ["clk1"], []), ("q", ["q"], ["q1"], [f"q{CORE_SLICE}"]),
              ("tap before", ["in", "out"], ["b"], [f"t{CORE_SLICE - 1}"]),
              ("tap after", ["in", "out"], ["c"], [f"t{CORE_SLICE}"])]
    tables = (lone, row, core)
    missing = [net for _, *columns in pairs for names, table in zip(columns, tables) for net in names if net not in table]
    if missing:
        raise ValueError(f"nets missing from the extracted netlists: {missing}")
    return [(name, *(sum(table[net] for net in names) if names else None for names, table in zip(columns, tables)))
            for name, *columns in pairs]


def main():
    lone, row, core = (net_capacitance(Path(path).read_text()) for path in sys.argv[1:4])
    try:
        table = compare(lone, row, core)
    except ValueError as error:
        sys.exit(str(error))
    print(f"| Net | Lone slice (fF) | Middle of three (fF) | Core slice {CORE_SLICE} (fF) |")
    print("|---|---|---|---|")
    for name, *values in table:
        print(f"| {name} | " + " | ".join("" if value is None else f"{value * 1e15:.3f}" for value in values) + " |")


if __name__ == "__main__":
    main()
