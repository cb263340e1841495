import sys
from pathlib import Path

import gdstk

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# PRIMITIVES

def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, kind = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))


def label(cell, layer, text, x, y):
    number, kind = LABEL[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))


def licon_column(cell, xc, y0, y1):
    """Licons centred on xc, as many as fit between y0 and y1 (their outer edges)."""
    count = max(1, int((y1 - y0 + 0.17 + 1e-6) // 0.34))
    start = (y0 + y1) / 2 - (count * 0.34 - 0.17) / 2
    for n in range(count):
        box(cell, "licon", xc - 0.085, start + n * 0.34, xc + 0.085, start + n * 0.34 + 0.17)
    return start, start + count * 0.34 - 0.17


def poly_contact(cell, xc, yc):
    box(cell, "poly", xc - 0.165, yc - 0.135, xc + 0.165, yc + 0.135)
    box(cell, "licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
    box(cell, "npc", xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
    box(cell, "li", xc - 0.165, yc - 0.085, xc + 0.165, yc + 0.085)


def mcon(cell, xc, yc, pad=True):
    """An mcon, with its own met1 pad unless a met1 track covers it."""
    box(cell, "mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
    if pad:
        box(cell, "met1", xc - 0.145, yc - 0.145, xc + 0.145, yc + 0.145)


def via1(cell, xc, yc):
    box(cell, "via", xc - 0.075, yc - 0.075, xc + 0.075, yc + 0.075)
    box(cell, "met1", xc - 0.16, yc - 0.13, xc + 0.16, yc + 0.13)
    box(cell, "met2", xc - 0.16, yc - 0.13, xc + 0.16, yc + 0.13)


def li_to_met2(cell, xc, yc):
    mcon(cell, xc, yc, pad=False)
    via1(cell, xc, yc)


def via2(cell, xc, yc):
    box(cell, "via2", xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)
    box(cell, "met2", xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
    box(cell, "met3", xc - 0.25, yc - 0.25, xc + 0.25, yc + 0.25)


def wire(cell, layer, points, width):
    """A Manhattan path drawn as one rectangle a segment, squared off at both ends."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        box(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


# DEVICE ROWS

END = 0.305  # licon 0.06 from the diffusion end and 0.075 from the gate


def row(cell, x0, edge, sign, parts):
    """One diffusion strip from x0, its gate side on edge, widths growing by sign (+1 up, -1 down).

    parts: ("c", length, width or (left, right)) contacted, ("s", length, (left, right)) uncontacted,
    ("g", L, W) a gate. An end contact is ("c", END, W). A step in width sits in the middle of its region,
    so the wider side keeps 0.25 um of diffusion past its gate. Returns the gates and the contacts' li strips.
    """
    gates, contacts, x = [], [], x0
    for n, (kind, length, width) in enumerate(parts):
        left, right = width if isinstance(width, tuple) else (width, width)
        narrow = min(left, right)
        if left == right:
            box(cell, "diff", x, edge, x + length, edge + sign * left)
        else:
            box(cell, "diff", x, edge, x + length, edge + sign * narrow)
            if left > right:
                box(cell, "diff", x, edge, x + length / 2, edge + sign * left)
            else:
                box(cell, "diff", x + length / 2, edge, x + length, edge + sign * right)
        if kind == "g":
            box(cell, "poly", x, edge - sign * 0.13, x + length, edge + sign * (left + 0.13))
            gates.append((x, x + length))
        elif kind == "c":
            if n == 0:
                xc = x + 0.06 + 0.085
            elif n == len(parts) - 1:
                xc = x + length - 0.06 - 0.085
            else:
                xc = x + length / 2
            xc = snap(xc)
            low, high = licon_column(cell, xc, edge + sign * 0.06, edge + sign * (narrow - 0.06))
            box(cell, "li", xc - 0.085, low - 0.08, xc + 0.085, high + 0.08)
            contacts.append((xc, min(low, high) - 0.08, max(low, high) + 0.08))
        x += length
    return gates, contacts


# SLICE FLOORPLAN
# Two tiers share the vdd rail: the delay unit and the latch input inverters on top (N row uppermost),
# the sense amplifier and output latch below. y runs from the slice's bottom edge.
PITCH = 7.2
Y_VSS_LOW = 0.45                              # lower ptap row and vss rail
Y_CLOCK_GATE, CLOCK_TOP = 0.92, 2.04          # clock transistor strip and its gate contact
Y_INPUT_GATES = 2.54                          # e and f gate contacts under the sense amplifier
LOW_N_TOP = 3.46
LOW_P_BOTTOM = LOW_N_TOP + 1.9
Y_NTAP = LOW_P_BOTTOM + 0.64 + 0.405          # 0.27 above the widest lower pFET
Y_VDD = Y_NTAP - 0.075
Y_VCP = Y_NTAP + 0.415                        # starve gate contacts under the vcp rail
HIGH_P_TOP = Y_VCP + 4.32                     # starve pFETs drawn whole, 4.0 um tall
HIGH_N_BOTTOM = HIGH_P_TOP + 1.5
Y_VCN = HIGH_N_BOTTOM + 0.8 + 0.31
Y_VSS_HIGH = Y_VCN + 0.53
HEIGHT = Y_VSS_HIGH + 0.47
UNIT_X, INVERTER_X, AMP_X, LATCH_X = 0.6, 4.0, 0.3, 3.5
CLOCK_X = AMP_X + 1.45                        # clock stub
Y_TAP = HIGH_P_TOP + 0.40                     # tap wire track in the upper gap
Y_Q, Q_X = LOW_N_TOP + 1.15, LATCH_X + 0.70   # q track in the lower gap, and its met2 pin


def shared_gate(cell, gate, low, high):
    box(cell, "poly", gate[0], low, gate[1], high)


def gate_contact(cell, gate, xc, yc):
    """A poly contact beside or on a gate column, widened to reach it."""
    poly_contact(cell, xc, yc)
    box(cell, "poly", min(gate[0], xc), yc - 0.135, max(gate[1], xc), yc + 0.135)


def strap(cell, contact, y):
    """Extend a contact's li strip to y."""
    xc, low, high = contact
    box(cell, "li", xc - 0.085, min(low, y - 0.085), xc + 0.085, max(high, y + 0.085))


def tap_row(cell, yc, x0, x1):
    box(cell, "tap", x0, yc - 0.135, x1, yc + 0.135)
    count = int((x1 - x0 - 0.24 + 0.17) // 0.34)
    start = (x0 + x1) / 2 - (count * 0.34 - 0.17) / 2
    for n in range(count):
        box(cell, "licon", start + n * 0.34, yc - 0.085, start + n * 0.34 + 0.17, yc + 0.085)
    box(cell, "li", start - 0.08, yc - 0.085, start + count * 0.34 - 0.17 + 0.08, yc + 0.085)
    count = int((x1 - x0 - 0.4) // 0.4)
    start = (x0 + x1) / 2 - (count - 1) * 0.2
    for n in range(count):
        box(cell, "mcon", start + n * 0.4 - 0.085, yc - 0.085, start + n * 0.4 + 0.085, yc + 0.085)


def draw_slice(cell):
    high_a, high_b = Y_TAP, HIGH_P_TOP + 0.75
    low_1, low_2, low_3, low_4 = LOW_N_TOP + 0.35, LOW_N_TOP + 0.75, Y_Q, LOW_N_TOP + 1.55

    # WELLS, IMPLANTS AND TAPS
    box(cell, "nwell", 0, LOW_P_BOTTOM - 0.18, PITCH, HIGH_P_TOP + 0.18)
    bounds = [0, 0.85, LOW_N_TOP + 0.95, LOW_P_BOTTOM + 0.775, Y_NTAP + 0.395, HIGH_P_TOP + 0.75, Y_VCN + 0.15, HEIGHT]
    for n, (low, high) in enumerate(zip(bounds, bounds[1:])):
        box(cell, "psdm" if n % 2 == 0 else "nsdm", 0, low, PITCH, high)
    for yc in (Y_VSS_LOW, Y_NTAP, Y_VSS_HIGH):
        tap_row(cell, yc, 0.2, PITCH - 0.2)
    for low, high in ((Y_CLOCK_GATE - 0.185, Y_CLOCK_GATE + 0.185), (Y_INPUT_GATES - 0.185, Y_INPUT_GATES + 0.185),
                      (LOW_N_TOP + 0.10, LOW_P_BOTTOM - 0.10), (Y_VCP - 0.185, Y_VCP + 0.185),
                      (HIGH_P_TOP + 0.10, HIGH_N_BOTTOM - 0.10), (Y_VCN - 0.185, Y_VCN + 0.185)):
        box(cell, "npc", 0, low, PITCH, high)

    # RAILS
    box(cell, "met1", 0, Y_VSS_LOW - 0.2, PITCH, Y_VSS_LOW + 0.2)
    box(cell, "met1", 0, Y_VDD - 0.2, PITCH, Y_VDD + 0.2)
    box(cell, "met1", 0, Y_VCP - 0.15, PITCH, Y_VCP + 0.15)
    box(cell, "met1", 0, Y_VCN - 0.15, PITCH, Y_VCN + 0.15)
    box(cell, "met1", 0, Y_VSS_HIGH - 0.2, PITCH, Y_VSS_HIGH + 0.2)

    # DELAY UNIT
    x = UNIT_X
    p_gates, p_contacts = row(cell, x, HIGH_P_TOP, -1, [
        ("c", END, 1.0), ("g", .15, 1.0), ("s", .6, (1.0, 4.0)), ("g", .15, 4.0), ("c", .62, 4.0),
        ("g", .15, 4.0), ("s", .6, (4.0, 1.0)), ("g", .15, 1.0), ("c", END, 1.0)])
    n_gates, n_contacts = row(cell, x, HIGH_N_BOTTOM, 1, [
        ("c", END, .8), ("g", .15, .8), ("s", .6, .8), ("g", .3, .8), ("c", .32, .8),
        ("g", .3, .8), ("s", .6, (.8, .42)), ("g", .15, .42), ("c", END, .42)])
    gate_in, gate_mid = p_gates[0], p_gates[3]
    for gate in (gate_in, gate_mid):
        shared_gate(cell, gate, HIGH_P_TOP, HIGH_N_BOTTOM)
    for gate, xc in ((p_gates[1], x + 0.85), (p_gates[2], x + 2.15)):
        shared_gate(cell, gate, Y_VCP, HIGH_P_TOP - 4.0)
        gate_contact(cell, gate, xc, Y_VCP)
        mcon(cell, xc, Y_VCP)
    for gate, xc in ((n_gates[1], x + 0.85), (n_gates[2], x + 2.15)):
        shared_gate(cell, gate, HIGH_N_BOTTOM + 0.8, Y_VCN)
        gate_contact(cell, gate, xc, Y_VCN)
        mcon(cell, xc, Y_VCN)
    strap(cell, p_contacts[1], Y_NTAP)
    strap(cell, n_contacts[1], Y_VSS_HIGH)

    # mid
    mid, out = p_contacts[0], p_contacts[2]
    strap(cell, mid, n_contacts[0][2])
    gate_contact(cell, gate_mid, x + 2.45, high_b)
    wire(cell, "li", [(mid[0], high_b), (x + 2.45, high_b)], 0.17)

    # in and the tap wire to the next slice
    gate_contact(cell, gate_in, x + 0.70, high_a)
    mcon(cell, x + 0.70, high_a, pad=False)
    box(cell, "met1", 0, high_a - 0.115, x + 0.845, high_a + 0.115)
    strap(cell, out, n_contacts[2][2])
    mcon(cell, out[0], high_a, pad=False)
    box(cell, "met1", out[0] - 0.145, high_a - 0.115, PITCH, high_a + 0.115)

    # LATCH INPUT INVERTERS
    x = INVERTER_X
    p_gates, p_contacts = row(cell, x, HIGH_P_TOP, -1, [
        ("c", END, .64), ("g", .15, .64), ("c", 1.0, .64), ("g", .15, .64), ("c", END, .64)])
    # the d inverter's NMOS is 0.25 long, centred on its 0.15 PMOS gate
    n_gates, n_contacts = row(cell, x, HIGH_N_BOTTOM, 1, [
        ("c", END, .42), ("g", .15, .42), ("c", .95, (.42, .55)), ("g", .25, .55), ("c", END, .55)])
    gate_e, gate_d = p_gates
    for gate in p_gates:
        shared_gate(cell, gate, HIGH_P_TOP, HIGH_N_BOTTOM)
    f_contact, e_contact = p_contacts[0], p_contacts[2]
    strap(cell, f_contact, n_contacts[0][2])
    strap(cell, e_contact, n_contacts[2][2])
    strap(cell, p_contacts[1], Y_NTAP)
    strap(cell, n_contacts[1], Y_VSS_HIGH)
    gate_contact(cell, gate_d, x + 1.30, high_a)
    mcon(cell, x + 1.30, high_a, pad=False)
    gate_contact(cell, gate_e, x + 0.62, high_b)
    wire(cell, "li", [(x + 0.62, high_b), (e_contact[0], high_b)], 0.17)

    # e and f down to the sense amplifier, f jogging above e
    f_top, e_top = (f_contact[0], HIGH_P_TOP - 0.5), (e_contact[0], HIGH_P_TOP - 0.42)
    for contact, (_, yc) in ((f_contact, f_top), (e_contact, e_top)):
        strap(cell, contact, yc)
    f_bottom, e_bottom = (AMP_X + 0.85, Y_INPUT_GATES), (AMP_X + 2.2, Y_INPUT_GATES)
    for top, bottom, jog in ((f_top, f_bottom, Y_VCP + 0.13), (e_top, e_bottom, Y_VDD + 0.22)):
        li_to_met2(cell, *top)
        wire(cell, "met2", [top, (top[0], jog), (bottom[0], jog), bottom], 0.2)
        li_to_met2(cell, *bottom)

    # SENSE AMPLIFIER
    x = AMP_X
    n_gates, n_contacts = row(cell, x, LOW_N_TOP, -1, [
        ("c", END, .42), ("g", .15, .42), ("s", .6, (.42, .64)), ("g", .15, .64), ("c", .5, .64),
        ("g", .15, .64), ("s", .6, (.64, .42)), ("g", .15, .42), ("c", END, .42)])
    p_gates, p_contacts = row(cell, x, LOW_P_BOTTOM, 1, [
        ("c", END, .42), ("g", .15, .42), ("c", .685, .42), ("g", .15, .42), ("c", .32, .42),
        ("g", .15, .42), ("c", .695, .42), ("g", .15, .42), ("c", END, .42)])
    clock_gates, clock_contacts = row(cell, x + 1.31, CLOCK_TOP, -1, [
        ("c", END, .84), ("g", .15, .84), ("c", END, .84)])
    gate_outb, gate_outa = n_gates[0], n_gates[3]
    for gate in (gate_outb, gate_outa):
        shared_gate(cell, gate, LOW_N_TOP, LOW_P_BOTTOM)
    for contact in (p_contacts[0], p_contacts[2], p_contacts[4]):
        strap(cell, contact, Y_NTAP)

    # inputs under the chain
    for gate, (xc, yc) in ((n_gates[1], f_bottom), (n_gates[2], e_bottom)):
        shared_gate(cell, gate, yc, LOW_N_TOP - 0.64)
        gate_contact(cell, gate, xc, yc)

    # clock: the stub from the slice edge, the clock transistor and the precharge pair
    shared_gate(cell, clock_gates[0], Y_CLOCK_GATE, CLOCK_TOP - 0.84)
    gate_contact(cell, clock_gates[0], CLOCK_X, Y_CLOCK_GATE)
    strap(cell, clock_contacts[0], n_contacts[1][1])
    strap(cell, clock_contacts[1], Y_VSS_LOW)
    for gate in p_gates[1:3]:
        shared_gate(cell, gate, low_4, LOW_P_BOTTOM)
    box(cell, "poly", p_gates[1][0], low_4 - 0.075, p_gates[2][1], low_4 + 0.075)
    poly_contact(cell, CLOCK_X, low_4)
    for yc in (Y_CLOCK_GATE, low_4):
        li_to_met2(cell, CLOCK_X, yc)
    box(cell, "met2", CLOCK_X - 0.15, 0, CLOCK_X + 0.15, low_4)

    # outa on its met1 track at low_1, outb at low_2
    strap(cell, n_contacts[0], low_1)
    strap(cell, p_contacts[1], low_1)
    gate_contact(cell, gate_outa, x + 2.25, low_1)
    for xc in (n_contacts[0][0], p_contacts[1][0], x + 2.25):
        mcon(cell, xc, low_1, pad=False)
    outa_start = n_contacts[0][0] - 0.145
    strap(cell, p_contacts[3], low_2)
    strap(cell, n_contacts[2], low_2)
    gate_contact(cell, gate_outb, x + 0.38, low_2)
    for xc in (x + 0.38, p_contacts[3][0], n_contacts[2][0]):
        mcon(cell, xc, low_2, pad=False)
    outb_start = x + 0.38 - 0.145

    # OUTPUT LATCH
    x = LATCH_X
    n_gates, n_contacts = row(cell, x, LOW_N_TOP, -1, [
        ("c", END, .64), ("g", .15, .64), ("s", .6, .64), ("g", .15, .64), ("c", .9, (.64, .42)),
        ("g", .15, .42), ("s", .6, .42), ("g", .15, .42), ("c", END, .42)])
    _, left = row(cell, x, LOW_P_BOTTOM, 1, [
        ("c", END, .64), ("g", .15, .64), ("c", .6, .64), ("g", .15, .64), ("c", END, .64)])
    _, right = row(cell, x + 1.80, LOW_P_BOTTOM, 1, [
        ("c", END, .42), ("g", .15, .42), ("c", .6, .42), ("g", .15, .42), ("c", END, .42)])
    for gate in n_gates:
        shared_gate(cell, gate, LOW_N_TOP, LOW_P_BOTTOM)
    gate_outa, gate_qb, gate_q, gate_outb = n_gates
    for contact in (left[1], right[1]):
        strap(cell, contact, Y_NTAP)
    strap(cell, n_contacts[1], Y_VSS_LOW)

    gate_contact(cell, gate_outa, x + 0.62, low_1)
    mcon(cell, x + 0.62, low_1, pad=False)
    box(cell, "met1", outa_start, low_1 - 0.115, x + 0.765, low_1 + 0.115)
    gate_contact(cell, gate_outb, x + 2.65, low_1)
    mcon(cell, x + 2.65, low_1, pad=False)
    box(cell, "met1", outb_start, low_2 - 0.115, x + 2.795, low_2 + 0.115)
    box(cell, "met1", x + 2.505, low_1 - 0.115, x + 2.795, low_2)

    # q on its met1 track at low_3, qb on li at low_2
    strap(cell, left[0], n_contacts[0][1])
    strap(cell, left[2], low_3)
    gate_contact(cell, gate_q, x + 2.42, low_3)
    for xc in (left[0][0], left[2][0], x + 2.42):
        mcon(cell, xc, low_3, pad=False)
    box(cell, "met1", left[0][0] - 0.145, low_3 - 0.115, x + 2.565, low_3 + 0.115)
    via1(cell, Q_X, low_3)
    strap(cell, right[0], low_2)
    strap(cell, right[2], n_contacts[2][1])
    gate_contact(cell, gate_qb, x + 1.13, low_2)
    wire(cell, "li", [(x + 1.13, low_2), (right[2][0], low_2)], 0.17)

    # SHIELDS AND THE vss STRAP
    box(cell, "met3", 0, Y_VSS_LOW - 0.25, PITCH, Y_VSS_LOW + 0.25)
    box(cell, "met3", 0, Y_VSS_HIGH - 0.25, PITCH, Y_VSS_HIGH + 0.25)
    for yc in (Y_VSS_LOW, Y_VSS_HIGH):
        via1(cell, PITCH / 2, yc)
        via2(cell, PITCH / 2, yc)
        via1(cell, PITCH - 0.35, yc)
    wire(cell, "met2", [(PITCH - 0.35, Y_VSS_LOW), (PITCH - 0.35, Y_VSS_HIGH)], 0.3)
    return {"in": (0.1, Y_TAP), "out": (PITCH - 0.1, Y_TAP), "clk": (CLOCK_X, 0.1), "q": (Q_X, Y_Q)}


# CORE
SLICES = 18
TRACK = 0.8                                   # pitch of the tree's met3 tracks
ROOT_X = -1.0


def draw_tree(cell, edge, sign):
    """The clock tree under the row (sign -1), or its copy over it (sign +1), to slices 0 to 16.

    Slices 0 to 15 hang from a binary tree whose root lies half a pitch left of slice 8; slice 16 takes one
    branch of eight pitches from the same node, so every leaf is 8 pitches and the trunk from the root.
    Horizontal runs are met3 on their own tracks, vertical ones met2, and every path climbs monotonically.
    """
    def track(level):
        return edge + sign * TRACK * (level + 1)

    def drop(x, low_level, high_y):
        wire(cell, "met2", [(x, track(low_level)), (x, high_y)], 0.3)
        via2(cell, x, track(low_level))

    leaf = [k * PITCH + CLOCK_X for k in range(17)]
    nodes = leaf[:16]
    for level in range(4):
        parents = [(a + b) / 2 for a, b in zip(nodes[::2], nodes[1::2])]
        for a, b in zip(nodes[::2], nodes[1::2]):
            wire(cell, "met3", [(a, track(level)), (b, track(level))], 0.4)
            for x in (a, b):
                drop(x, level, edge if level == 0 else track(level - 1))
                if level > 0:
                    via2(cell, x, track(level - 1))
        nodes = parents
    split = 8 * PITCH + CLOCK_X
    wire(cell, "met3", [(nodes[0], track(4)), (leaf[16], track(4))], 0.4)
    drop(nodes[0], 4, track(3))
    via2(cell, nodes[0], track(3))
    drop(leaf[16], 4, edge)
    wire(cell, "met3", [(ROOT_X, track(5)), (split, track(5))], 0.4)
    drop(split, 5, track(4))
    via2(cell, split, track(4))
    return ROOT_X, track(5)


def draw_core(cell, slice_cell):
    for k in range(SLICES):
        cell.add(gdstk.Reference(slice_cell, (k * PITCH, 0)))

    # the output dummy's latch clock on vss
    via1(cell, 17 * PITCH + CLOCK_X, Y_VSS_LOW)

    stop = draw_tree(cell, 0, -1)
    start = draw_tree(cell, HEIGHT, 1)

    # start riser to the input dummy
    wire(cell, "met2", [start, (ROOT_X, Y_TAP)], 0.3)
    via2(cell, *start)
    via1(cell, ROOT_X, Y_TAP)
    box(cell, "met1", ROOT_X - 0.16, Y_TAP - 0.115, 0, Y_TAP + 0.115)

    label(cell, "met3", "stop", *stop)
    label(cell, "met3", "start", *start)
    for k in range(17):
        label(cell, "met2", f"q{k}", k * PITCH + Q_X, Y_Q)
    for name, y in (("vss", Y_VSS_LOW), ("vdd", Y_VDD), ("vcp", Y_VCP), ("vcn", Y_VCN)):
        label(cell, "met1", name, PITCH / 2, y)


def build(folder):
    folder.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    slice_cell = library.new_cell("tdc_slice")
    pins = draw_slice(slice_cell)
    for name, (x, y) in pins.items():
        label(slice_cell, "met2" if name in ("clk", "q") else "met1", name, x, y)
    for name, y in (("vss", Y_VSS_LOW), ("vdd", Y_VDD), ("vcp", Y_VCP), ("vcn", Y_VCN)):
        label(slice_cell, "met1", name, PITCH / 2, y)
    library.write_gds(folder / "tdc_slice.gds")

    core = library.new_cell("tdc_core")
    draw_core(core, slice_cell)
    library.write_gds(folder / "tdc_core.gds")

    # three slices in a row, for the check that the lone slice extracts as the middle one does
    row = gdstk.Library(unit=1e-6, precision=1e-9)
    row.add(slice_cell)
    three = row.new_cell("tdc_row3")
    for k in range(3):
        three.add(gdstk.Reference(slice_cell, (k * PITCH, 0)))
    for name, x in (("a", 0.1), ("b", PITCH + 0.1), ("c", 2 * PITCH + 0.1), ("d", 3 * PITCH - 0.1)):
        label(three, "met1", name, x, Y_TAP)
    for k in range(3):
        label(three, "met2", f"clk{k}", k * PITCH + CLOCK_X, 0.1)
        label(three, "met2", f"q{k}", k * PITCH + Q_X, Y_Q)
    for name, y in (("vss", Y_VSS_LOW), ("vdd", Y_VDD), ("vcp", Y_VCP), ("vcn", Y_VCN)):
        label(three, "met1", name, PITCH / 2, y)
    row.write_gds(folder / "tdc_row3.gds")


if __name__ == "__main__":
    build(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds"))
