import datetime
import math
import subprocess
import sys
from pathlib import Path

import gdstk

import pcells

HERE = Path(__file__).resolve().parent

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = ["v1", "v2", "v3", "v4", "tv1"]
COLOURS = {
    "activ": "#3cb043", "poly": "#d62728", "nwell": "#bbbbbb", "m1": "#1f77b4", "m2": "#9467bd",
    "m3": "#e377c2", "m4": "#8c564b", "m5": "#17becf", "tm1": "#ff7f0e", "mim": "#7f7f7f",
}


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             *LAYER[layer]))


def via(cell, x, y, low, high, nx=1, ny=1):
    """Cuts and landing pads from metal level low up to high (1 is Metal1, 6 is TopMetal1)."""
    def array(cut):
        return (0.42, 0.84) if cut == 5 else (0.19, 0.48 if nx > 3 and ny > 3 else 0.41)

    for cut in range(low, high):
        size, pitch = array(cut)
        for i in range(nx):
            for j in range(ny):
                cx, cy = x + (i - (nx - 1) / 2) * pitch, y + (j - (ny - 1) / 2) * pitch
                box(cell, CUTS[cut - 1], cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
    for level in range(low, high + 1):
        half = [0.82 if level == 6 else 0.19] * 2
        for cut, margin in ((level - 1, 0.42 if level == 6 else 0.05), (level, 0.1 if level == 5 else 0.05)):
            if low <= cut < high:
                size, pitch = array(cut)
                half[0] = max(half[0], (nx - 1) * pitch / 2 + size / 2 + margin)
                half[1] = max(half[1], (ny - 1) * pitch / 2 + size / 2 + margin)
        box(cell, METALS[level - 1], x - half[0], y - half[1], x + half[0], y + half[1])


def place(cell, device, x, y, rotation=0):
    cell.add(gdstk.Reference(device, (x, y), rotation=rotation))


def span(size):
    """Active width of a device: contacted stripes every l + 0.38 um, 0.3 um wide at the ends."""
    return size[2] * (size[1] + 0.38) + 0.3


def mos(cell, kind, size, x, y, gate="top", contact="middle"):
    """A kit transistor with its active's lower-left corner at (x, y), fingers joined by a poly bar."""
    width, length, fingers = size
    device = pcells.pcell(kind, w=f"{width}u", l=f"{length}u", ng=fingers)
    place(cell, device, x, y)
    stripes = sorted({round(x + (p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 3)
                      for p in device.get_polygons(layer=8, datatype=0)})
    gates = sorted({(round(x + p.bounding_box()[0][0], 3), round(x + p.bounding_box()[1][0], 3))
                    for p in device.get_polygons(layer=5, datatype=0)})
    height = width / fingers
    left, right = stripes[0] - 0.15, stripes[-1] + 0.15
    cx = {"left": left - 0.6, "right": right + 0.6, "middle": (left + right) / 2}[contact]
    cy = y + height + 0.38 if gate == "top" else y - 0.38
    box(cell, "poly", min(gates[0][0], cx - 0.35), cy - 0.2, max(gates[-1][1], cx + 0.35), cy + 0.2)
    for dx in (-0.17, 0.17):
        box(cell, "cont", cx + dx - 0.08, cy - 0.08, cx + dx + 0.08, cy + 0.08)
    box(cell, "m1", cx - 0.3, cy - 0.13, cx + 0.3, cy + 0.13)
    return {"stripes": stripes, "x0": left, "x1": right, "y0": y, "y1": y + height, "gate": (cx, cy)}


def tap(cell, stripes, y, count=1, reach=()):
    """Via1 on each stripe around y, under one Metal2 bar that also spans the x values in reach."""
    span = (count - 1) * 0.41
    for s in stripes:
        box(cell, "m1", s - 0.105, y - span / 2 - 0.145, s + 0.105, y + span / 2 + 0.145)
        for j in range(count):
            cy = y - span / 2 + j * 0.41
            box(cell, "v1", s - 0.095, cy - 0.095, s + 0.095, cy + 0.095)
    xs = list(stripes) + list(reach)
    half = max(span / 2 + 0.145, 0.25)
    box(cell, "m2", min(xs) - 0.15, y - half, max(xs) + 0.15, y + half)


def drop(cell, stripes, y_from, y_to):
    for s in stripes:
        box(cell, "m1", s - 0.08, y_from, s + 0.08, y_to)


def tie(cell, kind, x0, x1, y):
    """A substrate (ptap1) or well (ntap1) tie 1 um high along x, with its Metal1 rail."""
    device = pcells.pcell(kind, w="1u", l=f"{snap(x1 - x0)}u")
    place(cell, device, x1, y, rotation=math.pi / 2)
    box(cell, "m1", x0, y + 0.08, x1, y + 0.92)


def cmim(cell, side, x, y):
    place(cell, pcells.pcell("cmim", w=f"{side}u", l=f"{side}u"), x, y)


def wire(cell, layer, points, width):
    """Horizontal and vertical segments through the points, squared at the ends."""
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        half = width / 2
        box(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def label(cell, text, layer, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYER[layer][0], texttype=25))


def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path), timestamp=datetime.datetime(2026, 1, 1))


def plot(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(8.5, 8.5 * (y1 - y0) / (x1 - x0) + 0.6), dpi=100)
    order = ["nwell", "activ", "poly", "m1", "m2", "m3", "m4", "m5", "mim", "tm1"]
    layers = dict(LAYER, mim=(36, 0))
    for name in order:
        polygons = cell.get_polygons(layer=layers[name][0], datatype=layers[name][1])
        if polygons:
            axes.add_collection(PolyCollection([p.points for p in polygons], facecolors=COLOURS[name],
                                               edgecolors="none", alpha=0.45, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name} layout, drawn by layout/{cell.name}.py")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, bbox_inches="tight")
    plt.close(figure)


def finish(cell, gds, picture):
    """Write the cell and its plot, print its size, and measure the two rules on the file written."""
    write(cell, gds)
    plot(cell, picture)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"area_um2 = {(x1 - x0) * (y1 - y0):.0f}")
    print(f"width_um = {x1 - x0:.2f}")
    print(f"height_um = {y1 - y0:.2f}")

    # the project's own measure of LU.b and the wide-line spaces, on the file just written
    result = subprocess.run([sys.executable, str(HERE / "rules.py"), str(gds)], capture_output=True, text=True)
    print(result.stdout, end="")
    print(result.stderr, end="", file=sys.stderr)
    return result.returncode
