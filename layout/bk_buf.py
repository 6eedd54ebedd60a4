#!/usr/bin/env python3
import subprocess
import sys
from pathlib import Path

import gdstk

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import pcells  # noqa: E402
from bk_osc import COLOURS, LAYER, box, cmim, drop, label, mos, place, snap, span, tap, tie, via, wire, write  # noqa: E402

GDS = ROOT / "build/layout/bk_buf.gds"
PLOT = ROOT / "doc/bk_buf_layout.png"

# finger groups (w um, l um, fingers), each a share of a device in ip/bk_buf.sp
FOLLOWER = (60, 0.25, 12)        # xfollowp and xfollown, two groups each
SWITCH = (160, 0.13, 32)         # xswitchp and xswitchn, four groups each
SINK = (54, 0.25, 18)            # xsinkp and xsinkn, two groups each
DRAIN = (160, 0.13, 32)          # xdrainp and xdrainn, two groups each
CROSS = 13.0                     # cap_cmim side
RBIAS = (0.5, 13.6)              # rhigh w, l
RBLEED = (1, 7.6)                # rppd w, l
# each 20 pF capacitor is four devices, because rule MIM.g allows at most 5625 um2 in one
COUPLING = 57.7

# logic: (kind, size, net on the even stripes, gate, net on the odd stripes)
INVERTERS = [
    ("KEYD", "keyn", (1, 0.13, 1), (2, 0.13, 1)),
    ("keyn", "key", (2, 0.13, 1), (4, 0.13, 1)),
    ("key", "delayn", (0.5, 0.4, 1), (1, 0.4, 1)),
    ("delayn", "late", (0.5, 0.4, 1), (1, 0.4, 1)),
    ("late", "drainpre", (1, 0.13, 1), (2, 0.13, 1)),
    ("drainpre", "drainor", (4, 0.13, 1), (8, 0.13, 1)),
    ("drainor", "keyb", (16, 0.13, 4), (32, 0.13, 8)),
    ("keyb", "drainon", (1, 0.13, 1), (2, 0.13, 1)),
]
LOGIC = [[(("nmos", size_n, "VSS", source, net), ("pmos", size_p, "VDDA", source, net))]
         for source, net, size_n, size_p in INVERTERS]
LOGIC += [
    # sink switch gates: nand of key and drainon, then the driver
    [(("nmos", (4, 0.13, 1), "sinkstack", "key", "sinknand"), ("pmos", (4, 0.13, 1), "VDDA", "key", "sinknand")),
     (("nmos", (4, 0.13, 1), "VSS", "drainon", "sinkstack"), ("pmos", (4, 0.13, 1), "VDDA", "drainon", "sinknand"))],
    [(("nmos", (24, 0.13, 6), "VSS", "sinknand", "keyon"), ("pmos", (48, 0.13, 12), "VDDA", "sinknand", "keyon"))],
    # tie gates: nor of key and drainon, then its inverse
    [(("nmos", (1, 0.13, 1), "VSS", "key", "holdon"), ("pmos", (4, 0.13, 1), "VDDA", "key", "holdstack")),
     (("nmos", (1, 0.13, 1), "VSS", "drainon", "holdon"), ("pmos", (4, 0.13, 1), "holdstack", "drainon", "holdon"))],
    [(("nmos", (1, 0.13, 1), "VSS", "holdon", "holdoff"), ("pmos", (2, 0.13, 1), "VDDA", "holdon", "holdoff"))],
    # replica follower for the hold level
    [(("nmos", (0.3, 0.25, 1), "hold", "VDDA", "VDDA"), None),
     (("nmos", (0.3, 0.5, 1), "VSS", "NBIAS", "hold"), None)],
]
TIES = {"sourcep": -1, "sourcen": 1}
TIE_N = (10, 0.13, 2)
TIE_P = (20, 0.13, 4)

# rows in um from the bottom of the device block; the coupling capacitors lie below y = 0
BUS = 3.6                        # 7.2 mA on Metal2
BUS_SPACE = 0.6
VSS_TIE_Y = 0.5
VSS_BUS = (0.5, 4.5)
SINK_GATE = 5.9
SINK_Y = SINK_GATE + 0.38
SINK_REGION = 9.9
SWITCH_GATE = SINK_REGION + 3 * BUS + 3 * BUS_SPACE + 0.25
SWITCH_Y = SWITCH_GATE + 0.38
SOURCE_REGION = SWITCH_Y + 5.0 + BUS_SPACE
FOLLOWER_Y = SOURCE_REGION + 3 * BUS + 3 * BUS_SPACE
FOLLOWER_GATE = FOLLOWER_Y + 5.38
DRAIN_REGION = FOLLOWER_GATE + 1.6
DRAIN_GATE = DRAIN_REGION + 3 * BUS + 3 * BUS_SPACE + 0.25
DRAIN_Y = DRAIN_GATE + 0.38
VDDA_BUS = (DRAIN_Y + 5.6, DRAIN_Y + 10.2)
NTAP_Y = VDDA_BUS[1] - 1.4
LOGIC_P_TOP = NTAP_Y + 1.0 + 0.8 + 8.0
TRACK_Y = LOGIC_P_TOP + 1.6
TRACK_PITCH = 0.8
LINE_PITCH = 0.8

# columns in um from the tank axis
GAP = 1.4                        # between the actives of two finger groups, with a tie in the middle
CAP_GAP = 10.0                   # between the two capacitor blocks
CAP_SPACE = 2.0                  # between the four capacitors of one block
BLOCK_X = CAP_GAP / 2 + COUPLING + CAP_SPACE / 2   # centre of each block, where its source strap lands
TANK_X = 90.5                    # TP and TN straps on TopMetal1
CROSS_X = 84.0
RBIAS_X = 100.0
VSS_X = 79.0
NBIAS_X = 104.0
VDDA_X = 108.0
KEYD_X = 70.0
STRAP_WIDTH = 5.0


def extend(extents, key, *xs):
    low, high = extents.get(key, (min(xs), max(xs)))
    extents[key] = (min(low, *xs), max(high, *xs))


class Region:
    """Three Metal2 buses between two rows: the outer net below and above, the inner net between.

    Each row reaches the outer net on its own side and the inner net from its own half, so the
    Metal1 of the two rows never meets. The outer net's two buses are joined at one end.
    """

    def __init__(self, bottom, outer, inner, join):
        self.outer, self.inner, self.join = outer, inner, join
        self.low = (bottom, bottom + BUS)
        self.middle = (bottom + BUS + BUS_SPACE, bottom + 2 * BUS + BUS_SPACE)
        self.high = (bottom + 2 * BUS + 2 * BUS_SPACE, bottom + 3 * BUS + 2 * BUS_SPACE)

    def below(self):
        return {self.outer: (self.low, sum(self.low) / 2, 6), self.inner: (self.middle, self.middle[0] + 0.9, 3)}

    def above(self):
        return {self.outer: (self.high, sum(self.high) / 2, 6), self.inner: (self.middle, self.middle[1] - 0.9, 3)}

    def draw(self, cell, rows):
        box(cell, "m2", self.join - 1.5, self.low[0], self.join + 1.5, self.high[1])
        for bus in (self.low, self.high):
            extend(rows.buses, bus, self.join)


class Rows:
    """Buses and gate lines that several finger groups share, drawn once their extents are known."""

    def __init__(self):
        self.buses = {}
        self.lines = {}

    def draw(self, cell, line_y):
        for (y0, y1), (x0, x1) in self.buses.items():
            box(cell, "m2", x0 - 0.4, y0, x1 + 0.4, y1)
        for net, (x0, x1) in self.lines.items():
            wire(cell, "m2", [(x0, line_y[net]), (x1, line_y[net])], 0.5)


def ground_tie(cell, x, y, height):
    """A substrate tie column centred on x, taken up to the row's Metal4 bar."""
    place(cell, pcells.pcell("ptap1", w="0.5u", l=f"{height}u"), x - 0.25, y)
    via(cell, x, y + height / 2, 1, 4)


def finger_row(cell, rows, kind, size, order, y, gate, nets, taps, line_y, dummies=True, ties=True):
    """Finger groups in the given order, centred on the tank axis, with ties between them.

    nets maps each letter to (net of the even stripes, gate net, net of the odd stripes). The even
    stripes run down to their bus and the odd ones up; every gate pad sits on the left of its group.
    """
    width, length, fingers = size
    height = width / fingers
    dummy = (height, length, 1)
    items = (["dummy"] if dummies else []) + list(order) + (["dummy"] if dummies else [])
    widths = [span(dummy) if item == "dummy" else span(size) for item in items]
    x = snap(-(sum(widths) + GAP * (len(items) - 1)) / 2)
    edges = []
    for item, item_width in zip(items, widths):
        edges.append(x)
        if item == "dummy":
            device = mos(cell, kind, dummy, x, y, gate=gate, contact="middle")
            ends = (device["y1"], device["gate"][1]) if gate == "top" else (device["gate"][1], device["y0"])
            drop(cell, device["stripes"], *ends)
            cy = device["gate"][1]
            box(cell, "m1", device["stripes"][0] - 0.08, cy - 0.13, device["stripes"][-1] + 0.08, cy + 0.13)
        else:
            device = mos(cell, kind, size, x, y, gate=gate, contact="left")
            down, gate_net, up = nets[item]
            for stripes, net, start in ((device["stripes"][0::2], down, device["y0"]),
                                        (device["stripes"][1::2], up, device["y1"])):
                bus, centre, count = taps[net]
                drop(cell, stripes, start, centre)
                tap(cell, stripes, centre, count)
                extend(rows.buses, bus, stripes[0], stripes[-1])
            cx, cy = device["gate"]
            if line_y[gate_net] != cy:
                wire(cell, "m1", [(cx, cy), (cx, line_y[gate_net])], 0.26)
            via(cell, cx, line_y[gate_net], 1, 2)
            extend(rows.lines, gate_net, cx, device["x1"])
        x += item_width + GAP
    right = x - GAP
    middle = y + height / 2

    # substrate ties in every gap and at both ends, joined on Metal4 and taken to the VSS straps
    if ties:
        for centre in [edges[0] - GAP / 2] + [edge - GAP / 2 for edge in edges[1:]] + [right + GAP / 2]:
            ground_tie(cell, centre, y, height)
        wire(cell, "m4", [(-VSS_X, middle), (VSS_X, middle)], 0.5)
        for side in (-1, 1):
            via(cell, side * VSS_X, middle, 3, 4, 3, 1)
    if dummies:
        # each end dummy is tied to the tie beside it, gate and both diffusions
        for edge, item_width, outer in ((edges[0], widths[0], edges[0] - GAP / 2),
                                        (edges[-1], widths[-1], right + GAP / 2)):
            box(cell, "m1", min(outer, edge), middle - 0.15, max(outer, edge + item_width), middle + 0.15)
    return [edge + item_width / 2 for edge, item_width in zip(edges, widths)]


class Channel:
    """Horizontal Metal2 tracks between the logic rows, reached by Metal1 gate wires and Metal3 drops."""

    def __init__(self, order):
        self.order = order
        self.pins = []

    def add(self, net, x, y, layer):
        self.pins.append((net, x, y, layer))

    def track(self, net):
        return TRACK_Y + self.order.index(net) * TRACK_PITCH

    def draw(self, cell):
        spans = {}
        for net, x, y, layer in self.pins:
            track = self.track(net)
            spans.setdefault(layer, []).append((net, x, min(y, track), max(y, track)))
            if y != track:
                wire(cell, layer, [(x, y), (x, track)], 0.26 if layer == "m1" else 0.3)
            if layer == "m3":
                via(cell, x, y, 2, 3)
            via(cell, x, track, 1 if layer == "m1" else 2, 2 if layer == "m1" else 3)
            extend(spans.setdefault("tracks", {}), net, x)
        for net, (x0, x1) in spans.pop("tracks").items():
            wire(cell, "m2", [(x0, self.track(net)), (x1, self.track(net))], 0.3)

        # two nets on one column must not overlap
        for layer, runs in spans.items():
            for index, (net, x, y0, y1) in enumerate(runs):
                for other, ox, oy0, oy1 in runs[index + 1:]:
                    if other != net and abs(ox - x) < 0.59 and oy0 < y1 + 0.6 and y0 < oy1 + 0.6:
                        raise RuntimeError(f"{layer} wires of {net} and {other} meet near x = {x:.2f}")


def logic_device(cell, channel, spec, x, row):
    """One logic transistor; row holds its channel edge, far edge and supply rail."""
    kind, size, even, gate_net, odd = spec
    height = size[0] / size[2]
    n = kind == "nmos"
    y = row["edge"] if n else row["edge"] - height
    device = mos(cell, kind, size, x, y, gate="bottom" if n else "top", contact="left")
    supply = "VSS" if n else "VDDA"
    inward = -1 if n else 1                     # towards the channel
    near_edge, far_edge = (device["y0"], device["y1"]) if n else (device["y1"], device["y0"])
    terminals = [(device["stripes"][1::2], odd), (device["stripes"][0::2], even)]
    routed = [(stripes, net) for stripes, net in terminals if net != supply]
    for stripes, net in terminals:
        if net == supply:
            drop(cell, stripes, far_edge, row["rail"])
    for index, (stripes, net) in enumerate(routed):
        if index == 0:
            bar = near_edge + inward * 0.9
        elif height >= 1:
            bar = far_edge + inward * 0.35
        else:
            bar = far_edge - inward * 0.6
        pin = device["x1"] + 0.5 + 0.6 * index
        drop(cell, stripes, near_edge if index == 0 else far_edge, bar)
        tap(cell, stripes, bar, reach=[pin])
        if net in TIES:
            # the tie devices meet their source strap on TopMetal1
            via(cell, pin, bar, 2, 6)
        else:
            channel.add(net, pin, bar, "m3")
    channel.add(gate_net, *device["gate"], "m1")
    return device


def draw_logic(cell, keyon_x):
    # where an nmos and a pmos pin share a column, the pmos net's track must lie lower
    order = ["holdoff", "holdstack", "holdon", "hold", "KEYD", "keyn", "key", "delayn", "late", "drainpre",
             "drainor", "keyb", "drainon", "sinknand", "sinkstack", "keyon", "VDDA", "NBIAS"]
    channel = Channel(order)
    top_track = channel.track(order[-1])
    n_edge = top_track + TRACK_PITCH + 0.9
    vss_rail = n_edge + 5.0 + 0.8
    rows = {"nmos": {"edge": n_edge, "rail": vss_rail + 0.5}, "pmos": {"edge": LOGIC_P_TOP, "rail": NTAP_Y + 0.5}}

    pairs = [[spec for spec in pair if spec is not None] for column in LOGIC for pair in column]
    advances = [max(span(spec[1]) for spec in pair) + 3.0 for pair in pairs]
    x = snap(-(sum(advances) - 3.0) / 2)
    for pair, advance in zip(pairs, advances):
        for spec in pair:
            logic_device(cell, channel, spec, x, rows[spec[0]])
        x += advance

    # source ties, mirrored about the axis
    for net, side in TIES.items():
        tie_x = side * BLOCK_X - TIE_P[2] * 0.51 / 2 - 0.8
        for kind, size, gate_net in (("nmos", TIE_N, "holdon"), ("pmos", TIE_P, "holdoff")):
            logic_device(cell, channel, (kind, size, "hold", gate_net, net), tie_x, rows[kind])

    # exits: key input, drain switch gates, sink switch gates, replica supply and bias
    channel.add("KEYD", -KEYD_X, vss_rail + 2.0, "m3")
    channel.add("keyb", 40.0, DRAIN_GATE, "m3")
    channel.add("keyon", keyon_x, SWITCH_GATE, "m3")
    channel.add("VDDA", x, sum(VDDA_BUS) / 2, "m3")
    channel.add("NBIAS", -NBIAS_X, top_track, "m3")
    channel.draw(cell)

    tie(cell, "ptap1", -VSS_X - 0.5, VSS_X + 0.5, vss_rail)
    tie(cell, "ntap1", -VDDA_X, VDDA_X, NTAP_Y)
    return {"KEYD": (-KEYD_X, vss_rail + 2.0), "top": vss_rail + 2.5, "vss_rail": vss_rail, "ties": n_edge}


def draw_devices(cell):
    rows = Rows()
    sinks = Region(SINK_REGION, "sinkp", "sinkn", -VSS_X + 3.0)
    sources = Region(SOURCE_REGION, "sourcep", "sourcen", -BLOCK_X)
    drains = Region(DRAIN_REGION, "drainp", "drainn", -VSS_X + 3.0)
    lines = {"gatep": SINK_GATE, "gaten": SINK_GATE - LINE_PITCH, "keyon": SWITCH_GATE,
             "TP": FOLLOWER_GATE, "TN": FOLLOWER_GATE + LINE_PITCH, "keyb": DRAIN_GATE}
    ground = {"VSS": (VSS_BUS, 3.15, 6)}
    supply = {"VDDA": (VDDA_BUS, VDDA_BUS[0] + 1.3, 6)}
    finger_row(cell, rows, "nmos", SINK, "ABBA", SINK_Y, "bottom",
               {"A": ("VSS", "gatep", "sinkp"), "B": ("VSS", "gaten", "sinkn")}, {**ground, **sinks.below()}, lines)
    switches = finger_row(cell, rows, "nmos", SWITCH, "ABBAABBA", SWITCH_Y, "bottom",
                          {"A": ("sinkp", "keyon", "sourcep"), "B": ("sinkn", "keyon", "sourcen")},
                          {**sinks.above(), **sources.below()}, lines)
    finger_row(cell, rows, "nmos", FOLLOWER, "ABBA", FOLLOWER_Y, "top",
               {"A": ("sourcep", "TP", "drainp"), "B": ("sourcen", "TN", "drainn")},
               {**sources.above(), **drains.below()}, lines)
    finger_row(cell, rows, "pmos", DRAIN, "AABB", DRAIN_Y, "bottom",
               {"A": ("drainp", "keyb", "VDDA"), "B": ("drainn", "keyb", "VDDA")}, {**drains.above(), **supply},
               lines, dummies=False, ties=False)
    for region in (sinks, sources, drains):
        region.draw(cell, rows)

    # exits to the source straps, tank straps, cross capacitors and the logic
    keyon_x = min(switches, key=lambda centre: abs(centre - 45.0))
    via(cell, -BLOCK_X, sum(sources.middle) / 2, 2, 6, 5, 5)
    extend(rows.buses, sources.middle, BLOCK_X)
    via(cell, BLOCK_X, sum(sources.middle) / 2, 2, 6, 5, 5)
    extend(rows.buses, VSS_BUS, -VSS_X, VSS_X)
    extend(rows.buses, VDDA_BUS, -VDDA_X - 1.5, VDDA_X + 1.5)
    for net, x in (("TP", -TANK_X), ("TN", TANK_X), ("gaten", -CROSS_X + 2), ("gatep", CROSS_X - 2),
                   ("keyb", 40.0), ("keyon", keyon_x)):
        extend(rows.lines, net, x)
    for net, x in (("TP", -TANK_X), ("TN", TANK_X)):
        via(cell, x, lines[net], 2, 6)
    rows.draw(cell, lines)
    tie(cell, "ptap1", -VSS_X - 0.5, VSS_X + 0.5, VSS_TIE_Y)
    for x in range(-76, 77, 4):
        via(cell, x, VSS_TIE_Y + 0.5, 1, 2, 1, 2)

    box(cell, "nwell", -VDDA_X - 0.6, DRAIN_Y - 0.31, VDDA_X + 0.6, LOGIC_P_TOP + 0.31)
    for x in range(-104, 105, 4):
        via(cell, x, NTAP_Y + 0.5, 1, 2, 1, 2)
    return {"keyon": keyon_x}


def draw_coupling(cell):
    """Each 20 pF capacitor as a block of four under one Metal5 plate, fed at its centre from above."""
    for side, source, output in ((-1, "sourcep", "OUTP"), (1, "sourcen", "OUTN")):
        inner = side * CAP_GAP / 2
        outer = side * (CAP_GAP / 2 + 2 * COUPLING + CAP_SPACE)
        top, bottom = -2.0, -2.0 - 2 * COUPLING - CAP_SPACE
        for x in (inner, inner + side * (COUPLING + CAP_SPACE)):
            for y in (bottom, bottom + COUPLING + CAP_SPACE):
                cmim(cell, COUPLING, min(x, x + side * COUPLING), y)
        x0, x1 = sorted((inner, outer))
        box(cell, "m5", x0 - 0.6, bottom - 0.6, x1 + 0.6, top + 0.6)
        centre_x, centre_y = side * BLOCK_X, (top + bottom) / 2
        box(cell, "tm1", centre_x - STRAP_WIDTH / 2, bottom + 0.5, centre_x + STRAP_WIDTH / 2, top - 0.5)
        box(cell, "tm1", x0 + 0.5, centre_y - STRAP_WIDTH / 2, x1 - 0.5, centre_y + STRAP_WIDTH / 2)
        box(cell, "m5", centre_x - STRAP_WIDTH / 2, bottom - 4.0, centre_x + STRAP_WIDTH / 2, bottom)
        label(cell, output, "m5", centre_x, bottom - 3.0)

        # bleed to VSS in the gap between the blocks, its output end at the bottom
        rx = side * 2.1 - RBLEED[0] / 2
        ry = -10.6
        place(cell, pcells.pcell("rppd", w=f"{RBLEED[0]}u", l=f"{RBLEED[1]}u"), rx, ry)
        cx = rx + RBLEED[0] / 2
        via(cell, cx, ry - 0.28, 1, 5, 2, 1)
        box(cell, "m5", inner - side * 0.6, ry - 0.78, cx, ry + 0.22)
        wire(cell, "m1", [(cx, ry + RBLEED[1] + 0.28), (cx, VSS_TIE_Y + 0.5)], 0.5)
    return bottom - 4.0


def draw_cross(cell):
    """Cross capacitor under each tank strap, its bias resistor outside it."""
    for side, plate, bottom_net in ((-1, "TP", "gaten"), (1, "TN", "gatep")):
        x = side * CROSS_X if side > 0 else -CROSS_X - CROSS
        y = 4.5
        cmim(cell, CROSS, x, y)
        stack_x = side * (CROSS_X - 2)
        via(cell, stack_x, SINK_GATE - (LINE_PITCH if side < 0 else 0), 2, 5)
        line = SINK_GATE - (LINE_PITCH if side < 0 else 0)
        box(cell, "m5", stack_x, line - 0.4, side * (CROSS_X - 0.6) + (0 if side > 0 else 0), line + 0.4)

        rx = side * RBIAS_X - (RBIAS[0] if side < 0 else 0)
        place(cell, pcells.pcell("rhigh", w=f"{RBIAS[0]}u", l=f"{RBIAS[1]}u"), rx, 3.5)
        cx = rx + RBIAS[0] / 2
        via(cell, cx, 3.5 - 0.28, 1, 4)
        via(cell, cx, 3.5 + RBIAS[1] + 0.28, 1, 5)
        plate_edge = side * (CROSS_X + CROSS + 0.6)
        box(cell, "m5", plate_edge - side * 0.6, 3.5 + RBIAS[1] - 0.12, cx, 3.5 + RBIAS[1] + 0.68)
    wire(cell, "m4", [(-NBIAS_X, 3.22), (RBIAS_X + 0.25, 3.22)], 0.5)


def upper(cell):
    devices = draw_devices(cell)
    logic = draw_logic(cell, devices["keyon"])
    draw_cross(cell)
    top = logic["top"]

    for side in (-1, 1):
        # tank straps from the top edge to the cross capacitors
        wire(cell, "tm1", [(side * TANK_X, top), (side * TANK_X, 11.0)], 2.5)
        # source straps from the capacitor blocks up to the source ties
        box(cell, "tm1", side * BLOCK_X - STRAP_WIDTH / 2, -2.5, side * BLOCK_X + STRAP_WIDTH / 2,
            logic["ties"])
        # supply straps
        wire(cell, "m3", [(side * VSS_X, sum(VSS_BUS) / 2), (side * VSS_X, top)], 3.0)
        via(cell, side * VSS_X, sum(VSS_BUS) / 2, 2, 3, 5, 5)
        via(cell, side * VSS_X, logic["vss_rail"] + 0.5, 1, 3, 5, 1)
        wire(cell, "m3", [(side * VDDA_X, sum(VDDA_BUS) / 2), (side * VDDA_X, top)], 3.0)
        via(cell, side * VDDA_X, sum(VDDA_BUS) / 2, 2, 3, 5, 5)
    wire(cell, "m3", [(-NBIAS_X, 3.22), (-NBIAS_X, top)], 0.5)
    via(cell, -NBIAS_X, 3.22, 3, 4)
    wire(cell, "m3", [logic["KEYD"], (-KEYD_X, top)], 0.5)

    for text, layer, x in (("TP", "tm1", -TANK_X), ("TN", "tm1", TANK_X), ("VSS", "m3", -VSS_X),
                           ("VDDA", "m3", -VDDA_X), ("NBIAS", "m3", -NBIAS_X), ("KEYD", "m3", -KEYD_X)):
        label(cell, text, layer, x, top - 1.0)
    return top


def plot(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(8.5, 8.5 * (y1 - y0) / (x1 - x0) + 0.6), dpi=100)
    layers = dict(LAYER, mim=(36, 0))
    for name in ["nwell", "activ", "poly", "m1", "m2", "m3", "m4", "m5", "mim", "tm1"]:
        polygons = cell.get_polygons(layer=layers[name][0], datatype=layers[name][1])
        if polygons:
            axes.add_collection(PolyCollection([p.points for p in polygons], facecolors=COLOURS[name],
                                               edgecolors="none", alpha=0.45, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("bk_buf layout, drawn by layout/bk_buf.py")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, bbox_inches="tight")
    plt.close(figure)


def main():
    cell = gdstk.Cell("bk_buf")
    upper(cell)
    draw_coupling(cell)
    write(cell, GDS)
    plot(cell, PLOT)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"area_um2 = {(x1 - x0) * (y1 - y0):.0f}")
    print(f"width_um = {x1 - x0:.2f}")
    print(f"height_um = {y1 - y0:.2f}")

    # the project's own measure of LU.b and the wide-line spaces, on the file just written
    result = subprocess.run([sys.executable, str(HERE / "rules.py"), str(GDS)], capture_output=True, text=True)
    print(result.stdout, end="")
    print(result.stderr, end="", file=sys.stderr)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
