"""The switched capacitor bank bk_bank of the oscillator core, drawn with gdstk."""

import datetime
import math
from pathlib import Path

import gdstk

import pcells

# sizes, as in the bk_bank schematic
L = "0.13u"
FIXED_CAP = 45.32
# capacitor side, switch width, switch fingers, and the width of the Metal3 wire from capacitor to switch,
# which scales with the bit so that it adds about the same share to every switch's resistance
# (the fine bit's wire is 0.4 um, not 0.3, so that its via pads keep the minimum metal area)
BITS = {
    0: (5.78, "3u", 1, 0.4),
    1: (8.19, "6u", 1, 0.6),
    2: (11.61, "12u", 2, 1.0),
    3: (16.45, "24u", 4, 2.0),
    4: (23.28, "48u", 8, 4.0),
}
RHIGH_W = "0.5u"
FEED = 68.0
DIVIDER = 136.0

# Every rhigh is drawn as straight legs in series, which LVS merges, because a bent PCell
# resistor extracts longer than its l.
LEG = 17.0
LOGIC_N = "1u"
LOGIC_P = "2u"

# layers
GATPOLY = 5
CONT = 6
NWELL = 31
METALS = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67}
VIAS = {1: 19, 2: 29, 3: 49, 4: 66}
TOPMETAL1 = 126
TEXT = 25

# columns as distances from the tank axis (the TP half is drawn at negative x)
GATE_LANE = {4: -1.2, 3: -0.6, 2: 0.0, 1: 0.6, 0: 1.2}
BUS = 2.75
TIE = 4.0
FEED_LANE = {0: 5.6, 1: 6.2, 2: 6.8, 3: 7.4, 4: 8.0}
VDDA_LANE = 8.45
LEG_INNER = 10.0
STRAP = 29.0
STRAP_WIDTH = 10.0
CAP_INNER = 40.0
LOGIC_X = {4: -24.5, 3: -17.0, 2: 10.5, 1: 18.0, 0: 25.5}
LOGIC_HALF_WIDTH = 33.0

# rows
TOP_SPACE = 1.0
ROW_GAP = 3.0
LEG_PITCH = 0.8
LANE = 0.3

# strip pitch and first strip centre of the kit's nmos PCell at l = 0.13u
FINGER_PITCH = 0.51
STRIP_CENTRE = 0.15


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer))


def cut(cell, layer, x, y):
    box(cell, layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def cuts(cell, layer, x, y0, y1):
    count = max(1, int((y1 - y0 - 0.29) / 0.41) + 1)
    first = (y0 + y1) / 2 - 0.41 * (count - 1) / 2
    for index in range(count):
        cut(cell, layer, x, first + 0.41 * index)


def stack(cell, x, y0, y1, low, high):
    """Metal pads from level low to level high at x, joined by a column of cuts between y0 and y1."""
    for level in range(low, high + 1):
        box(cell, METALS[level], x - 0.2, y0, x + 0.2, y1)
    for level in range(low, high):
        cuts(cell, VIAS[level], x, y0, y1)


def poly_contact(cell, x, y):
    box(cell, GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, METALS[1], x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def lane(cell, x, y0, y1):
    box(cell, METALS[2], x - LANE / 2, y0, x + LANE / 2, y1)


def device(cell, name, origin, rotation=0.0, **parameters):
    cell.add(gdstk.Reference(pcells.pcell(name, **parameters), origin, rotation=rotation))


def place(target, source, mirrored):
    """Copy the shapes and devices of source into target, mirrored about the tank axis if asked."""
    for polygon in source.polygons:
        copy = polygon.copy()
        if mirrored:
            copy.mirror((0, 0), (0, 1))
        target.add(copy)
    for reference in source.references:
        origin, rotation, reflection = reference.origin, reference.rotation, reference.x_reflection
        if mirrored:
            origin, rotation, reflection = (-origin[0], origin[1]), math.pi - rotation, not reflection
        target.add(gdstk.Reference(reference.cell, origin, rotation=rotation, x_reflection=reflection))


def wire_centre(bit, top):
    side, _, _, wire = BITS[bit]
    return top - side + 0.4 + wire / 2


# TP half
def capacitor(half, side, bottom, wire_y, wire):
    cap = pcells.pcell("cmim", w=f"{side}u", l=f"{side}u")
    half.add(gdstk.Reference(cap, (-CAP_INNER - side, bottom)))

    # top plate to the strap, over the plate's full height to leave no notch beside the strap
    inset = min(polygon.bounding_box()[0][1] for polygon in cap.get_polygons(layer=TOPMETAL1, datatype=0))
    box(half, TOPMETAL1, -CAP_INNER - 0.6, bottom + inset, -STRAP - STRAP_WIDTH, bottom + side - inset)

    # bottom plate down to Metal3
    x = -CAP_INNER + 1.0
    box(half, METALS[5], -CAP_INNER + 0.5, wire_y - wire / 2, x + 0.2, wire_y + wire / 2)
    stack(half, x, wire_y - wire / 2, wire_y + wire / 2, 3, 5)


def resistor(half, legs, bottom):
    """Straight rhigh legs stacked upwards from bottom and joined in series, so that both ends face the axis."""
    centres = []
    for index in range(legs):
        y = bottom + LEG_PITCH * index
        device(half, "rhigh", (-LEG_INNER, y), rotation=math.pi / 2, w=RHIGH_W, l=f"{LEG}u")
        centres.append(y + 0.25)
    for index in range(legs - 1):
        x = -LEG_INNER - LEG - 0.41 if index % 2 == 0 else -LEG_INNER + 0.15
        box(half, METALS[1], x, centres[index] - 0.23, x + 0.26, centres[index + 1] + 0.23)
    return centres[0], centres[-1]


def leg_end(half, y, high):
    """Pads on the inner end of a leg, up to Metal high."""
    stack(half, -LEG_INNER + 0.28, y - 0.2, y + 0.2, 1, high)


def bit_column(half, bit, top, track_y):
    side, _, _, wire = BITS[bit]
    y = wire_centre(bit, top)
    capacitor(half, side, top - side, y, wire)

    # node a, from the bottom plate to the switch bus
    box(half, METALS[3], -CAP_INNER + 0.8, y - wire / 2, -BUS + 0.2, y + wire / 2)
    cuts(half, VIAS[2], -BUS, y - wire / 2, y + wire / 2)

    # feed resistor, first leg under the a wire
    a_end, feed_end = resistor(half, round(FEED / LEG), y - 0.25)
    leg_end(half, a_end, 3)
    x = -FEED_LANE[bit]
    box(half, METALS[1], x + 0.145, feed_end - 0.23, -LEG_INNER + 0.15, feed_end + 0.23)
    cut(half, VIAS[1], x, feed_end)
    lane(half, x, track_y - 0.2, feed_end + 0.2)
    cut(half, VIAS[2], x, track_y)


def draw_half(tops, base, tracks):
    half = gdstk.Cell("bk_bank_half")
    for bit, top in tops.items():
        bit_column(half, bit, top, tracks["feed", bit])

    # fixed capacitor, bottom plate to the VSS rail
    wire_y = base + 30.0
    capacitor(half, FIXED_CAP, base, wire_y, 1.0)
    box(half, METALS[3], -CAP_INNER + 0.8, wire_y - 0.5, -TIE, wire_y + 0.5)
    for x in (-TIE - 0.25, -TIE - 0.75):
        cuts(half, VIAS[2], x, wire_y - 0.5, wire_y + 0.5)

    # TopMetal1 strap
    box(half, TOPMETAL1, -STRAP - STRAP_WIDTH, base + 1.0, -STRAP, 0.0)

    # substrate tie strip under the VSS rail, and the VDDA rail
    tie_bottom = tracks["top"] + 0.8
    length = round(-0.6 - tie_bottom, 2)
    device(half, "ptap1", (-TIE - 1.0, tie_bottom), w="1u", l=f"{length}u")
    box(half, METALS[2], -TIE - 1.0, base + 0.1, -TIE, 0.0)
    for y in [base + 0.5] + [tie_bottom + 1.0 + 5.0 * index for index in range(int(length / 5.0))]:
        for x in (-TIE - 0.25, -TIE - 0.75):
            cut(half, VIAS[1], x, y)
    box(half, METALS[2], -VDDA_LANE - 0.8, base + 7.3, -VDDA_LANE, 0.0)
    for x in (-VDDA_LANE - 0.15, -VDDA_LANE - 0.65):
        cut(half, VIAS[1], x, base + 7.7)

    # divider, one of its two resistors in each half with both ends at the axis
    mid_y, supply_y = resistor(half, round(DIVIDER / LEG), tracks["top"] + 1.8)
    leg_end(half, mid_y, 3)
    return half, mid_y, supply_y


# centre
def switch(cell, bit, y, track_y):
    _, width, fingers, wire = BITS[bit]
    length = FINGER_PITCH * fingers + 0.3
    bottom = y - length / 2
    finger = float(width.rstrip("u")) / fingers / 2
    device(cell, "nmos", (finger, bottom), rotation=math.pi / 2, w=width, l=L, ng=fingers)

    # gate fingers joined at both ends and below the device
    top_finger = bottom + 0.47 + FINGER_PITCH * (fingers - 1)
    end = finger + 0.18
    for x in (-end - 0.25, end):
        box(cell, GATPOLY, x, bottom - 0.6, x + 0.25, top_finger)
    box(cell, GATPOLY, -end - 0.25, bottom - 0.6, end + 0.25, bottom - 0.3)
    gate_x, gate_y = GATE_LANE[bit], bottom - 0.45
    poly_contact(cell, gate_x, gate_y)
    cut(cell, VIAS[1], gate_x, gate_y)
    lane(cell, gate_x, track_y - 0.2, gate_y + 0.2)
    cut(cell, VIAS[2], gate_x, track_y)

    # even strips are node a on the TP side, odd strips node b on the TN side
    for index in range(fingers + 1):
        x = -BUS if index % 2 == 0 else BUS
        strip = bottom + STRIP_CENTRE + FINGER_PITCH * index
        box(cell, METALS[1], x - 0.145, strip - 0.105, x + 0.145, strip + 0.105)
        if finger < BUS:
            # a finger shorter than the bus spacing reaches its bus on Metal1
            box(cell, METALS[1], math.copysign(finger - 0.1, x), strip - 0.105, x, strip + 0.105)
        cut(cell, VIAS[1], x, strip)
    for x in (-BUS, BUS):
        box(cell, METALS[2], x - 0.2, min(bottom, y - wire / 2), x + 0.2, max(bottom + length, y + wire / 2))


def logic(cell, x0, y0, edge):
    """One bit's inverter, gate driver, pull-down and hold device, with nmos 1.8 um and pmos 4.6 um above
    the VSS rail at y0. Returns the x of its CODE, g, feed and mid lanes.
    """
    def at(x, y):
        return x0 + x, y0 + y

    def rect(layer, x, y, x1, y1):
        box(cell, layer, x0 + x, y0 + y, x0 + x1, y0 + y1)

    # inverter and gate driver columns, then pull and hold
    for x in (0.5, 2.5):
        device(cell, "nmos", at(x, 1.8), w=LOGIC_N, l=L, ng=1)
        device(cell, "pmos", at(x, 4.6), w=LOGIC_P, l=L, ng=1)
        rect(GATPOLY, x + 0.34, 2.98, x + 0.47, 4.42)
        rect(METALS[1], x + 0.07, 0.9, x + 0.23, 1.8)
        rect(METALS[1], x + 0.07, 6.6, x + 0.23, 7.3)
        rect(METALS[1], x + 0.58, 2.8, x + 0.74, 4.6)
    device(cell, "nmos", at(4.5, 1.8), w=LOGIC_N, l=L, ng=1)
    device(cell, "nmos", at(5.6, 1.8), w=LOGIC_N, l=L, ng=1)
    rect(METALS[1], 4.57, 0.9, 4.73, 1.8)

    # CODE
    rect(GATPOLY, 0.15, 3.55, 0.97, 3.85)
    poly_contact(cell, *at(0.3, 3.7))
    cut(cell, VIAS[1], *at(0.3, 3.7))
    lane(cell, x0 + 0.3, edge, y0 + 3.85)

    # off, to the gate driver and by poly to the hold device
    rect(GATPOLY, 2.15, 3.55, 2.97, 3.85)
    poly_contact(cell, *at(2.3, 3.7))
    rect(METALS[1], 1.08, 3.55, 2.45, 3.85)
    rect(GATPOLY, 2.84, 4.0, 6.07, 4.2)
    rect(GATPOLY, 5.94, 2.98, 6.07, 4.2)

    # g, to the pull-down gate
    rect(GATPOLY, 4.84, 2.98, 4.97, 3.5)
    poly_contact(cell, *at(4.905, 3.35))
    rect(METALS[1], 3.08, 3.2, 5.055, 3.5)
    rect(METALS[1], 3.015, 4.195, 3.305, 4.405)
    cut(cell, VIAS[1], *at(3.16, 4.3))

    # feed, the joined drains of pull and hold
    rect(METALS[1], 5.08, 1.8, 5.83, 2.8)
    cut(cell, VIAS[1], *at(5.455, 2.3))

    # mid, the hold source
    rect(METALS[1], 6.115, 2.155, 6.405, 2.445)
    cut(cell, VIAS[1], *at(6.26, 2.3))
    return x0 + 0.3, x0 + 3.16, x0 + 5.455, x0 + 6.26


def draw_bank():
    """The bank below y = 0, and its ports as {name: (layer, datatype, (x0, y0, x1, y1))}."""
    cell = gdstk.Cell("bk_bank")

    tops = {}
    top = -TOP_SPACE
    for bit in sorted(BITS):
        tops[bit] = top
        top -= BITS[bit][0] + ROW_GAP
    base = top - FIXED_CAP
    bottom = base - 0.6
    tracks = {"mid": base + 9.5}
    for bit in BITS:
        tracks["feed", bit] = base + 10.4 + 0.9 * bit
        tracks["gate", bit] = base + 10.4 + 0.9 * (len(BITS) + bit)
    tracks["top"] = max(tracks.values())

    half, mid_y, supply_y = draw_half(tops, base, tracks)
    place(cell, half, False)
    place(cell, half, True)

    for bit, top in tops.items():
        switch(cell, bit, wire_centre(bit, top), tracks["gate", bit])

    # divider: VDDA to mid on the TP half, mid to VSS on the TN half
    box(cell, METALS[3], -LEG_INNER + 0.08, mid_y - 0.2, LEG_INNER - 0.08, mid_y + 0.2)
    lane(cell, -LEG_INNER + 0.28, tracks["mid"] - 0.2, mid_y)
    cut(cell, VIAS[2], -LEG_INNER + 0.28, tracks["mid"])
    box(cell, METALS[1], -VDDA_LANE - 0.1, supply_y - 0.23, -LEG_INNER + 0.15, supply_y + 0.23)
    cut(cell, VIAS[1], -VDDA_LANE - 0.4, supply_y)
    box(cell, METALS[1], TIE + 0.5, supply_y - 0.23, LEG_INNER - 0.15, supply_y + 0.23)

    # logic rails, substrate ties below and NWell ties above
    device(cell, "ptap1", (-LOGIC_HALF_WIDTH, base), w=f"{2 * LOGIC_HALF_WIDTH}u", l="1u")
    device(cell, "ntap1", (-LOGIC_HALF_WIDTH, base + 7.2), w=f"{2 * LOGIC_HALF_WIDTH}u", l="1u")
    box(cell, NWELL, -LOGIC_HALF_WIDTH - 0.24, base + 4.0, LOGIC_HALF_WIDTH + 0.24, base + 8.44)

    pins = {}
    mid_x = [-LEG_INNER + 0.28]
    for bit, x0 in LOGIC_X.items():
        code_x, gate_x, feed_x, own_mid_x = logic(cell, x0, base, bottom)
        pins[f"CODE{bit}"] = (METALS[2], 0, (code_x - LANE / 2, bottom, code_x + LANE / 2, base + 1.0))

        gate_y = tracks["gate", bit]
        lane(cell, gate_x, base + 4.15, gate_y + 0.2)
        cut(cell, VIAS[2], gate_x, gate_y)
        box(cell, METALS[3], GATE_LANE[bit], gate_y - 0.2, gate_x, gate_y + 0.2)
        for x in (GATE_LANE[bit], gate_x):
            box(cell, METALS[3], x - 0.2, gate_y - 0.2, x + 0.2, gate_y + 0.2)

        feed_y = tracks["feed", bit]
        lane(cell, feed_x, base + 2.15, feed_y + 0.2)
        cut(cell, VIAS[2], feed_x, feed_y)
        reach = max(FEED_LANE[bit], abs(feed_x)) + 0.2
        box(cell, METALS[3], -reach, feed_y - 0.2, reach, feed_y + 0.2)

        lane(cell, own_mid_x, base + 2.15, tracks["mid"] + 0.2)
        cut(cell, VIAS[2], own_mid_x, tracks["mid"])
        mid_x.append(own_mid_x)
    box(cell, METALS[3], min(mid_x) - 0.2, tracks["mid"] - 0.2, max(mid_x) + 0.2, tracks["mid"] + 0.2)

    pins["TP"] = (TOPMETAL1, 0, (-STRAP - STRAP_WIDTH, base + 1.0, -STRAP, 0.0))
    pins["TN"] = (TOPMETAL1, 0, (STRAP, base + 1.0, STRAP + STRAP_WIDTH, 0.0))
    pins["VDDA"] = (METALS[2], 0, (-VDDA_LANE - 0.8, base + 7.3, -VDDA_LANE, 0.0))
    pins["VSS"] = (METALS[2], 0, (-TIE - 1.0, base + 0.1, -TIE, 0.0))
    return cell, pins


if __name__ == "__main__":
    cell, pins = draw_bank()
    for name, (layer, _, (x0, y0, x1, y1)) in pins.items():
        cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=TEXT))
    library = gdstk.Library()
    library.add(cell, *pcells.cells())
    path = Path(__file__).resolve().parent.parent / "build/layout/bk_bank.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path), timestamp=datetime.datetime(2026, 1, 1))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"bk_bank: {x1 - x0:.2f} x {y1 - y0:.2f} um, x {x0:.2f} to {x1:.2f}, y {y0:.2f} to {y1:.2f}")
