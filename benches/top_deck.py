#!/usr/bin/env python3
"""Writes the whole-channel decks: benches/top.sp and the longer runs in runs/."""
import argparse
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]
PERIOD = 10e-9
REF_START = 2.5e-9      # first rising edge of ref begins here
EDGE = 60e-12           # ref, en and hit edges
HIGH = 4.94e-9          # ref high time, so the period is 10 ns
BIN = 312.5e-12
HOLD = 16               # periods of the counted hold in loop_ctrl
HIT_WIDTH = 2e-9

# hits of the test sequence: name, bin centre (or a special place), expected count of ones
TESTS = (
    ("b0", 0, 1),
    ("b5", 5, 6),
    ("b10", 10, 11),
    ("b15", 15, 16),
    ("edge", "edge", None),     # bin 0 or no hit, at most one bubble
    ("over", "over", 17),
    ("none", None, 0),
    ("clear", "clear", None),   # lost in the clear (0) or taken after it (overflow)
    ("double", "double", 13),   # bin 12 first, bin 3 second; the first is measured
)
OFFSET_HITS = ("b0", "b5", "b10", "b15")
POWER_PERIODS = 10      # 100 ns power window, one hit in it
PHASE_PERIODS = 5       # the phase window is the last 50 ns of it, after slow_cold has settled
POWER_HIT_BIN = 7

# reference gaps: name, missing edges; two decks of two events each, so both halves run at once
GAPS = (("gap1", 1), ("gap2", 2), ("gap3", 3), ("gap250", 25))
GAP_DECKS = {
    "runs/top_gap_edges.sp": GAPS[:2],
    "runs/top_gap_long.sp": GAPS[2:],
}
# A gap can restart the loop, and the restarted hold counts from the first edge after the gap. A relock
# from there takes up to 0.56 us, as one from enable does, so every lock, from enable or from a gap,
# gets 70 periods of reference from the start of its hold to the next event.
GAP_SETTLE = 70
CROSSING_SLOTS = 12     # rises and falls of run and of ready measured in the gap run

# ready run: hits at bin centres in every period, a 100 ns gap in ref, codes read before the logic's edge
READY_BINS = (8, 15)
READY_GAP = 10
READ_AFTER = 4.8e-9


def ref_edge(k):
    """Time at which rising edge k (0, 1, ...) of ref crosses half the supply."""
    return REF_START + EDGE / 2 + k * PERIOD


def fmt(t):
    return f"{t * 1e9:.5f}n"


class Deck:
    def __init__(self, title, corner_note):
        self.title = title
        self.lines = []
        self.corner_note = corner_note

    def add(self, *lines):
        self.lines.extend(lines)

    def text(self):
        return "\n".join([self.title, f"* {self.corner_note}"] + self.lines + [".end", ""])


def pwl(name, node, points, vdd="{vdd}"):
    """PWL source over (time, level) pairs, level 0 or 1; continuation lines of six points."""
    body = [f"{fmt(t)} {0 if level == 0 else vdd}" for t, level in points]
    out = [f"{name} {node} 0 pwl(" + " ".join(body[:6])]
    for start in range(6, len(body), 6):
        out.append("+ " + " ".join(body[start:start + 6]))
    out[-1] += ")"
    return out


def ref_points(stop, missing=()):
    """Rising edges every period, none at the indices in missing (a gap)."""
    points = [(0.0, 0)]
    k = 0
    while REF_START + k * PERIOD < stop:
        start = REF_START + k * PERIOD
        if k not in missing:
            points += [(start, 0), (start + EDGE, 1), (start + EDGE + HIGH, 1),
                       (start + 2 * EDGE + HIGH, 0)]
        k += 1
    return points


def pulse_points(times, width=HIT_WIDTH):
    points = [(0.0, 0)]
    for t in sorted(times):
        points += [(t - EDGE / 2, 0), (t + EDGE / 2, 1), (t + width, 1), (t + width + EDGE, 0)]
    return points


def test_hits(k_test):
    """Hit times of the test sequence, from the ref edge that stops each one."""
    hits = {}
    for offset, (name, place, _) in enumerate(TESTS):
        stop = ref_edge(k_test + offset)
        if isinstance(place, int):
            hits[name] = [stop - (place + 0.5) * BIN]
        elif place == "edge":
            hits[name] = [stop]
        elif place == "over":
            hits[name] = [stop - 7e-9]
        elif place == "clear":
            # 0.8 ns after the previous period's ref edge, while its stop is clearing the flops
            hits[name] = [stop - PERIOD + 0.8e-9]
        elif place == "double":
            hits[name] = [stop - 12.5 * BIN, stop - 3.5 * BIN]
    return hits


def header(deck, includes):
    for cell in includes:
        deck.add(f".include $ROOT/cells/{cell}.spice")
    deck.add("", "* SUPPLY AND BIAS")


def channel(deck, vcn_load, vcp_load):
    deck.add(
        "",
        "* CHANNEL",
        "xdut ref en hit ibias q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 valid ready vcn vcp vdd vss dll_tdc",
        "",
        "* OUTPUT LOADS",
        "* decoder flop inputs and wiring",
    )
    for k in range(17):
        deck.add(f"Cq{k} q{k} 0 5f")
    deck.add("Cvalid valid 0 5f", "Cready ready 0 5f")
    if vcn_load or vcp_load:
        deck.add("* largest load that other channels may put on the control voltages")
        deck.add(f"Cext_vcn vcn 0 {vcn_load}", f"Cext_vcp vcp 0 {vcp_load}")
    deck.add(
        "",
        "* CODE WORD",
        "* observer only: bit k is latch k read at half the supply",
        "Bcode codeword 0 V = " + " + ".join(f"{1 << k}*u(v(q{k})-{{vdd/2}})" for k in range(17)),
    )


def edge_measures(deck, count, note=None):
    deck.add("", "* PFD INPUT EDGES",
             note or f"* edge k at tap 32 left tap 0 as edge k; {count} edges stay inside the run")
    for k in range(1, count + 1):
        deck.add(f".meas tran ea{k} when v(xdut.tap0)={{vdd/2}} rise={k}",
                 f".meas tran eb{k} when v(xdut.tap32)={{vdd/2}} rise={k}")


def first_run_edge(t_enable):
    """Index of the first ref edge that enters the chain: the hold counts falling edges."""
    k = 0
    while ref_edge(k) < t_enable:
        k += 1
    return k + HOLD


def top_deck(vcn_load="", vcp_load="", k_start=55, powerup=False, title=None):
    """Lock, then the 100 ns power window at 10 Mhit/s, which ends with the phase window, then the tests."""
    t_enable = 0.0 if powerup else 30e-9
    t_power = ref_edge(k_start)
    power_hit = ref_edge(k_start + POWER_PERIODS // 2) - (POWER_HIT_BIN + 0.5) * BIN
    k_test = k_start + POWER_PERIODS
    hits = test_hits(k_test)
    t_enlow_hit = ref_edge(2) - 3.5e-9
    t_stop = ref_edge(k_test + len(TESTS) - 1) + 6e-9
    deck = Deck(title or "dll_tdc channel from enable: lock, power, test hits",
                "written by benches/top_deck.py; edit the generator, not this deck")
    header(deck, ("tdc_slice", "dll_chain", "tdc_core", "hit_ctrl", "bias_gen", "dll_tdc"))
    deck.add("vdd vdd 0 {vdd}", "vss vss 0 0", "Iib vdd ibias 10u")

    deck.add("", "* STIMULI", "* 100 ohm sources with 60 ps edges stand in for the pad drivers")
    deck.add(f"vref refs 0 pulse(0 {{vdd}} {fmt(REF_START)} 60p 60p {fmt(HIGH)} 10n)", "Rref refs ref 100")
    if powerup:
        deck.add("ven ens 0 {vdd}")
    else:
        deck.add(*pwl("ven", "ens", [(0.0, 0), (t_enable, 0), (t_enable + EDGE, 1)]))
    deck.add("Ren ens en 1k")
    # en is high from power-up in the power-up run, so it has no read while en is low
    times = ([] if powerup else [t_enlow_hit]) + [power_hit] + [t for name in hits for t in hits[name]]
    deck.add(*pwl("vhit", "hits", pulse_points(times)))
    deck.add("Rhit hits hit 100")
    channel(deck, vcn_load, vcp_load)
    if powerup:
        deck.add("", "* POWER-UP STATE",
                 "* vcn empty, vcp at the supply and the power-on reset capacitor empty, with en high",
                 ".ic v(vcn)=0 v(vcp)={vdd} v(xdut.xctrl.pork)=0")

    window = f"from={fmt(t_power)} to={fmt(t_power + POWER_PERIODS * PERIOD)}"
    deck.add("", "* MEASURES",
             "* the power window, at 10 Mhit/s, ends with the window of the static phase error",
             f".meas tran sched_ten param='{t_enable:.6e}'",
             f".meas tran sched_tphase param='{t_power + (POWER_PERIODS - PHASE_PERIODS) * PERIOD:.6e}'",
             f".meas tran sched_tphase_end param='{t_power + POWER_PERIODS * PERIOD:.6e}'")
    if powerup:
        deck.add(".meas tran sched_no_enlow param='1'")
    else:
        deck.add(f".meas tran code_enlow find v(codeword) at={fmt(ref_edge(2) + 5e-9)}")
    stop = ref_edge(k_start + POWER_PERIODS // 2)
    deck.add(f".meas tran code_power find v(codeword) at={fmt(stop + 5e-9)}")
    for node in ("vcn", "vcp"):
        deck.add(f".meas tran {node}_max max v({node}) {window}",
                 f".meas tran {node}_min min v({node}) {window}",
                 f".meas tran {node}_mean avg v({node}) {window}")
    deck.add(f".meas tran ivdd_power avg i(vdd) {window}",
             f".meas tran ivdd_idle avg i(vdd) from=2n to={fmt(max(t_enable, 20e-9))}",
             ".meas tran vdd_level find v(vdd) at=1n",
             f".meas tran ready_at when v(ready)={{vdd/2}} rise=1",
             f".meas tran ready_fall when v(ready)={{vdd/2}} fall=1")
    for offset, (name, _, _) in enumerate(TESTS):
        stop = ref_edge(k_test + offset)
        if name in OFFSET_HITS:
            hit = hits[name][0]
            deck.add(f".meas tran th_{name} when v(hit)={{vdd/2}} rise=1 td={fmt(hit - 1e-9)}",
                     f".meas tran tr_{name} when v(ref)={{vdd/2}} rise=1 td={fmt(stop - 1e-9)}",
                     f".meas tran ts_{name} when v(xdut.stop)={{vdd/2}} rise=1 td={fmt(stop - 0.5e-9)}",
                     f".meas tran t0_{name} when v(xdut.xcore.t0)={{vdd/2}} rise=1 td={fmt(hit)}")
            if name == "b15":
                deck.add(f".meas tran t16_{name} when v(xdut.xcore.t16)={{vdd/2}} rise=1 td={fmt(hit)}")
        deck.add(f".meas tran code_{name} find v(codeword) at={fmt(stop + 5e-9)}")

    first = first_run_edge(t_enable)
    if powerup:
        # The power-on reset can release the counter anywhere in its first 250 ns, so the edges are
        # counted from the earliest release. A later release leaves the last measures empty.
        count = k_test + len(TESTS) - first    # up to the stop edge of the last test hit
        edge_measures(deck, count, "* edge k at tap 32 left tap 0 as edge k, and the last tap 0 edge reaches tap 32 after the end")
    else:
        count = int((t_stop - ref_edge(first)) / PERIOD) - 2
        edge_measures(deck, count)
    deck.add("", "* 50 ps steps keep the 32-unit delay within 0.8 % of a 5 ps run, at a third of its CPU time.",
             "* KLU takes about a quarter less time than the default solver on this deck, with the same steps.",
             ".options klu", f".tran 50p {fmt(t_stop)}", "",
             ".save v(vdd) v(ref) v(hit) v(vcn) v(vcp) i(vdd) v(codeword) v(ready) v(xdut.tap0) "
             "v(xdut.tap32) v(xdut.stop) v(xdut.xcore.t0) v(xdut.xcore.t16)")
    return deck


def restart_measures(deck, t_stop, note):
    """Rises and falls of run and ready, in numbered slots, and their levels at the end."""
    deck.add("", "* RESTARTS", note, f".meas tran crossing_slots param='{CROSSING_SLOTS}'")
    for node, signal in (("run", "v(xdut.run)"), ("ready", "v(ready)")):
        for k in range(1, CROSSING_SLOTS + 1):
            deck.add(f".meas tran {node}_rise{k} when {signal}={{vdd/2}} rise={k}",
                     f".meas tran {node}_fall{k} when {signal}={{vdd/2}} fall={k}")
        deck.add(f".meas tran {node}_last find {signal} at={fmt(t_stop - 1e-9)}")


def chain_edge_measures(deck, slots):
    deck.add("", "* CHAIN DELAY",
             "* tap 0 and tap 32 rising edges, paired by the figure script inside each run of the chain",
             f".meas tran edge_slots param='{slots}'")
    for k in range(1, slots + 1):
        deck.add(f".meas tran ea{k} when v(xdut.tap0)={{vdd/2}} rise={k}",
                 f".meas tran eb{k} when v(xdut.tap32)={{vdd/2}} rise={k}")


def gap_deck(gaps):
    """Lock, then each gap of the list in turn, each followed by a relock."""
    t_enable = 30e-9
    first = first_run_edge(t_enable)
    k = first - HOLD + GAP_SETTLE    # the hold after enable starts HOLD edges before the first run edge
    events = []
    for name, missing in gaps:
        events.append((name, list(range(k, k + missing))))
        k += missing + GAP_SETTLE
    k_end = k
    t_stop = ref_edge(k_end)
    missing = [m for _, edges in events for m in edges]
    deck = Deck("dll_tdc channel: reference gaps of " + ", ".join(str(m) for _, m in gaps) + " missing edges, each followed by a relock",
                "written by benches/top_deck.py; edit the generator, not this deck")
    header(deck, ("tdc_slice", "dll_chain", "tdc_core", "hit_ctrl", "bias_gen", "dll_tdc"))
    deck.add("vdd vdd 0 {vdd}", "vss vss 0 0", "Iib vdd ibias 10u", "", "* STIMULI")
    deck.add(*pwl("vref", "refs", ref_points(t_stop, missing)))
    deck.add("Rref refs ref 100")
    deck.add(*pwl("ven", "ens", [(0.0, 0), (t_enable, 0), (t_enable + EDGE, 1)]))
    deck.add("Ren ens en 1k", "vhit hits 0 0", "Rhit hits hit 100")
    channel(deck, "", "")
    deck.add("", "* MEASURES", f".meas tran sched_ten param='{t_enable:.6e}'")
    # each event is judged just before the next one (or the end), after its relock
    ends = [ref_edge(edges[0]) for _, edges in events[1:]] + [t_stop]
    for (name, edges), end in zip(events, ends):
        deck.add(f".meas tran sched_{name}_start param='{ref_edge(edges[0]):.6e}'",
                 f".meas tran sched_{name}_end param='{end:.6e}'")
    deck.add(".meas tran vdd_level find v(vdd) at=1n")

    restart_measures(deck, t_stop, "* rises and falls of run bound the runs of the chain; the last slot of each must stay empty")
    # one slot more than the reference can fill, so the last one stays empty
    chain_edge_measures(deck, sum(1 for k in range(first, k_end) if k not in missing) + 1)
    deck.add("", ".options klu", f".tran 50p {fmt(t_stop)}", "",
             ".save v(vdd) v(ref) v(vcn) v(vcp) v(ready) v(xdut.run) v(xdut.tap0) v(xdut.tap32)")
    return deck


def ready_deck(vcn_load="1p", vcp_load="2p", k_gap=110, k_end=215):
    """Lock with the largest external load, a 100 ns gap in ref, and a relock, with a hit in every
    period. The code and ready are read in every period where the histogram logic takes them."""
    t_enable = 30e-9
    first = first_run_edge(t_enable)
    missing = list(range(k_gap, k_gap + READY_GAP))
    stops = [k for k in range(first, k_end) if k not in missing]
    t_stop = ref_edge(k_end - 1) + 6e-9
    bins = [READY_BINS[n % len(READY_BINS)] for n in range(len(stops))]
    hits = [ref_edge(k) - (b + 0.5) * BIN for k, b in zip(stops, bins)]
    deck = Deck(f"dll_tdc channel with {vcn_load[:-1]} pF on vcn and {vcp_load[:-1]} pF on vcp: codes read while ready "
                "is high, from enable and after a 100 ns gap in ref",
                "written by benches/top_deck.py; edit the generator, not this deck")
    header(deck, ("tdc_slice", "dll_chain", "tdc_core", "hit_ctrl", "bias_gen", "dll_tdc"))
    deck.add("vdd vdd 0 {vdd}", "vss vss 0 0", "Iib vdd ibias 10u", "", "* STIMULI",
             "* 100 ohm sources with 60 ps edges stand in for the pad drivers")
    deck.add(*pwl("vref", "refs", ref_points(t_stop, missing)))
    deck.add("Rref refs ref 100")
    deck.add(*pwl("ven", "ens", [(0.0, 0), (t_enable, 0), (t_enable + EDGE, 1)]))
    deck.add("Ren ens en 1k")
    deck.add("* hits at the centres of bins " + " and ".join(map(str, READY_BINS)) + " in turn, one a period")
    deck.add(*pwl("vhit", "hits", pulse_points(hits)))
    deck.add("Rhit hits hit 100")
    channel(deck, vcn_load, vcp_load)

    deck.add("", "* MEASURES",
             f".meas tran sched_ten param='{t_enable:.6e}'",
             f".meas tran sched_gap_start param='{ref_edge(k_gap):.6e}'",
             f".meas tran sched_gap_end param='{ref_edge(k_gap + READY_GAP):.6e}'",
             ".meas tran vdd_level find v(vdd) at=1n")
    deck.add("", "* READS",
             f"* code and ready {READ_AFTER * 1e9:g} ns after each stop, just before the logic's falling edge",
             f".meas tran read_slots param='{len(stops)}'")
    for n, (k, b) in enumerate(zip(stops, bins), start=1):
        at = fmt(ref_edge(k) + READ_AFTER)
        deck.add(f".meas tran rt{n} param='{ref_edge(k) + READ_AFTER:.6e}'",
                 f".meas tran rx{n} param='{b + 1}'",
                 f".meas tran rc{n} find v(codeword) at={at}",
                 f".meas tran rr{n} find v(ready) at={at}")

    restart_measures(deck, t_stop, "* rises and falls of run and ready; the last slot of each must stay empty")
    chain_edge_measures(deck, len(stops) + 1)
    deck.add("", ".options klu", f".tran 50p {fmt(t_stop)}", "",
             ".save v(vdd) v(ref) v(hit) v(vcn) v(vcp) v(codeword) v(ready) v(xdut.run) v(xdut.tap0) v(xdut.tap32)")
    return deck


def lock_deck(t_stop=0.7e-6, step=2e-9):
    """Enable and lock with no hits, writing vcn, vcp, en and ready to lock_wave.txt."""
    t_enable = 30e-9
    deck = Deck("dll_tdc channel from enable: lock transient of vcn, vcp and ready",
                "written by benches/top_deck.py; edit the generator, not this deck")
    header(deck, ("tdc_slice", "dll_chain", "tdc_core", "hit_ctrl", "bias_gen", "dll_tdc"))
    deck.add("vdd vdd 0 {vdd}", "vss vss 0 0", "Iib vdd ibias 10u", "", "* STIMULI")
    deck.add(f"vref refs 0 pulse(0 {{vdd}} {fmt(REF_START)} 60p 60p {fmt(HIGH)} 10n)", "Rref refs ref 100")
    deck.add(*pwl("ven", "ens", [(0.0, 0), (t_enable, 0), (t_enable + EDGE, 1)]))
    deck.add("Ren ens en 1k", "vhit hits 0 0", "Rhit hits hit 100")
    channel(deck, "", "")
    deck.add("", ".options klu", ".save v(vcn) v(vcp) v(en) v(ready)", "",
             ".control",
             f"* 50 ps steps as in the top deck, with the waveforms written every {step * 1e9:g} ns",
             f"tran {fmt(step)} {fmt(t_stop)} 0 50p",
             "",
             "* FIGURES",
             "let wave_half = 0.5*@vdd[dc]",
             'set wave_half = "$&wave_half"',
             "meas tran en_at when v(en)=$wave_half rise=1",
             "meas tran ready_at when v(ready)=$wave_half rise=1",
             "* means over the last whole reference period",
             f"meas tran vcn_end avg v(vcn) from={fmt(t_stop - PERIOD - 1e-9)} to={fmt(t_stop - 1e-9)}",
             f"meas tran vcp_end avg v(vcp) from={fmt(t_stop - PERIOD - 1e-9)} to={fmt(t_stop - 1e-9)}",
             "",
             "* WAVEFORMS",
             "linearize v(vcn) v(vcp) v(en) v(ready)",
             "set wr_singlescale",
             "set wr_vecnames",
             "wrdata lock_wave.txt v(vcn) v(vcp) v(en) v(ready)",
             "rusage all",
             ".endc")
    return deck


DECKS = {
    "benches/top.sp": lambda: top_deck(),
    "runs/top_load.sp": lambda: top_deck(vcn_load="1p", vcp_load="2p", k_start=110,
                                         title="dll_tdc channel with 1 pF on vcn and 2 pF on vcp: lock, test hits, power"),
    "runs/top_powerup.sp": lambda: top_deck(powerup=True, k_start=80,
                                            title="dll_tdc channel from power-up with en high, vcn at 0 V and vcp at vdd"),
    **{path: (lambda gaps=gaps: gap_deck(gaps)) for path, gaps in GAP_DECKS.items()},
    "runs/top_lock.sp": lambda: lock_deck(),
    "runs/top_ready.sp": lambda: ready_deck(),
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--check", action="store_true", help="fail if a committed deck differs")
    args = parser.parse_args()
    stale = []
    for path, make in DECKS.items():
        text = make().text()
        target = ROOT / path
        if args.check:
            if not target.exists() or target.read_text() != text:
                stale.append(path)
        else:
            target.parent.mkdir(exist_ok=True)
            target.write_text(text)
    if stale:
        raise SystemExit("decks differ from benches/top_deck.py: " + ", ".join(stale))


if __name__ == "__main__":
    main()
