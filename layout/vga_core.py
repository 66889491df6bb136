#!/usr/bin/env python3
import argparse
import math

import gdstk

# device sizes as in cells/*.sp: (total width in um, fingers)
STAGE1_CS = (80, 40)
STAGE1_CAS = (80, 40)
STAGE2_CS = (64, 32)
STAGE2_CAS = (64, 32)
REPLICA = (2, 1)
DUMP_UNIT = (5, 2)
DUMP_UNITS = (4, 12, 28)
PASS = ((12, 6), (24, 12), (60, 30))
PULL = (2, 1)
LINE_P = (8, 4)
LINE_N = (1, 1)
PD_PULL = (1, 1)
INV_P = (1, 1)
INV_N = (0.5, 1)
NAND = (1, 1)
STAGE1_NEUTRAL = (5.6, 5.6)
STAGE2_NEUTRAL = (4, 4)

# gds layers, from sg13g2.lyp
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "topvia2": (133, 0), "topmetal2": (134, 0), "mim": (36, 0), "vmim": (129, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
# cut between METALS[i] and METALS[i + 1]: layer, size, pad below, pad above
CUTS = [("via1", 0.19, 0.30, 0.40), ("via2", 0.19, 0.40, 0.40), ("via3", 0.19, 0.40, 0.40),
        ("via4", 0.19, 0.40, 0.40), ("topvia1", 0.42, 0.62, 1.64), ("topvia2", 0.9, 1.9, 2.0)]

GRID = 0.005
PITCH = 0.51    # contact, two contact-to-gate spaces and a 0.13 um gate
PAD = 0.30      # poly and metal1 around a gate contact

top = None


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1, cell=None):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYERS[layer]
    (cell or top).add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def square(layer, x, y, size, cell=None):
    x, y = snap(x), snap(y)
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, cell)


def stack(x, y, low, high, cell=None):
    """vias from metal index low up to high, with a pad on every metal between"""
    for level in range(low, high):
        cut, size, below, above = CUTS[level]
        square(cut, x, y, size, cell)
        square(METALS[level], x, y, below, cell)
        square(METALS[level + 1], x, y, above, cell)


def contact(x, y, cell=None):
    square("cont", x, y, 0.16, cell)


def gate_pad(x, y, cell=None):
    square("gatpoly", x, y, PAD, cell)
    square("metal1", x, y, PAD, cell)
    contact(x, y, cell)


def strip(x, y, width, gates, pmos=False, cell=None):
    """a row of gates on one diffusion, contacted in every gap; returns column and gate centres"""
    columns = [x + 0.15 + PITCH * i for i in range(gates + 1)]
    centres = [c + PITCH / 2 for c in columns[:-1]]
    box("activ", x, y, columns[-1] + 0.15, y + width, cell)
    count = max(1, int((width + 0.04) / 0.34 + 1e-6))
    span = count * 0.16 + (count - 1) * 0.18
    first = snap(y + (width - span) / 2)
    for c in columns:
        for k in range(count):
            contact(c, first + 0.08 + 0.34 * k, cell)
        box("metal1", c - 0.105, first - 0.05, c + 0.105, first + span + 0.05, cell)
    for g in centres:
        box("gatpoly", g - 0.065, y - 0.18, g + 0.065, y + width + 0.18, cell)
    if pmos:
        box("psd", x - 0.18, y - 0.3, columns[-1] + 0.33, y + width + 0.3, cell)
    return columns, centres


def cmim(x, y, width, length, cell=None):
    """cap_cmim centred on x, y: metal5 bottom plate, topmetal1 top plate"""
    box("mim", x - width / 2, y - length / 2, x + width / 2, y + length / 2, cell)
    box("metal5", x - width / 2 - 0.6, y - length / 2 - 0.6, x + width / 2 + 0.6, y + length / 2 + 0.6, cell)
    across = int((width - 0.72 + 0.84) / 1.26 + 1e-6)
    along = int((length - 0.72 + 0.84) / 1.26 + 1e-6)
    for i in range(across):
        for j in range(along):
            square("vmim", x + (i - (across - 1) / 2) * 1.26, y + (j - (along - 1) / 2) * 1.26, 0.42, cell)
    half_x = (across - 1) * 0.63 + 0.63
    half_y = (along - 1) * 0.63 + 0.63
    box("topmetal1", x - half_x, y - half_y, x + half_x, y + half_y, cell)


def label(net, layer, x0, y0, x1, y1):
    box(layer, x0, y0, x1, y1)
    number = LAYERS[layer][0]
    top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=2))
    top.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=number, texttype=2))


def ptap(x0, x1, y, cell=None):
    box("activ", x0, y - 0.2, x1, y + 0.2, cell)
    box("psd", x0 - 0.05, y - 0.25, x1 + 0.05, y + 0.25, cell)
    count = int((x1 - x0 - 0.14 + 0.18) / 0.34)
    start = (x0 + x1) / 2 - (count - 1) * 0.17
    for k in range(count):
        contact(start + 0.34 * k, y, cell)
    box("metal1", x0, y - 0.35, x1, y + 0.35, cell)


def frange(start, stop, step):
    count = int((stop - start) / step + 1e-6) + 1
    return [start + step * k for k in range(max(count, 0))]


def place(cell, x, y, flip_x=False, flip_y=False):
    top.add(gdstk.Reference(cell, (x, y), rotation=math.pi if flip_x else 0,
                            x_reflection=flip_x != flip_y))


# stage arrays

RISE = 2.0      # centre line to each row's diffusion
STRAPS = 1      # per net and block
IREF_Y = 0.4
TRACKS = ["in", "x", "cas", "out"]
BUSES = ["in", "cas", "out", "x"]


def track(name, finger):
    """block-local y and metal index of a block's horizontal track"""
    return {"in": (-0.51, 1), "x": (finger / 2, 1), "cas": (finger + 0.51, 1),
            "out": (finger + 1.25, 0)}[name]


def block(units, finger):
    """one quarter of a stage: cs and cascode fingers stacked on one diffusion, dummies at both ends"""
    cell = gdstk.Cell(f"block{units}")
    gates = 4 * units + 2
    columns, centres = strip(0, 0, finger, gates, cell=cell)
    length = columns[-1] + 0.15

    # source, shared drain and output columns
    for i, c in enumerate(columns):
        role = "s" if i in (0, 1, gates) else "xdxs"[(i - 2) % 4]
        if role == "s":
            box("metal1", c - 0.105, -1.0, c + 0.105, finger - 0.02, cell)
        elif role == "d":
            box("metal1", c - 0.105, 0.02, c + 0.105, finger + 1.0, cell)
        else:
            square("via1", c, finger / 2, 0.19, cell)
            for y in (-0.51, finger + 0.51):
                gate_pad(c, y, cell)
                square("via1", c, y, 0.19, cell)

    # gates: cs to the lower bar, cascodes to the upper bar, dummies to vss
    for j, g in enumerate(centres):
        if j in (0, gates - 1):
            box("gatpoly", g - 0.065, -0.66, g + 0.065, 0, cell)
            gate_pad(g, -0.51, cell)
            box("metal1", g - 0.15, -1.0, g + 0.15, -0.36, cell)
        elif (j - 1) % 4 in (0, 3):
            box("gatpoly", g - 0.065, -0.36, g + 0.065, 0, cell)
        else:
            box("gatpoly", g - 0.065, finger, g + 0.065, finger + 0.36, cell)
    box("gatpoly", centres[1] - 0.065, -0.66, centres[-2] + 0.065, -0.36, cell)
    box("gatpoly", columns[2] - 0.15, finger + 0.36, columns[-3] + 0.15, finger + 0.66, cell)

    # tracks along the block
    for name in ("in", "x", "cas"):
        y = track(name, finger)[0]
        box("metal2", 0, y - 0.15, length, y + 0.15, cell)
    box("metal1", 0, finger + 0.9, length, finger + 1.6, cell)
    return cell, length


def stage(cx, cs, cas, neutral, with_replica):
    width, fingers = cs
    assert cas == cs and fingers % 4 == 0, "the stacked strip needs equal cs and cascode fingers, 4 per unit pair"
    finger = width / fingers
    cell, length = block(fingers // 4, finger)
    plate = neutral[0] / 2 + 0.6
    gap = snap(plate + 1.3)
    half = gap + length

    # quad: p at top left and bottom right, n at top right and bottom left
    place(cell, cx - half, RISE)
    place(cell, cx + half, RISE, flip_x=True)
    place(cell, cx - half, -RISE, flip_y=True)
    place(cell, cx + half, -RISE, flip_x=True, flip_y=True)

    # collection buses, p above and n below
    base = RISE + finger + 2.6
    bus = {name: base + 1.5 * k for k, name in enumerate(BUSES)}

    # straps sit near the inner ends to keep the buses short, and those of the right blocks cross the array
    count = STRAPS * len(TRACKS)
    slots = [cx + gap + 1.0 + j for j in range(2 * count)]
    for sign in (1, -1):
        for name in BUSES:
            box("metal4", 2 * cx - slots[-1] - 0.3, sign * bus[name] - 0.3, slots[-1] + 0.3, sign * bus[name] + 0.3)
    straps = []
    for k in range(count):
        name = TRACKS[k % 4]
        y, metal = track(name, finger)
        for x, row, side in ((slots[2 * k], -1, 1), (slots[2 * k + 1], 1, -1),
                             (2 * cx - slots[2 * k], 1, 1), (2 * cx - slots[2 * k], -1, -1)):
            stack(x, row * (RISE + y), metal, 2)
            box("metal3", x - 0.15, row * (RISE + y), x + 0.15, side * bus[name])
            stack(x, side * bus[name], 2, 3)
            straps.append(x)

    # neutralisation caps, top plate on the cs drain
    for sign in (1, -1):
        y = sign * (RISE + finger / 2)
        cmim(cx, sign * max(RISE + finger / 2, plate + 0.2), *neutral)
        drain = cx - plate - 0.6
        box("metal2", cx - gap, y - 0.15, drain + 0.2, y + 0.15)
        stack(drain, y, 1, 5)
        box("topmetal1", drain - 0.82, y - 0.82, cx, y + 0.82)
        gate = sign * (RISE - 0.51)
        box("metal2", cx + plate + 0.1, gate - 0.15, cx + gap, gate + 0.15)
        stack(cx + plate + 0.3, gate, 1, 4)
        box("metal5", cx + plate - 0.1, gate - 0.2, cx + plate + 0.5, gate + 0.2)

    if with_replica:
        replica(cx, finger)
    return half, gap, bus, straps


def replica(cx, finger):
    """the mirror's replica finger at the array centre, a dummy on each side"""
    assert REPLICA == (finger, 1), "a replica is one finger of the cs device it sets"
    columns, centres = strip(cx - 0.915, RISE, finger, 3)
    right = columns[-1]
    box("gatpoly", centres[0] - 0.065, RISE - 0.66, centres[0] + 0.065, RISE)
    gate_pad(centres[0], RISE - 0.51)
    box("metal1", centres[0] - 0.15, RISE - 1.0, centres[0] + 0.15, RISE - 0.36)
    for c in columns[:2]:
        box("metal1", c - 0.105, RISE - 1.0, c + 0.105, RISE + 0.1)
    top_bar = RISE + finger + 0.51
    for g in centres[1:]:
        box("gatpoly", g - 0.065, RISE + finger, g + 0.065, top_bar - 0.15)
    box("gatpoly", centres[1] - 0.065, top_bar - 0.15, centres[2] + 0.065, top_bar + 0.15)
    contact(columns[2], top_bar)
    box("metal1", columns[2] - 0.15, top_bar - 0.15, right + 0.105, top_bar + 0.15)
    box("metal1", columns[2] - 0.105, RISE, columns[2] + 0.105, top_bar)
    box("metal1", right - 0.105, RISE - 0.65, right + 0.105, top_bar + 0.15)

    # iref down to the line along the centre band
    square("via1", right, RISE - 0.5, 0.19)
    box("metal2", right - 0.15, IREF_Y - 0.15, right + 0.15, RISE - 0.35)


# stage-2 dump units

def dump_half():
    return (0.3 + PITCH * DUMP_UNIT[1] * sum(DUMP_UNITS)) / 2


def dump_spines():
    return [-dump_half() - 1.0 - 0.7 * k for k in range(len(DUMP_UNITS))]


def dump_row(base, straps):
    """the p side's dump units above stage 2, sources on the x bus at base; the n row is its mirror"""
    cell = gdstk.Cell("dumps")
    width, fingers = DUMP_UNIT
    assert fingers % 2 == 0, "units share their drains with the next unit"
    finger = width / fingers
    halves = [[k] * (n // 2) for k, n in enumerate(DUMP_UNITS, 1)]
    order = sum(reversed(halves), []) + [k for k, n in enumerate(DUMP_UNITS, 1) for _ in range(n % 2)] + sum(halves, [])
    gates = fingers * len(order)
    x0 = -dump_half()
    # fingers under 5 um sit higher, so the gate tracks keep clear of the control channels
    y = base + 0.5 + max(0.0, 5.0 - finger)
    columns, centres = strip(x0, y, finger, gates, cell=cell)
    end = columns[-1] + 0.15
    bar = y + finger + 0.51
    tracks = [bar + 0.6 * k for k in range(len(DUMP_UNITS))]
    supply = y + finger + 2.1

    for i, c in enumerate(columns):
        if i % 2:
            box("metal1", c - 0.105, base, c + 0.105, y + finger - 0.02, cell)
        else:
            box("metal1", c - 0.105, y + 0.02, c + 0.105, supply + 0.1, cell)
    for unit, group in enumerate(order):
        first, last = centres[fingers * unit], centres[fingers * unit + fingers - 1]
        for g in centres[fingers * unit:fingers * (unit + 1)]:
            box("gatpoly", g - 0.065, y + finger, g + 0.065, bar - 0.15, cell)
        box("gatpoly", first - 0.065, bar - 0.15, last + 0.065, bar + 0.15, cell)
        for c in columns[fingers * unit + 1:fingers * (unit + 1):2]:
            gate_pad(c, bar, cell)
            box("metal1", c - 0.15, bar - 0.15, c + 0.15, tracks[group - 1] + 0.15, cell)
            square("via1", c, tracks[group - 1], 0.19, cell)

    # gate tracks run out to the spines on the left
    spines = dump_spines()
    for k, t in enumerate(tracks):
        box("metal2", spines[k] - 0.15, t - 0.15, end, t + 0.15, cell)

    box("metal1", x0, base - 0.5, end, base + 0.2, cell)
    box("metal4", x0, base - 0.3, end, base + 0.3, cell)
    # no stack beside an x strap, whose metal3 pad would sit closer than the spacing rule
    for x in frange(x0 + 0.6, end - 0.6, 1.02):
        if all(abs(x - s) > 0.8 for s in straps):
            stack(x, base - 0.1, 0, 3, cell)
    box("metal1", x0, supply, end, supply + 0.7, cell)
    ptap(x0, end + 1.5, supply + 1.3, cell)
    return cell, tracks, supply + 0.35, supply + 1.3, end


# line switches, power-down pull-down and dump gate drive

P_EDGE = 6.7
P_COLUMNS = ["vdd", "vcas2", "vcas1", "pdb", "off1", "off2", "off3", "dg1", "dg2", "dg3"]
N_COLUMNS = ["vss", "iref", "vcas1", "vcas2", "pdb", "off1", "off2", "off3", "dg1", "dg2", "dg3"]
GATES = ["pd", "gain1", "gain2", "gain3", "pdb", "off1", "off2", "off3"]
LEFT_LINKS = ["vdd", "vcas1", "pd", "gain1", "gain2", "gain3", "iref", "vss", "pdb"]
RIGHT_LINKS = ["off1", "off2", "off3", "vcas2"]

def row(x, edge, side, devices):
    """strips left to right from x; side 1 puts the diffusion above edge and the gate pads below it"""
    columns, gates = [], []
    for finger, nets, gate_nets, pmos in devices:
        y = edge if side > 0 else edge - finger
        xs, centres = strip(x, y, finger, len(gate_nets), pmos)
        columns += [(c, y + finger / 2, net) for c, net in zip(xs, nets)]
        pad = edge - side * 0.33
        for g, net in zip(centres, gate_nets):
            box("gatpoly", g - 0.065, pad, g + 0.065, edge)
            gate_pad(g, pad)
            gates.append((g, pad, net))
        x = xs[-1] + 0.51
    return columns, gates, x - 0.36


def channel(terminals, first, step, order, links, width):
    """drops from each terminal to its net's metal2 track, tracks out to the net's link"""
    tracks = {net: first + step * k for k, net in enumerate(order)}
    spans = {}
    for x, y, net in terminals:
        if net not in tracks:
            continue
        t = tracks[net]
        box("metal1", x - width / 2, min(y, t - 0.15), x + width / 2, max(y, t + 0.15))
        square("via1", x, t, 0.19)
        spans.setdefault(net, []).append(x)
    for net, xs in spans.items():
        xs = xs + [links[net]]
        box("metal2", min(xs) - 0.15, tracks[net] - 0.15, max(xs) + 0.15, tracks[net] + 0.15)
        if net in links:
            stack(links[net], tracks[net], 1, 2)
    return tracks


def alternate(fingers, outer, inner):
    return [outer if i % 2 == 0 else inner for i in range(fingers + 1)]


def control_rows(x):
    """p devices above the centre band in one nwell, n devices below"""
    line, line_fingers = LINE_P[0] / LINE_P[1], LINE_P[1]
    logic = NAND[0] / NAND[1]
    assert INV_P[0] / INV_P[1] == logic and len({w / n for w, n in PASS}) == 1
    assert all(n == 1 for _, n in (LINE_N, PD_PULL, INV_N, NAND, PULL, INV_P)), "single-finger switches and gates"
    pass_nets, pass_gates = ["vcas2"], []
    for k in reversed(range(len(PASS))):
        fingers = PASS[k][1]
        pass_nets += alternate(fingers, "vcas2", f"dg{k + 1}")[1:]
        pass_gates += [f"off{k + 1}"] * fingers
    pass_finger = PASS[0][0] / PASS[0][1]
    p_devices = [
        (2.0, ["vdd"], [], False),
        (line, alternate(line_fingers, "vdd", "vcas1") + alternate(line_fingers, "vdd", "vcas2")[1:],
         ["pd"] * 2 * line_fingers, True),
        (logic, ["pdb", "vdd", "off1", "vdd", "off2", "vdd", "off3", "vdd"],
         ["pd", "gain1", "pdb", "gain2", "pdb", "gain3", "pdb"], True),
        (pass_finger, pass_nets, pass_gates, True),
        (2.0, ["vdd"], [], False),
    ]
    n_devices = [
        (LINE_N[0], ["vcas1", "vss", "vcas2"], ["pd", "pd"], False),
        (PD_PULL[0], ["iref", "vss"], ["pd"], False),
        (INV_N[0], ["pdb", "vss"], ["pd"], False),
        (NAND[0], ["off1", "nand1", "vss", "nand2", "off2"], ["gain1", "pdb", "pdb", "gain2"], False),
        (NAND[0], ["vss", "nand3", "off3"], ["pdb", "gain3"], False),
        (PULL[0], ["dg1", "vss", "dg2"], ["off1", "off2"], False),
        (PULL[0], ["dg3", "vss"], ["off3"], False),
    ]
    p_columns, p_gates, p_end = row(x, P_EDGE, 1, p_devices)
    tallest = max(device[0] for device in p_devices)
    box("nwell", x - 0.31, P_EDGE - 0.31, p_end + 0.31, P_EDGE + tallest + 0.31)
    n_columns, n_gates, _ = row(x, -P_EDGE, -1, n_devices)
    return p_columns, p_gates, n_columns, n_gates, p_end



PORTS = []


def port(net, layer, x0, y0, x1, y1):
    label(net, layer, x0, y0, x1, y1)
    PORTS.append((net, layer, (x0 + x1) / 2, (y0 + y1) / 2))


def core():
    # placement, left to right
    half1, gap1, bus1, _ = stage(0, STAGE1_CS, STAGE1_CAS, STAGE1_NEUTRAL, True)
    links = {net: half1 + 1.2 + j for j, net in enumerate(LEFT_LINKS)}
    rows_x = half1 + 1.2 + len(LEFT_LINKS) + 0.3
    p_columns, p_gates, n_columns, n_gates, p_end = control_rows(rows_x)
    links.update({net: p_end + 0.8 + 0.7 * j for j, net in enumerate(RIGHT_LINKS)})
    cx2 = p_end + 0.8 + 0.7 * len(RIGHT_LINKS) + 0.3 - min(dump_spines())
    links.update({f"dg{k + 1}": cx2 + s for k, s in enumerate(dump_spines())})

    half2, gap2, bus2, straps = stage(cx2, STAGE2_CS, STAGE2_CAS, STAGE2_NEUTRAL, True)
    dumps, dump_tracks, vdd_y, vss_y, dump_end = dump_row(bus2["x"], [x - cx2 for x in straps])
    place(dumps, cx2, 0)
    place(dumps, cx2, 0, flip_y=True)

    # channels of the control rows
    p_cols = channel(p_columns, P_EDGE + 2.6, 0.6, P_COLUMNS, links, 0.21)
    p_gate = channel(p_gates, 1.6, 0.6, GATES, links, PAD)
    n_gate = channel(n_gates, -1.6, -0.6, GATES, links, PAD)
    n_cols = channel(n_columns, -P_EDGE - 2.6, -0.6, N_COLUMNS, links, 0.21)

    # edges
    left = -half1 - 3.0
    right = cx2 + dump_end + 3.5
    top_edge = vss_y + 1.4
    bottom_edge = -top_edge

    # links, spines and control ports
    reach = {"vcas1": (top_edge, None), "vcas2": (top_edge, None), "vdd": (vdd_y, -vdd_y),
             "pd": (None, bottom_edge), "iref": (IREF_Y, bottom_edge), "vss": (-0.5, None)}
    for k in range(1, 4):
        reach[f"gain{k}"] = (None, bottom_edge)
    for net, x in links.items():
        ys = [t[net] for t in (p_cols, p_gate, n_gate, n_cols) if net in t]
        high, low = reach.get(net, (None, None))
        if net.startswith("dg"):
            k = int(net[2:]) - 1
            ys += [dump_tracks[k], -dump_tracks[k]]
            for y in (dump_tracks[k], -dump_tracks[k]):
                stack(x, y, 1, 2)
        ys += [y for y in (high, low) if y is not None]
        box("metal3", x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15)
    stack(links["vss"], -0.5, 0, 2)
    stack(links["iref"], IREF_Y, 1, 2)
    for y in (vdd_y, -vdd_y):
        stack(links["vdd"], y, 2, 6)
    for net in ("vcas1", "vcas2"):
        port(net, "metal3", links[net] - 0.15, top_edge - 1.0, links[net] + 0.15, top_edge)
    for net in ("pd", "gain1", "gain2", "gain3", "iref"):
        port(net, "metal3", links[net] - 0.15, bottom_edge, links[net] + 0.15, bottom_edge + 1.0)

    # centre band, its substrate tie and the iref line
    box("metal1", left, -1.1, right, 1.1)
    ptap(-half1, cx2 + half2, 0)
    box("metal2", -0.6, IREF_Y - 0.15, cx2 + 0.9, IREF_Y + 0.15)
    box("topmetal2", left, -1.1, right, 1.1)
    # ties stay clear of the straps crossing the band and of the cap plates' topmetal1,
    # and 4 um apart keeps their own topmetal1 pads 1.64 um apart
    ties = frange(-half1 + 1.0, -gap1 - 3.0, 4.0) + frange(rows_x + 1.0, p_end - 1.0, 4.0) + \
        frange(cx2 - half2 + 1.0, cx2 - gap2 - 3.0, 4.0)
    for x in ties:
        stack(x, -0.5, 0, 6)
    port("vss", "topmetal2", left, -1.1, left + 2.0, 1.1)

    # dump row supplies
    rail = cx2 + dump_end + 1.0
    box("metal5", rail - 0.5, -vss_y, rail + 0.5, vss_y)
    for y in (vss_y, -0.5, -vss_y):
        stack(rail, y, 0, 4)
    for sign in (1, -1):
        box("topmetal2", links["vdd"] - 1.0, sign * vdd_y - 1.0, right, sign * vdd_y + 1.0)
    port("vdd", "topmetal2", right - 2.0, vdd_y - 1.0, right, vdd_y + 1.0)

    # rf ports on topmetal1
    stage_ports = [("in1", bus1["in"], "left", None), ("cas1", bus1["cas"], "edge", -gap1 - 5.0),
                   ("out1", bus1["out"], "edge", gap1 + 5.0), ("in2", bus2["in"], "edge", cx2 - gap2 - 5.0),
                   ("cas2", bus2["cas"], "edge", cx2 + gap2 + 5.0), ("out", bus2["out"], "right", None)]
    avoid = []
    for name, y, where, x in stage_ports:
        for sign, side in ((1, "p"), (-1, "n")):
            yb = sign * y
            if where == "left":
                box("metal4", left + 1.0, yb - 0.3, 0, yb + 0.3)
                stack(left + 1.0, yb, 3, 5)
                port(name + side, "topmetal1", left, yb - 1.0, left + 2.0, yb + 1.0)
            elif where == "right":
                box("metal4", cx2, yb - 0.3, right - 1.0, yb + 0.3)
                stack(right - 1.0, yb, 3, 5)
                port(name + side, "topmetal1", right - 2.0, yb - 1.0, right, yb + 1.0)
            else:
                stack(x, yb, 3, 5)
                edge = sign * top_edge
                box("topmetal1", x - 0.82, yb, x + 0.82, edge)
                port(name + side, "topmetal1", x - 1.0, edge - sign * 2.0, x + 1.0, edge)
                avoid.append(x)

    # dump drains to the vdd rails, clear of the port lines
    for x in frange(cx2 - dump_end + 1.0, cx2 + dump_end - 1.0, 4.0):
        if all(abs(x - a) > 3.6 for a in avoid):
            for sign in (1, -1):
                stack(x, sign * vdd_y, 0, 6)
    return left, bottom_edge, right, top_edge


def picture(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    colours = {"nwell": "#d8d8d8", "activ": "#3a9b3a", "psd": "#c8a040", "gatpoly": "#d03030",
               "metal1": "#3050d0", "metal2": "#8040c0", "metal3": "#20a0a0", "metal4": "#a0a020",
               "metal5": "#c06090", "mim": "#404040", "topmetal1": "#e08020", "topmetal2": "#705030"}
    numbers = {LAYERS[name]: name for name in colours}
    shapes = {name: [] for name in colours}
    for polygon in cell.polygons:
        name = numbers.get((polygon.layer, polygon.datatype))
        if name:
            shapes[name].append(polygon.points)
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(16, 16 * (y1 - y0) / (x1 - x0) + 0.6), dpi=150)
    for name, colour in colours.items():
        axes.add_collection(PolyCollection(shapes[name], facecolors=colour, edgecolors="none",
                                           alpha=0.55, label=name))
    for net, layer, x, y in PORTS:
        axes.annotate(net, (x, y), fontsize=7, ha="center", va="center", weight="bold",
                      rotation=90 if layer == "metal3" else 0)
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main():
    global top
    parser = argparse.ArgumentParser(description="draw the vga24 core in IHP SG13G2")
    parser.add_argument("--gds", default="build/vga_core.gds")
    parser.add_argument("--picture", help="also write a png of the layout")
    args = parser.parse_args()

    library = gdstk.Library("vga_core", unit=1e-6, precision=1e-9)
    top = library.new_cell("vga_core")
    left, bottom, right, edge = core()

    # origin at the lower left corner
    top.flatten()
    for polygon in top.polygons:
        polygon.translate(-left, -bottom)
    for text in top.labels:
        text.origin = (text.origin[0] - left, text.origin[1] - bottom)
    PORTS[:] = [(net, layer, x - left, y - bottom) for net, layer, x, y in PORTS]
    library.write_gds(args.gds)
    if args.picture:
        picture(top, args.picture)
    print(f"vga_core {right - left:.2f} x {edge - bottom:.2f} um, {args.gds}")


if __name__ == "__main__":
    main()
