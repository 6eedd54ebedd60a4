#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import gdstk

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import pcells  # noqa: E402
from draw import LAYER, METALS, box, cmim, drop, finish, label, mos, place, span, tap, tie, via, wire  # noqa: E402

GDS = ROOT / "build/layout/bk_osc.gds"
PLOT = ROOT / "doc/bk_osc_layout.png"

# device sizes (w um, l um, fingers), as in ip/bk_pair.sp, ip/bk_tail.sp and ip/bk_kick.sp
PAIR = (24, 0.13, 4)             # each half of xmp and xmn
PAIR_DUMMY = (6, 0.13, 1)
TAIL_UNIT = (6, 0.25, 2)         # xdiode, and an eighth of xmirror
SWITCH = (40, 0.13, 8)
RBIAS = (1, 4)                   # rppd w, l
# MIM.g allows at most 5625 um2 in one MIM, which 81.6u exceeds; four of 57.7u give the same 20 pF
CBIAS = (57.7, 4)                # cap_cmim side, count
KEY_INV1 = ((2, 0.13, 1), (4, 0.13, 1))
KEY_INV2 = ((8, 0.13, 2), (16, 0.13, 4))
KICK = (10, 0.13, 4)             # xkick, xcascode and their dummies
EDGE_INV = ((1, 0.13, 1), (2, 0.13, 1))
DELAY_INV = ((1, 0.13, 1), (2, 0.13, 1))
NOR_N = (2, 0.13, 1)
NOR_P = (8, 0.13, 2)
RDELAY = (0.5, 9)
CDELAY = 8.11

# floorplan in um, with the tank axis at x = 0 and the bank below y = 0
TANK_X = 18.0                    # TP strap at -TANK_X, TN strap at +TANK_X
TANK_WIDTH = 5.0
VDDA_X = 31.0                    # supply straps on Metal3, both sides
VSS_X = 33.0
CAP_X = 35.0                     # inner MIM edge of the NBIAS capacitors
RAIL_Y = 1.0                     # substrate tie along the bottom
CAP_BOTTOM = 4.0
PAIR_Y = 3.5
SWITCH_Y = 21.5
MIRROR_RAIL_Y = 28.5
MIRROR_Y = 30.5
LOGIC_RAIL_Y = 42.0
LOGIC_N_Y = 44.0
LOGIC_P_Y = 50.4
NTAP_Y = 55.4
INPUT_Y = 49.2                   # gate links between the logic rows
TRACK_Y = {"KEYD": 57.4, "late": 58.2, "keyb": 59.0, "slow": 59.8}

def mirrored(cell, half):
    cell.add(gdstk.Reference(half))
    cell.add(gdstk.Reference(half, rotation=math.pi, x_reflection=True))


# cross-coupled pair in the order dummy A B B A dummy
# the A halves are xmp with drains on TP, the B halves xmn with drains on TN
def pair_half():
    cell = gdstk.Cell("bk_osc_pair_half")
    gap, y = 1.4, PAIR_Y
    xb = -0.9 - span(PAIR)
    xa = xb - gap - span(PAIR)
    dummy = mos(cell, "nmos", PAIR_DUMMY, xa - gap - span(PAIR_DUMMY), y)
    drop(cell, dummy["stripes"], RAIL_Y + 0.5, y)
    drop(cell, dummy["stripes"], y + PAIR_DUMMY[0], dummy["gate"][1])

    devices = {"A": mos(cell, "nmos", PAIR, xa, y), "B": mos(cell, "nmos", PAIR, xb, y)}
    tap(cell, [s for d in devices.values() for s in d["stripes"][0::2]], y + 0.8, 2, reach=[0.1])
    gate_line = {"A": y + 7.45, "B": y + 8.45}     # A gates on TN, B gates on TP
    arm = {"A": y + 10.8, "B": y + 15.1}            # TP arm, TN arm
    drains = {}
    for name, device in devices.items():
        cx, cy = device["gate"]
        drains[name] = cx + 0.4
        tap(cell, device["stripes"][1::2], y + 5.2, 2, reach=[drains[name]])
        box(cell, "m1", cx - 0.75, cy - 0.13, cx, cy + 0.13)
        wire(cell, "m1", [(cx - 0.6, cy), (cx - 0.6, gate_line[name])], 0.3)
        via(cell, cx - 0.6, gate_line[name], 1, 2)
        wire(cell, "m3", [(drains[name], y + 5.2), (drains[name], arm[name])], 0.8)
        via(cell, drains[name], y + 5.2, 2, 3, 1, 2)
        via(cell, drains[name], gate_line["B" if name == "A" else "A"], 2, 3)
        via(cell, drains[name], arm[name], 3, 6, 1, 2)
    for line in gate_line.values():
        box(cell, "m2", devices["A"]["gate"][0] - 0.8, line - 0.25, 0.1, line + 0.25)
    return cell, drains, arm


def draw_pair(cell):
    half, drains, arm = pair_half()
    mirrored(cell, half)
    wire(cell, "m3", [(0, PAIR_Y + 0.8), (0, SWITCH_Y + 0.8)], 0.8)
    via(cell, 0, PAIR_Y + 0.8, 2, 3, 1, 2)
    box(cell, "tm1", -TANK_X, arm["A"] - 1.3, -drains["A"] + 0.82, arm["A"] + 1.3)
    box(cell, "tm1", drains["B"] - 0.82, arm["B"] - 1.3, TANK_X, arm["B"] + 1.3)


# kick device under its cascode on the TP side, its dummy on the TN side
def kick_half():
    cell = gdstk.Cell("bk_osc_kick_half")
    x = -TANK_X - span(KICK) / 2
    kick = mos(cell, "nmos", KICK, x, PAIR_Y, contact="left")
    cascode = mos(cell, "nmos", KICK, x, kick["y1"] + 1.3, contact="right")
    drop(cell, kick["stripes"][0::2], RAIL_Y + 0.5, PAIR_Y)
    link = kick["x1"] + 0.6
    tap(cell, kick["stripes"][1::2], kick["y1"] - 0.5, reach=[link])
    tap(cell, cascode["stripes"][0::2], cascode["y0"] + 0.3, reach=[link])
    wire(cell, "m2", [(link, kick["y1"] - 0.5), (link, cascode["y0"] + 0.3)], 0.5)
    tap(cell, cascode["stripes"][1::2], cascode["y1"] - 0.5, 2)
    via(cell, -TANK_X, cascode["y1"] - 0.5, 2, 6, 1, 2)
    cx, cy = cascode["gate"]
    via(cell, cx, cy, 1, 2)
    wire(cell, "m2", [(cx, cy), (-VDDA_X, cy)], 0.4)
    via(cell, -VDDA_X, cy, 2, 3)
    return cell, kick["gate"]


def draw_kick(cell):
    half, (gx, gy) = kick_half()
    mirrored(cell, half)
    wire(cell, "m1", [(-gx, gy), (-gx, RAIL_Y + 0.5)], 0.3)
    via(cell, gx, gy, 1, 3)
    return gx, gy


# tail: key switch, mirror row with the diode in the middle, bias resistor
def draw_tail(cell, keyd_x):
    switch = mos(cell, "nmos", SWITCH, -span(SWITCH) / 2, SWITCH_Y, contact="right")
    tap(cell, switch["stripes"][1::2], SWITCH_Y + 0.8, 2)
    via(cell, 0, SWITCH_Y + 0.8, 2, 3, 1, 2)
    mid_y = switch["y1"] - 0.8
    tap(cell, switch["stripes"][0::2], mid_y, 2, reach=[-4, 4])
    gx, gy = switch["gate"]
    via(cell, gx, gy, 1, 2)
    wire(cell, "m2", [(gx, gy), (keyd_x, gy)], 0.4)
    via(cell, keyd_x, gy, 2, 3)

    tie(cell, "ptap1", -13.5, 13.5, MIRROR_RAIL_Y)
    rail = MIRROR_RAIL_Y + 0.5
    wire(cell, "m2", [(-VSS_X, rail), (VSS_X, rail)], 0.8)
    for x in range(-12, 13, 3):
        via(cell, x, rail, 1, 2)
    for x in (-VSS_X, VSS_X):
        via(cell, x, rail, 2, 3)

    nbias_y = MIRROR_Y + TAIL_UNIT[0] / TAIL_UNIT[2] + 1.35
    drain_y = MIRROR_Y + TAIL_UNIT[0] / TAIL_UNIT[2] - 0.5
    mirror_drains = []
    for i in range(-5, 6):
        unit = mos(cell, "nmos", TAIL_UNIT, i * 2.3 - span(TAIL_UNIT) / 2, MIRROR_Y)
        cx, cy = unit["gate"]
        drop(cell, unit["stripes"][0::2], rail, MIRROR_Y)
        if abs(i) == 5:
            drop(cell, unit["stripes"][1:2], rail, cy)
        elif i == 0:
            drop(cell, unit["stripes"][1:2], unit["y1"], cy)
            via(cell, cx, cy, 1, 3)
            iref = (cx, cy)
        else:
            mirror_drains.append(unit["stripes"][1])
            wire(cell, "m1", [(cx, cy), (cx, nbias_y)], 0.3)
            via(cell, cx, nbias_y, 1, 2)
    tap(cell, mirror_drains, drain_y)
    for x in (-4, 4):
        wire(cell, "m3", [(x, mid_y), (x, drain_y)], 0.8)
        via(cell, x, mid_y, 2, 3, 1, 2)
        via(cell, x, drain_y, 2, 3)
    wire(cell, "m2", [(-CAP_X + 5.5, nbias_y), (CAP_X - 5.5, nbias_y)], 0.5)

    # 1 kohm from IREF to NBIAS
    rx, ry = 3.0, nbias_y + 1.35
    place(cell, pcells.pcell("rppd", w=f"{RBIAS[0]}u", l=f"{RBIAS[1]}u"), rx, ry)
    top = ry + RBIAS[1] + 0.28
    wire(cell, "m1", [(rx + 0.5, ry - 0.28), (rx + 0.5, nbias_y)], 0.4)
    via(cell, rx + 0.5, nbias_y, 1, 2)
    via(cell, rx + 0.5, top, 1, 3)
    wire(cell, "m3", [iref, (iref[0], top), (rx + 0.5, top)], 0.5)
    via(cell, -1.2, nbias_y, 2, 3)
    return {"IREF": (rx + 0.5, top), "NBIAS": (-1.2, nbias_y), "KEYD": (keyd_x, gy), "nbias_y": nbias_y}


# logic rows: nmos over the substrate tie, pmos under the well tie
def gate_pair(cell, sizes, x, supply=True):
    n = mos(cell, "nmos", sizes[0], x, LOGIC_N_Y, contact="left")
    p = mos(cell, "pmos", sizes[1], x, LOGIC_P_Y, gate="bottom", contact="left")
    drop(cell, n["stripes"][0::2], LOGIC_RAIL_Y + 0.5, LOGIC_N_Y)
    if supply:
        drop(cell, p["stripes"][0::2], p["y1"], NTAP_Y + 0.5)
    wire(cell, "m1", [n["gate"], p["gate"]], 0.3)
    return n, p


def inverter(cell, sizes, x):
    n, p = gate_pair(cell, sizes, x)
    out = max(n["stripes"][1::2] + p["stripes"][1::2])
    tap(cell, n["stripes"][1::2], n["y1"] - 0.35, reach=[out])
    tap(cell, p["stripes"][1::2], p["y0"] + 0.35, reach=[out])
    wire(cell, "m2", [(out, n["y1"] - 0.35), (out, p["y0"] + 0.35)], 0.3)
    return {"in": n["gate"][0], "out": out, "p": p["y0"] + 0.35}


def chain(cell, source, target):
    via(cell, source, INPUT_Y, 1, 2)
    wire(cell, "m1", [(source, INPUT_Y), (target, INPUT_Y)], 0.3)


def route(cell, points):
    """Metal3 down to the gate link or output at each end, Metal2 along the track between."""
    (xa, ya), (xb, yb), track = points[0], points[1], points[2]
    wire(cell, "m3", [(xa, ya), (xa, track)], 0.5)
    wire(cell, "m3", [(xb, yb), (xb, track)], 0.5)
    wire(cell, "m2", [(xa, track), (xb, track)], 0.4)
    via(cell, xa, track, 2, 3)
    via(cell, xb, track, 2, 3)


def draw_logic(cell, pulse_x, pulse_y):
    tie(cell, "ptap1", -29.0, 29.0, LOGIC_RAIL_Y)
    box(cell, "m1", -VSS_X, LOGIC_RAIL_Y + 0.08, VSS_X, LOGIC_RAIL_Y + 0.92)
    tie(cell, "ntap1", -27.0, 16.0, NTAP_Y)
    box(cell, "m1", -VDDA_X, NTAP_Y + 0.08, VDDA_X, NTAP_Y + 0.92)
    box(cell, "nwell", -27.8, LOGIC_P_Y - 0.8, 16.8, NTAP_Y + 1.3)
    for x in (-VSS_X, VSS_X):
        via(cell, x, LOGIC_RAIL_Y + 0.5, 1, 3)
    for x in (-VDDA_X, VDDA_X):
        via(cell, x, NTAP_Y + 0.5, 1, 3)

    # key driver
    inv1 = inverter(cell, KEY_INV1, 10.0)
    inv2 = inverter(cell, KEY_INV2, 12.4)
    chain(cell, inv1["out"], inv2["in"])
    via(cell, inv1["in"], INPUT_Y, 1, 3)
    keyd = inv2["out"]
    via(cell, keyd, INPUT_Y, 2, 3)

    # edge detector: edge inverter, nor (columns A on keyb and B on late), delay inverter
    xb = pulse_x - 0.15 - (NOR_P[1] + 0.38)
    xa, xk, xd = xb - 2.8, xb - 5.2, xb + 2.8
    edge = inverter(cell, EDGE_INV, xk)
    delay = inverter(cell, DELAY_INV, xd)
    nora, norc = gate_pair(cell, (NOR_N, NOR_P), xa)
    norb, nord = gate_pair(cell, (NOR_N, NOR_P), xb, supply=False)
    pulse_n = nora["y1"] - 0.35
    pulse_p = nord["y1"] - 0.35
    tap(cell, [nora["stripes"][1], norb["stripes"][1]], pulse_n)
    tap(cell, [norc["stripes"][1], nord["stripes"][0], nord["stripes"][2]], nord["y0"] + 0.35)
    tap(cell, nord["stripes"][1:2], pulse_p)
    via(cell, pulse_x, pulse_p, 2, 3)
    via(cell, pulse_x, pulse_n, 2, 3)
    wire(cell, "m3", [(pulse_x, pulse_p), (pulse_x, pulse_y)], 0.5)
    chain(cell, edge["out"], nora["gate"][0])

    via(cell, keyd, TRACK_Y["KEYD"], 2, 3)
    wire(cell, "m2", [(keyd, TRACK_Y["KEYD"]), (edge["in"], TRACK_Y["KEYD"])], 0.4)
    via(cell, edge["in"], TRACK_Y["KEYD"], 2, 3)
    wire(cell, "m3", [(edge["in"], INPUT_Y), (edge["in"], TRACK_Y["KEYD"])], 0.5)
    via(cell, edge["in"], INPUT_Y, 1, 3)
    route(cell, [(norb["gate"][0], INPUT_Y), (delay["out"], INPUT_Y), TRACK_Y["late"]])
    via(cell, norb["gate"][0], INPUT_Y, 1, 3)
    via(cell, delay["out"], INPUT_Y, 2, 3)

    # 4.8 kohm and 100 fF delay on slow
    rx, ry = -14.25, 61.5
    place(cell, pcells.pcell("rppd", w=f"{RDELAY[0]}u", l=f"{RDELAY[1]}u"), rx, ry)
    bottom, top = (rx + 0.25, ry - 0.28), (rx + 0.25, ry + RDELAY[1] + 0.28)
    route(cell, [(edge["out"], edge["p"]), (bottom[0], bottom[1]), TRACK_Y["keyb"]])
    via(cell, edge["out"], edge["p"], 2, 3)
    via(cell, *bottom, 1, 3)
    slow_x = rx + 1.75
    wire(cell, "m1", [top, (slow_x, top[1])], 0.3)
    via(cell, slow_x, top[1], 1, 3)
    route(cell, [(delay["in"], INPUT_Y), (slow_x, top[1]), TRACK_Y["slow"]])
    via(cell, delay["in"], INPUT_Y, 1, 3)
    cx, cy = -10.5, 62.0
    cmim(cell, CDELAY, cx, cy)
    via(cell, slow_x, cy + 4.0, 3, 6)
    box(cell, "tm1", slow_x, cy + 3.1, cx + 1.0, cy + 4.9)
    box(cell, "m5", -CAP_X, cy - 0.4, cx, cy + 0.6)
    return {"KEY": inv1["in"], "KEYD": keyd}


# NBIAS decoupling, a column of capacitors on each side of the core
def draw_caps(cell, nbias_y):
    side, count = CBIAS
    top = CAP_BOTTOM + count // 2 * (side + 2.0) - 2.0
    for sign in (-1, 1):
        inner = sign * CAP_X
        x = inner if sign > 0 else inner - side
        for k in range(count // 2):
            cmim(cell, side, x, CAP_BOTTOM + k * (side + 2.0))
        box(cell, "tm1", inner + sign * 0.275, CAP_BOTTOM + 0.275, inner + sign * 3.0, top - 0.275)
        box(cell, "tm1", inner - sign * 6.3, nbias_y - 0.85, inner + sign * 0.5, nbias_y + 0.85)
        via(cell, inner - sign * 5.5, nbias_y, 2, 6)
        box(cell, "m5", x - 0.6, RAIL_Y + 0.2, x + side + 0.6, top + 0.6)
        for k in range(8):
            via(cell, x + 5 + k * (side - 10) / 7, RAIL_Y + 0.5, 1, 5)



def upper():
    """The core above y = 0, with its port labels."""
    cell = gdstk.Cell("bk_osc")
    half_width = CAP_X + CBIAS[0] + 0.6
    tie(cell, "ptap1", -half_width, half_width, RAIL_Y)
    draw_pair(cell)
    pulse = draw_kick(cell)
    logic = draw_logic(cell, *pulse)
    tail = draw_tail(cell, logic["KEYD"])
    draw_caps(cell, tail["nbias_y"])
    top = cell.bounding_box()[1][1] + 1.0

    for x in (-TANK_X, TANK_X):
        box(cell, "tm1", x - TANK_WIDTH / 2, 0, x + TANK_WIDTH / 2, top)
    for x in (-VDDA_X, VDDA_X, -VSS_X, VSS_X):
        wire(cell, "m3", [(x, 0.5), (x, top - 0.5)], 1.0)
    for x in (-VSS_X, VSS_X):
        via(cell, x, RAIL_Y + 0.5, 1, 3)
    ports = {"KEY": (logic["KEY"], INPUT_Y), "KEYD": tail["KEYD"], "IREF": tail["IREF"], "NBIAS": tail["NBIAS"]}
    for name, (x, y) in ports.items():
        wire(cell, "m3", [(x, y), (x, top - 0.25)], 0.5)
        label(cell, name, "m3", x, top - 0.5)
    label(cell, "VDDA", "m3", -VDDA_X, top - 1.0)
    label(cell, "VSS", "m3", -VSS_X, top - 1.0)
    label(cell, "TP", "tm1", -TANK_X, top - 1.0)
    label(cell, "TN", "tm1", TANK_X, top - 1.0)
    return cell


# capacitor bank below y = 0, its top edge on the core's bottom edge
def join_bank(cell):
    from bank import draw_bank

    bank, pins = draw_bank()
    cell.add(gdstk.Reference(bank))
    for name, x in (("TP", -TANK_X), ("TN", TANK_X)):
        x0, y0, x1, y1 = pins[name][2]
        box(cell, "tm1", x0, y1 - 1.0, x1, y1)
        box(cell, "tm1", min(x0, x - TANK_WIDTH / 2), y1, max(x1, x + TANK_WIDTH / 2), y1 + 2.4)

    # the supply pins are Metal2 or Metal3
    for name in ("VSS", "VDDA"):
        layer, _, (x0, y0, x1, y1) = pins[name]
        metal = [LAYER[m][0] for m in METALS].index(layer) + 1
        x = (x0 + x1) / 2
        if name == "VSS":
            box(cell, METALS[metal - 1], x0, y1 - 0.5, x1, RAIL_Y + 0.9)
            via(cell, x, RAIL_Y + 0.5, 1, metal)
        else:
            strap = math.copysign(VDDA_X, x)
            box(cell, METALS[metal - 1], x0, y1 - 0.5, x1, 0.7)
            wire(cell, METALS[metal - 1], [(x, 0.5), (strap, 0.5)], 0.4)
            via(cell, strap, 0.5, metal, 3)
    for name in ("CODE4", "CODE3", "CODE2", "CODE1", "CODE0"):
        layer, _, (x0, y0, x1, y1) = pins[name]
        cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=25))


def main():
    cell = upper()
    join_bank(cell)
    return finish(cell, GDS, PLOT)


if __name__ == "__main__":
    sys.exit(main())
