#!/usr/bin/env python3
import sys
from pathlib import Path

import gdstk

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import pcells  # noqa: E402
from draw import box, cmim, drop, finish, label, mos, place, snap, span, tap, tie, via, wire  # noqa: E402

GDS = ROOT / "build/layout/bk_buf.gds"
PLOT = ROOT / "doc/bk_buf_layout.png"

# finger groups (w um, l um, fingers), each a share of a device in ip/bk_buf.sp
FOLLOWER = (60, 0.25, 12)        # xfollowp and xfollown, two groups each
SWITCH = (160, 0.13, 32)         # xswitchp and xswitchn, four groups each
SINK = (54, 0.25, 18)            # xsinkp and xsinkn, two groups each
DRAIN = (160, 0.13, 32)          # xdrainp and xdrainn, two groups each
CROSS = 13.0                     # cap_cmim side
COMP = 3.2                       # xcompp and xcompn, cap_cmim side
RBIAS = (0.5, 2.0)               # rhigh w, l
RBLEED = (1, 7.6)                # rppd w, l
# each 20 pF capacitor is four devices, because rule MIM.g allows at most 5625 um2 in one
COUPLING = 57.7
CLAMP = (256, 0.13, 4)           # xclampp and xclampn, in the gap between the capacitor blocks

# logic: (kind, size, net on the even stripes, gate, net on the odd stripes)
INVERTERS = [
    ("KEYD", "keyn", (4, 0.13, 1), (8, 0.13, 1)),
    ("keyn", "key", (8, 0.13, 2), (16, 0.13, 2)),
    ("key", "delayn", (0.5, 0.13, 1), (1, 0.13, 1)),
    ("delayn", "late", (0.5, 0.13, 1), (1, 0.13, 1)),
    ("late", "drainpre", (1, 0.13, 1), (2, 0.13, 1)),
    ("drainpre", "drainor", (4, 0.13, 1), (8, 0.13, 1)),
    ("drainor", "keyb", (16, 0.13, 4), (32, 0.13, 8)),
    ("keyb", "drainon", (0.5, 0.13, 1), (6, 0.13, 1)),
    ("key", "keyoff", (32, 0.13, 8), (64, 0.13, 8)),
]
KEY_CHAIN = [[(("nmos", size_n, "VSS", source, net), ("pmos", size_p, "VDDA", source, net))]
             for source, net, size_n, size_p in INVERTERS]
GATE_LOGIC = [
    # sink switch gates: nand of key and drainon, then the driver
    [(("nmos", (4, 0.13, 1), "sinkstack", "key", "sinknand"), ("pmos", (4, 0.13, 1), "VDDA", "key", "sinknand")),
     (("nmos", (4, 0.13, 1), "VSS", "drainon", "sinkstack"), ("pmos", (4, 0.13, 1), "VDDA", "drainon", "sinknand"))],
    [(("nmos", (24, 0.13, 6), "VSS", "sinknand", "keyon"), ("pmos", (48, 0.13, 12), "VDDA", "sinknand", "keyon"))],
    # tie gates: nor of key and drainon, then its inverse
    [(("nmos", (1, 0.13, 1), "VSS", "key", "holdon"), ("pmos", (4, 0.13, 1), "VDDA", "key", "holdstack")),
     (("nmos", (1, 0.13, 1), "VSS", "drainon", "holdon"), ("pmos", (4, 0.13, 1), "holdstack", "drainon", "holdon"))],
    [(("nmos", (1, 0.13, 1), "VSS", "holdon", "holdoff"), ("pmos", (2, 0.13, 1), "VDDA", "holdon", "holdoff"))],
    # replica follower for the hold level
    [(("nmos", (0.55, 0.5, 1), "hold", "VDDA", "VDDA"), None),
     (("nmos", (0.6, 1.0, 1), "VSS", "NBIAS", "hold"), None)],
]
TIE_N = (10, 0.13, 2)            # xtiepn and xtienn
TIE_P = (20, 0.13, 4)            # xtiepp and xtienp

# rows in um from the bottom of the device block; the coupling capacitors lie below y = 0
BUS = 3.6                        # 7.2 mA on Metal2
BUS_SPACE = 0.6
VSS_TIE_Y = 0.5
VSS_BUS = (0.5, 4.0)
SINK_GATE = 5.9
SINK_Y = SINK_GATE + 0.38
SINK_REGION = 9.9
SWITCH_GATE = SINK_REGION + 3 * BUS + 3 * BUS_SPACE + 0.25
SWITCH_Y = SWITCH_GATE + 0.38
SOURCE_REGION = SWITCH_Y + 5.0 + BUS_SPACE
SOURCE_STACK = SOURCE_REGION + 1.5 * BUS + BUS_SPACE   # centre of the middle source bus
FOLLOWER_Y = SOURCE_REGION + 3 * BUS + 3 * BUS_SPACE
FOLLOWER_GATE = FOLLOWER_Y + 5.38
DRAIN_REGION = FOLLOWER_GATE + 1.6
DRAIN_GATE = DRAIN_REGION + 3 * BUS + 3 * BUS_SPACE + 0.25
DRAIN_Y = DRAIN_GATE + 0.38
VDDA_BUS = (DRAIN_Y + 5.6, DRAIN_Y + 10.2)
NTAP_Y = VDDA_BUS[1] - 1.4
TOP = VDDA_BUS[1] + 1.0
LINE_PITCH = 0.8

# logic wings beside the follower and drain rows, drawn upside down from the well tie under the VDDA bus
WING_Y = NTAP_Y + 0.5
P_EDGE = 9.3                     # channel side of the pmos row, below the well tie
TRACK = P_EDGE + 1.8
TRACK_PITCH = 0.8
TRACKS = 13                      # in each wing's channel

# columns in um from the tank axis
GAP = 1.4                        # between the actives of two finger groups, with a tie in the middle
CAP_GAP = 10.0                   # between the two capacitor blocks
CAP_SPACE = 2.0                  # between the four capacitors of one block
BLOCK_X = CAP_GAP / 2 + COUPLING + CAP_SPACE / 2   # centre of each block, where its source strap lands
EDGE_X = CAP_GAP / 2 + 2 * COUPLING + CAP_SPACE + 0.6
TANK_X = 90.5                    # TP and TN straps on TopMetal1
CROSS_X = 84.0
RBIAS_X = 100.0
COMP_X = 99.5                    # inner edge of each charge compensation capacitor
COMP_Y = 8.0
KEYOFF_X = 106.0                 # keyoff rises to the compensation capacitors here
VSS_X = 79.0
NBIAS_X = 4.5                    # clear of every tie column in the rows it crosses
WING_X = 86.5
EXIT_X = (82.8, 84.0, 85.3)      # wing exits: down or to a pin, up, and the Metal4 crossings
STRAP_WIDTH = 5.0

# output clamps below the bleeds, their gate line along the top of the capacitor blocks
CLAMP_X = 1.6                    # inner edge of each clamp's active
CLAMP_Y = -78.0
CLAMP_LINE = -0.6
CLAMP_EXIT_X = 81.6              # keyoff leaves the left wing here


def extend(extents, key, *xs):
    low, high = extents.get(key, (min(xs), max(xs)))
    extents[key] = (min(low, *xs), max(high, *xs))


class Region:
    """Three Metal2 buses between two rows: the outer net below and above, the inner net between.

    Each row reaches the outer net on its own side and the inner net from its own half, so the
    Metal1 of the two rows never meets. The outer net's two buses are joined where the inner
    net's bus does not reach.
    """

    def __init__(self, bottom, outer, inner):
        self.outer, self.inner = outer, inner
        self.low = (bottom, bottom + BUS)
        self.middle = (bottom + BUS + BUS_SPACE, bottom + 2 * BUS + BUS_SPACE)
        self.high = (bottom + 2 * BUS + 2 * BUS_SPACE, bottom + 3 * BUS + 2 * BUS_SPACE)

    def below(self):
        return {self.outer: (self.low, sum(self.low) / 2, 6), self.inner: (self.middle, self.middle[0] + 0.9, 3)}

    def above(self):
        return {self.outer: (self.high, sum(self.high) / 2, 6), self.inner: (self.middle, self.middle[1] - 0.9, 3)}

    def join(self, cell, rows, x):
        box(cell, "m2", x - 2.0, self.low[0], x + 2.0, self.high[1])
        for bus in (self.low, self.high):
            extend(rows.buses, bus, x)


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
    Returns the centre of every item and every tie.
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
    tie_x = []
    if ties:
        tie_x = [edges[0] - GAP / 2] + [edge - GAP / 2 for edge in edges[1:]] + [right + GAP / 2]
        for centre in tie_x:
            ground_tie(cell, centre, y, height)
        wire(cell, "m4", [(-VSS_X, middle), (VSS_X, middle)], 0.5)
        for side in (-1, 1):
            via(cell, side * VSS_X, middle, 3, 4, 3, 1)
    if dummies:
        # each end dummy is tied to the tie beside it, gate and both diffusions
        for edge, item_width, outer in ((edges[0], widths[0], edges[0] - GAP / 2),
                                        (edges[-1], widths[-1], right + GAP / 2)):
            box(cell, "m1", min(outer, edge), middle - 0.15, max(outer, edge + item_width), middle + 0.15)
    return [edge + item_width / 2 for edge, item_width in zip(edges, widths)], tie_x


class Channel:
    """Horizontal Metal2 tracks between the logic rows, reached by Metal1 gate wires and Metal3 drops."""

    def __init__(self, cell, order):
        if len(order) > TRACKS:
            raise RuntimeError(f"{len(order)} nets for {TRACKS} tracks")
        self.cell = cell
        self.order = order
        self.pins = []
        self.runs = []

    def track(self, net):
        return TRACK + self.order.index(net) * TRACK_PITCH

    def add(self, net, x, y, layer, land=True):
        self.pins.append((net, x, y, layer, land))

    def drop(self, net, x, y, end):
        """A Metal3 run that leaves the wing without a track."""
        wire(self.cell, "m3", [(x, y), (x, end)], 0.3)
        via(self.cell, x, y, 2, 3)
        self.runs.append(("m3", net, x, min(y, end), max(y, end)))

    def draw(self):
        cell = self.cell
        spans = {}
        for net, x, y, layer, land in self.pins:
            track = self.track(net)
            self.runs.append((layer, net, x, min(y, track), max(y, track)))
            if y != track:
                wire(cell, layer, [(x, y), (x, track)], 0.26 if layer == "m1" else 0.3)
            if layer == "m3" and land:
                via(cell, x, y, 2, 3)
            via(cell, x, track, 1 if layer == "m1" else 2, 2 if layer == "m1" else 3)
            extend(spans, net, x)
        for net, (x0, x1) in spans.items():
            wire(cell, "m2", [(x0, self.track(net)), (x1, self.track(net))], 0.3)

        # two nets on one column must not overlap
        for index, (layer, net, x, y0, y1) in enumerate(self.runs):
            for other_layer, other, ox, oy0, oy1 in self.runs[index + 1:]:
                if layer == other_layer and other != net and abs(ox - x) < 0.59 and oy0 < y1 + 0.6 and y0 < oy1 + 0.6:
                    raise RuntimeError(f"{layer} wires of {net} and {other} meet near x = {x:.2f}")


def logic_device(cell, channel, spec, x, rows, sources=()):
    """One logic transistor in the wing's own frame (pmos row above its well tie, nmos row above the channel).

    Nets in sources leave the wing on Metal3 instead of reaching a track.
    """
    kind, size, even, gate_net, odd = spec
    height = size[0] / size[2]
    row = rows[kind]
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
        if net in sources:
            channel.drop(net, pin, bar, sources[net])
        else:
            channel.add(net, pin, bar, "m3")
    channel.add(gate_net, *device["gate"], "m1")
    return device


def advance(pair):
    pins = max(sum(net not in ("VSS", "VDDA") for net in (spec[2], spec[4])) for spec in pair)
    return max(span(spec[1]) for spec in pair) + 2.0 + 0.6 * (pins - 1)


def draw_wing(name, columns, order, side, source, exits, crossings):
    """Logic in its own frame: the well tie at y = 0, pmos row, channel, nmos row, substrate tie.

    The wing is placed upside down, so its pmos row lies under the VDDA bus. exits lists
    (net, x, y in the block) for every Metal3 run that leaves the wing towards the rows.
    """
    cell = gdstk.Cell(name)
    channel = Channel(cell, order)
    n_edge = TRACK + (TRACKS - 1) * TRACK_PITCH + 1.7
    substrate = n_edge + 5.0 + 0.8
    rows = {"nmos": {"edge": n_edge, "rail": substrate + 0.5}, "pmos": {"edge": P_EDGE, "rail": 0.0}}

    # source ties at the inner end, the two devices aligned on their right edges so their pins share columns
    pairs = [[spec for spec in pair if spec is not None] for column in columns for pair in column]
    advances = [advance(pair) for pair in pairs]
    tie_advance = span(TIE_P) + 2.6
    width = sum(advances) + tie_advance - 2.0
    x = WING_X if side > 0 else -WING_X - width
    if side > 0:
        tie_x, x = x, x + tie_advance
    else:
        tie_x = x + sum(advances)
    ties = {source: WING_Y - SOURCE_STACK}
    for kind, size, gate_net in (("nmos", TIE_N, "holdon"), ("pmos", TIE_P, "holdoff")):
        offset = span(TIE_P) - span(size)
        logic_device(cell, channel, (kind, size, "hold", gate_net, source), tie_x + offset, rows, ties)

    for pair, step in zip(pairs, advances):
        for spec in pair:
            logic_device(cell, channel, spec, x, rows)
        x += step

    for net, exit_x, target in exits:
        channel.add(net, exit_x, WING_Y - target, "m3", land=target not in (TOP, CLAMP_LINE))
    for net in crossings:
        channel.add(net, side * EXIT_X[2], channel.track(net), "m3")
        via(cell, side * EXIT_X[2], channel.track(net), 3, 4)
    channel.draw()

    inner = side * WING_X
    outer = side * EDGE_X
    tie(cell, "ptap1", min(side * VSS_X, outer), max(side * VSS_X, outer), substrate)
    box(cell, "nwell", min(inner, outer) - 0.3, -0.74, max(inner, outer) + 0.3, P_EDGE + 0.31)
    return cell, channel, {"source": tie_x + span(TIE_P) + 0.5, "substrate": WING_Y - substrate - 0.5}


def draw_devices(cell):
    rows = Rows()
    sinks = Region(SINK_REGION, "sinkp", "sinkn")
    sources = Region(SOURCE_REGION, "sourcep", "sourcen")
    drains = Region(DRAIN_REGION, "drainp", "drainn")
    lines = {"gatep": SINK_GATE, "gaten": SINK_GATE - LINE_PITCH, "keyon": SWITCH_GATE,
             "TP": FOLLOWER_GATE, "TN": FOLLOWER_GATE + LINE_PITCH, "keyb": DRAIN_GATE}
    ground = {"VSS": (VSS_BUS, 2.95, 5)}
    supply = {"VDDA": (VDDA_BUS, VDDA_BUS[0] + 1.3, 6)}
    _, sink_ties = finger_row(cell, rows, "nmos", SINK, "ABBA", SINK_Y, "bottom",
                              {"A": ("VSS", "gatep", "sinkp"), "B": ("VSS", "gaten", "sinkn")},
                              {**ground, **sinks.below()}, lines)
    _, switch_ties = finger_row(cell, rows, "nmos", SWITCH, "ABBAABBA", SWITCH_Y, "bottom",
                                {"A": ("sinkp", "keyon", "sourcep"), "B": ("sinkn", "keyon", "sourcen")},
                                {**sinks.above(), **sources.below()}, lines)
    followers, follower_ties = finger_row(cell, rows, "nmos", FOLLOWER, "ABBA", FOLLOWER_Y, "top",
                                          {"A": ("sourcep", "TP", "drainp"), "B": ("sourcen", "TN", "drainn")},
                                          {**sources.above(), **drains.below()}, lines)
    if min(abs(x - NBIAS_X) for x in sink_ties + switch_ties + follower_ties) < 0.8:
        raise RuntimeError("the NBIAS line meets a tie column")
    drain_switches, _ = finger_row(cell, rows, "pmos", DRAIN, "AABB", DRAIN_Y, "bottom",
                                   {"A": ("drainp", "keyb", "VDDA"), "B": ("drainn", "keyb", "VDDA")},
                                   {**drains.above(), **supply}, lines, dummies=False, ties=False)
    sinks.join(cell, rows, -VSS_X + 3.0)
    sources.join(cell, rows, -BLOCK_X)
    reach = followers[-1] + 2.8                 # beyond the follower row's end tie
    drains.join(cell, rows, -reach)

    # source straps to the capacitor blocks, tank lines to their straps, gate lines to the wings
    for side in (-1, 1):
        via(cell, side * BLOCK_X, SOURCE_STACK, 2, 6, 5, 5)
    extend(rows.buses, sources.middle, BLOCK_X)
    extend(rows.buses, VSS_BUS, -VSS_X, VSS_X)
    extend(rows.buses, VDDA_BUS, -EDGE_X, EDGE_X)
    for net, x in (("TP", -reach), ("TN", reach), ("gaten", -CROSS_X + 0.8), ("gatep", CROSS_X - 0.8),
                   ("keyb", -EXIT_X[1]), ("keyon", EXIT_X[0])):
        extend(rows.lines, net, x)
    for net, side in (("TP", -1), ("TN", 1)):
        via(cell, side * reach, lines[net], 2, 6)
        wire(cell, "tm1", [(side * reach, lines[net]), (side * TANK_X, lines[net])], 1.64)
    rows.draw(cell, lines)

    tie(cell, "ptap1", -VSS_X - 0.5, VSS_X + 0.5, VSS_TIE_Y)
    for x in range(-76, 77, 4):
        via(cell, x, VSS_TIE_Y + 0.5, 1, 2, 1, 2)
    tie(cell, "ntap1", -EDGE_X, EDGE_X, NTAP_Y)
    for x in range(-120, 121, 4):
        via(cell, x, NTAP_Y + 0.5, 1, 2, 1, 2)
    well = drain_switches[-1] + span(DRAIN) / 2 + 0.5
    box(cell, "nwell", -well, DRAIN_Y - 0.31, well, NTAP_Y + 1.24)


def draw_logic(cell):
    """The key and drain gate chain on the left, the sink and tie gates on the right, crossing on Metal4."""
    crossings = ["holdoff", "holdon", "hold", "key", "drainon"]
    left_order = ["holdoff", "KEYD", "holdon", "hold", "key", "drainon", "keyn", "delayn", "late", "drainpre",
                  "drainor", "keyb", "keyoff"]
    # where an nmos and a pmos pin share a column, the pmos net's track must lie nearer the pmos row
    right_order = ["holdoff", "holdstack", "holdon", "hold", "key", "drainon", "sinknand", "sinkstack", "keyon",
                   "VDDA", "NBIAS"]
    left, left_channel, left_ends = draw_wing(
        "bk_buf_key_logic", KEY_CHAIN, left_order, -1, "sourcep",
        [("KEYD", -EXIT_X[0], TOP), ("keyb", -EXIT_X[1], DRAIN_GATE), ("keyoff", -CLAMP_EXIT_X, CLAMP_LINE)], crossings)
    right, right_channel, right_ends = draw_wing(
        "bk_buf_gate_logic", GATE_LOGIC, right_order, 1, "sourcen",
        [("keyon", EXIT_X[0], SWITCH_GATE), ("VDDA", EXIT_X[1], VDDA_BUS[0] + 1.0)], crossings + ["NBIAS"])
    for wing, ends, side in ((left, left_ends, -1), (right, right_ends, 1)):
        cell.add(gdstk.Reference(wing, (0, WING_Y), x_reflection=True))
        # source ties to the source stacks on Metal4
        via(cell, ends["source"], SOURCE_STACK, 3, 4)
        wire(cell, "m4", [(ends["source"], SOURCE_STACK), (side * BLOCK_X, SOURCE_STACK)], 0.5)
        via(cell, side * VSS_X, ends["substrate"], 1, 3, 3, 1)

    # nets between the wings, and the replica's bias to the NBIAS line
    for net in crossings:
        if left_channel.track(net) != right_channel.track(net):
            raise RuntimeError(f"{net} lies on different tracks in the two wings")
        y = WING_Y - left_channel.track(net)
        wire(cell, "m4", [(-EXIT_X[2], y), (EXIT_X[2], y)], 0.3)
    y = WING_Y - right_channel.track("NBIAS")
    via(cell, NBIAS_X, y, 3, 4)
    wire(cell, "m4", [(NBIAS_X, y), (EXIT_X[2], y)], 0.3)


def draw_coupling(cell):
    """Each 20 pF capacitor as a block of four under one Metal5 plate, fed at its centre from above."""
    for side, output in ((-1, "OUTP"), (1, "OUTN")):
        inner = side * CAP_GAP / 2
        top, bottom = -2.0, -2.0 - 2 * COUPLING - CAP_SPACE
        for x in (inner, inner + side * (COUPLING + CAP_SPACE)):
            for y in (bottom, bottom + COUPLING + CAP_SPACE):
                cmim(cell, COUPLING, min(x, x + side * COUPLING), y)
        x0, x1 = sorted((inner, side * (EDGE_X - 0.6)))
        box(cell, "m5", x0 - 0.6, bottom - 0.6, x1 + 0.6, top + 0.6)
        centre_x, centre_y = side * BLOCK_X, (top + bottom) / 2
        box(cell, "tm1", centre_x - STRAP_WIDTH / 2, bottom + 0.5, centre_x + STRAP_WIDTH / 2, top - 0.5)
        box(cell, "tm1", x0 + 0.5, centre_y - STRAP_WIDTH / 2, x1 - 0.5, centre_y + STRAP_WIDTH / 2)
        box(cell, "m5", centre_x - STRAP_WIDTH / 2, bottom - 2.6, centre_x + STRAP_WIDTH / 2, bottom)
        label(cell, output, "m5", centre_x, bottom - 2.0)

        # bleed to VSS in the gap between the blocks, its output end at the bottom
        rx = side * 2.1 - RBLEED[0] / 2
        ry = -10.6
        place(cell, pcells.pcell("rppd", w=f"{RBLEED[0]}u", l=f"{RBLEED[1]}u"), rx, ry)
        cx = rx + RBLEED[0] / 2
        via(cell, cx, ry - 0.28, 1, 5, 2, 1)
        box(cell, "m5", inner - side * 0.6, ry - 0.78, cx, ry + 0.22)
        wire(cell, "m1", [(cx, ry + RBLEED[1] + 0.28), (cx, VSS_TIE_Y + 0.5)], 0.5)


def draw_cross(cell):
    """Cross capacitor under each tank strap, its bias resistor and compensation capacitor outside it, the
    bias line along the bottom."""
    for side in (-1, 1):
        y = 4.5
        cmim(cell, CROSS, side * CROSS_X - (CROSS if side < 0 else 0), y)
        line = SINK_GATE - (LINE_PITCH if side < 0 else 0)
        via(cell, side * (CROSS_X - 0.8), line, 2, 5)
        box(cell, "m5", side * (CROSS_X - 0.8), line - 0.4, side * (CROSS_X - 0.3), line + 0.4)

        rx = side * RBIAS_X - (RBIAS[0] if side < 0 else 0)
        place(cell, pcells.pcell("rhigh", w=f"{RBIAS[0]}u", l=f"{RBIAS[1]}u"), rx, 3.5)
        cx = rx + RBIAS[0] / 2
        via(cell, cx, 3.5 - 0.28, 1, 4)
        via(cell, cx, 3.5 + RBIAS[1] + 0.28, 1, 5)
        plate_edge = side * (CROSS_X + CROSS + 0.6)
        box(cell, "m5", plate_edge - side * 0.6, 3.5 + RBIAS[1] - 0.12, cx, 3.5 + RBIAS[1] + 0.68)

        # compensation capacitor above the resistor, its plate joined to the gate's, keyoff on top
        cmim(cell, COMP, side * COMP_X - (COMP if side < 0 else 0), COMP_Y)
        box(cell, "m5", min(cx, cx + side), 3.5 + RBIAS[1] + 0.1, max(cx, cx + side), COMP_Y + 0.2)
        wire(cell, "tm1", [(side * (COMP_X + COMP - 1.0), COMP_Y + COMP / 2), (side * KEYOFF_X, COMP_Y + COMP / 2)], 1.64)
        via(cell, side * KEYOFF_X, COMP_Y + COMP / 2, 4, 6)
    wire(cell, "m4", [(-RBIAS_X - 0.25, 3.22), (RBIAS_X + 0.25, 3.22)], 0.5)


def draw_clamps(cell):
    """A clamp on each side of a substrate tie on the axis, drains up to their plates, sources to VSS."""
    width, length, fingers = CLAMP
    height = width / fingers
    top = CLAMP_Y + height
    gate_y = top + 0.38
    drain_y = top + 1.2
    for side in (-1, 1):
        x = CLAMP_X if side > 0 else -CLAMP_X - span(CLAMP)
        device = mos(cell, "nmos", CLAMP, x, CLAMP_Y, gate="top", contact="left" if side > 0 else "right")
        sources, drains = device["stripes"][0::2], device["stripes"][1::2]

        # sources along the bottom to the tie column
        drop(cell, sources, CLAMP_Y, CLAMP_Y - 0.75)
        outer = max(sources, key=abs)
        box(cell, "m1", min(outer, 0) - 0.08, CLAMP_Y - 0.9, max(outer, 0) + 0.08, CLAMP_Y - 0.6)

        # drains over the gate bar to a Metal2 bar, then up to the block's Metal5 plate
        drop(cell, drains, top, drain_y)
        edge = side * (CAP_GAP / 2 - 1.0)
        tap(cell, drains, drain_y, reach=[edge])
        via(cell, edge, drain_y, 2, 5)
        box(cell, "m5", min(edge, side * (CAP_GAP / 2 - 0.4)), drain_y - 0.3, max(edge, side * (CAP_GAP / 2 - 0.4)),
            drain_y + 0.3)

        cx, cy = device["gate"]
        via(cell, cx, cy, 1, 2)

    # substrate tie between the clamps, taken up to the VSS tie row on Metal1
    place(cell, pcells.pcell("ptap1", w="0.5u", l=f"{height}u"), -0.25, CLAMP_Y)
    wire(cell, "m1", [(0, CLAMP_Y - 0.9), (0, VSS_TIE_Y + 0.5)], 0.5)

    # keyoff from the left wing along the top of the capacitor blocks, and down the axis to the gates
    contact = CLAMP_X - 0.6
    wire(cell, "m2", [(-contact, gate_y), (contact, gate_y)], 0.38)
    rise = COMP_Y + COMP / 2
    wire(cell, "m4", [(-KEYOFF_X, rise), (-KEYOFF_X, CLAMP_LINE), (KEYOFF_X, CLAMP_LINE), (KEYOFF_X, rise)], 0.3)
    via(cell, -CLAMP_EXIT_X, CLAMP_LINE, 3, 4)
    wire(cell, "m3", [(0, CLAMP_LINE), (0, gate_y)], 0.3)
    via(cell, 0, CLAMP_LINE, 3, 4)
    via(cell, 0, gate_y, 2, 3)


def draw(cell):
    draw_devices(cell)
    draw_logic(cell)
    draw_cross(cell)
    draw_coupling(cell)
    draw_clamps(cell)

    for side in (-1, 1):
        # tank straps from the top edge to the cross capacitors, source straps down to the capacitor blocks
        wire(cell, "tm1", [(side * TANK_X, TOP), (side * TANK_X, 11.0)], 2.5)
        box(cell, "tm1", side * BLOCK_X - STRAP_WIDTH / 2, -2.5, side * BLOCK_X + STRAP_WIDTH / 2, SOURCE_STACK + 2.0)
        # ground straps from the VSS bus to the top edge
        wire(cell, "m3", [(side * VSS_X, sum(VSS_BUS) / 2), (side * VSS_X, TOP)], 3.0)
        via(cell, side * VSS_X, sum(VSS_BUS) / 2, 2, 3, 5, 5)
    wire(cell, "m3", [(NBIAS_X, 3.22), (NBIAS_X, TOP)], 0.5)
    via(cell, NBIAS_X, 3.22, 3, 4)

    for text, layer, x, y in (("TP", "tm1", -TANK_X, TOP - 1.0), ("TN", "tm1", TANK_X, TOP - 1.0),
                              ("VSS", "m3", -VSS_X, TOP - 1.0), ("NBIAS", "m3", NBIAS_X, TOP - 1.0),
                              ("KEYD", "m3", -EXIT_X[0], TOP - 0.5), ("VDDA", "m2", -110.0, sum(VDDA_BUS) / 2)):
        label(cell, text, layer, x, y)


def main():
    cell = gdstk.Cell("bk_buf")
    draw(cell)
    return finish(cell, GDS, PLOT)


if __name__ == "__main__":
    sys.exit(main())
