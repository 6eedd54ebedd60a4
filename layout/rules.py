"""Measures LU.b and the wide-line spacing rules of SG13G2 on the flattened top cell of a GDS file."""

import sys
import traceback
from pathlib import Path

import gdstk
import numpy as np

# layers as in the kit's layer map
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# SG13G2 Layout Rules, section Additional Rules for Substrate and NWell Ties
LATCHUP_LIMIT = 20.0

# SG13G2 Layout Rules, sections Metal1, Metal(n=2-5) and TopMetal2
# metal, layer, rule, figure, line wider than, run longer than, space
WIDE_RULES = [
    ("metal1", METAL1, "M1.e", "wide", 0.3, 1.0, 0.22),
    ("metal1", METAL1, "M1.f", "very_wide", 10.0, 10.0, 0.6),
    ("metal2", (10, 0), "Mn.e", "wide", 0.39, 1.0, 0.24),
    ("metal2", (10, 0), "Mn.f", "very_wide", 10.0, 10.0, 0.6),
    ("metal3", (30, 0), "Mn.e", "wide", 0.39, 1.0, 0.24),
    ("metal3", (30, 0), "Mn.f", "very_wide", 10.0, 10.0, 0.6),
    ("metal4", (50, 0), "Mn.e", "wide", 0.39, 1.0, 0.24),
    ("metal4", (50, 0), "Mn.f", "very_wide", 10.0, 10.0, 0.6),
    ("metal5", (67, 0), "Mn.e", "wide", 0.39, 1.0, 0.24),
    ("metal5", (67, 0), "Mn.f", "very_wide", 10.0, 10.0, 0.6),
    ("topmetal2", (134, 0), "TM2.bR", "wide", 5.0, 50.0, 5.0),
]

REQUIRED = {"Activ": ACTIV, "Metal1": METAL1}

TOLERANCE = 1e-6


class RulesError(Exception):
    pass


def load(path, name=None):
    if not Path(path).is_file():
        raise RulesError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except OSError as error:
        raise RulesError(f"{path}: not a readable GDS file ({error})")
    if name is not None:
        cells = [cell for cell in library.cells if cell.name == name]
        if not cells:
            raise RulesError(f"{path}: no cell {name}")
        return cells[0]
    tops = library.top_level()
    if not tops:
        raise RulesError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RulesError(f"{path}: several top cells ({names}), name one")
    return tops[0]


def shapes(cell, key):
    return cell.get_polygons(layer=key[0], datatype=key[1])


def merge(polygons):
    return gdstk.boolean(polygons, [], "or") if polygons else []


def subtract(polygons, others):
    if not polygons or not others:
        return merge(polygons)
    return gdstk.boolean(polygons, others, "not")


def edges(polygons):
    """Edges of counter-clockwise polygons, so that the outside lies to the right."""
    starts, ends = [], []
    for polygon in polygons:
        points = polygon.points
        area = np.sum(points[:, 0] * np.roll(points[:, 1], -1) - np.roll(points[:, 0], -1) * points[:, 1])
        if area < 0:
            points = points[::-1]
        starts.append(points)
        ends.append(np.roll(points, -1, axis=0))
    if not starts:
        return np.zeros((0, 2)), np.zeros((0, 2))
    starts, ends = np.concatenate(starts), np.concatenate(ends)
    keep = np.linalg.norm(ends - starts, axis=1) > TOLERANCE

    # holes come back linked to the outline by a cut that runs out and back along the same
    # line, so drop every edge whose exact reverse is also present
    forward = np.round(np.hstack([starts, ends]) * 1000).astype(np.int64)
    present = set(map(tuple, forward))
    for index, row in enumerate(forward):
        if (row[2], row[3], row[0], row[1]) in present:
            keep[index] = False
    return starts[keep], ends[keep]


def project(points, starts, ends):
    span = ends - starts
    relative = points[:, None, :] - starts[None, :, :]
    fraction = np.clip(np.sum(relative * span, axis=2) / np.sum(span * span, axis=1), 0.0, 1.0)
    nearest = starts[None, :, :] + fraction[:, :, None] * span[None, :, :]
    return np.linalg.norm(points[:, None, :] - nearest, axis=2), nearest


def distance_to(points, starts, ends):
    chunks = [project(points[index:index + 2048], starts, ends)[0].min(axis=1) for index in range(0, len(points), 2048)]
    return np.concatenate(chunks) if chunks else np.zeros(0)


# latch-up
def latchup_layers(cell):
    # derived as in the kit's deck, which leaves out the nSD and PWell drawing layers of
    # SG13G2 Layout Rules, section Special Layer Configuration
    activ = shapes(cell, ACTIV)
    psd = shapes(cell, PSD)
    wells = shapes(cell, NWELL) + shapes(cell, PWELL_BLOCK)
    nplus = subtract(subtract(activ, psd + shapes(cell, NSD_BLOCK)), wells)
    pplus = gdstk.boolean(activ, psd, "and") if psd else []
    return nplus, subtract(pplus, wells)


def farthest_point(polygon, tie_starts, tie_ends):
    """Point of the polygon farthest from the ties, found to within 10 nm."""
    low, high = (np.array(corner) for corner in polygon.bounding_box())
    centre, half = (low + high) / 2, max(high - low) / 2

    # only tie edges within a box diagonal of the nearest one can be nearest anywhere in the box
    reach = project(centre[None], tie_starts, tie_ends)[0][0]
    near = reach <= reach.min() + 2 * np.sqrt(2) * half
    tie_starts, tie_ends = tie_starts[near], tie_ends[near]

    # distance to a set grows by at most the distance moved, so a cell whose centre is d from
    # the ties holds no point farther than d plus its half diagonal, and is split or dropped
    outline = edges([polygon])
    distances = distance_to(polygon.points, tie_starts, tie_ends)
    best, best_point = distances.max(), polygon.points[distances.argmax()]
    centres = centre[None]
    while half > 5e-4:
        radius = half * np.sqrt(2)
        inside = np.array(gdstk.inside(centres, [polygon]), dtype=bool)
        gaps, nearest = project(centres, *outline)
        pick = gaps.argmin(axis=1)
        rows = np.arange(len(centres))
        keep = inside | (gaps[rows, pick] <= radius)
        points = np.where(inside[:, None], centres, nearest[rows, pick])[keep]
        bounds = np.where(inside, radius, 2 * radius)[keep]
        distances = distance_to(points, tie_starts, tie_ends)
        if len(distances) and distances.max() > best:
            best, best_point = distances.max(), points[distances.argmax()]
        centres = centres[keep][distances + bounds > best + 5e-3]
        half /= 2
        centres = (centres[:, None, :] + half * np.array([[-1, -1], [-1, 1], [1, -1], [1, 1]])).reshape(-1, 2)
    return best, best_point


def measure_latchup(cell):
    # the deck flags an N+ area only when no part of it comes within 20 um of a tie, but the
    # rule holds for any portion, so the farthest point of each area is measured instead
    nplus, ties = latchup_layers(cell)
    if not ties:
        return [(np.inf, polygon.points[0]) for polygon in nplus]
    tie_starts, tie_ends = edges(ties)
    return [farthest_point(polygon, tie_starts, tie_ends) for polygon in nplus]


# wide-line spacing
def opening(polygons, width):
    """Parts of the polygons wider than width, shrunk and regrown as in the kit's deck."""
    shrink = width / 2 + 5e-4
    core = gdstk.offset(polygons, -shrink, join="miter", precision=1e-4)
    return gdstk.offset(core, shrink, join="miter", precision=1e-4) if core else []


def unit(starts, ends):
    return (ends - starts) / np.linalg.norm(ends - starts, axis=1)[:, None]


def overlap(start, along, length, starts, ends):
    first, last = (starts - start) @ along, (ends - start) @ along
    return np.maximum(np.minimum(first, last), 0.0), np.minimum(np.maximum(first, last), length)


def boundary_parts(wide_starts, wide_ends, starts, ends):
    """Pieces of the wide edges that lie on the metal outline, not across the metal."""
    directions = unit(starts, ends)
    lengths = np.linalg.norm(wide_ends - wide_starts, axis=1)
    parts = []
    for start, along, length in zip(wide_starts, unit(wide_starts, wide_ends), lengths):
        offset = (starts - start) @ np.array([along[1], -along[0]])
        low, high = overlap(start, along, length, starts, ends)
        match = (directions @ along > 1 - 1e-9) & (np.abs(offset) < 1e-4) & (high - low > TOLERANCE)
        parts += [(start + along * a, start + along * b) for a, b in zip(low[match], high[match])]
    return parts


def wide_spaces(metal, wide, run_limit, rule):
    """Space, run and place beside each wide edge, nearest first, up to the first space that passes.

    Every facing pair counts, a notch within one shape included. The kit's deck runs these checks
    shielded, and the coincident edges of the wide copy then hide the space between two wide lines,
    so that case is measured here although the deck misses it. Angled edges have no parallel run
    and are not paired.
    """
    starts, ends = edges(metal)
    directions = unit(starts, ends)
    found = []
    for start, end in boundary_parts(*edges(wide), starts, ends):
        length = np.linalg.norm(end - start)
        along = (end - start) / length
        outward = np.array([along[1], -along[0]])
        gap = np.round((starts - start) @ outward, 6)
        low, high = overlap(start, along, length, starts, ends)
        run = np.round(high - low, 6)
        facing = (directions @ along < -1 + 1e-9) & (gap > TOLERANCE) & (run > run_limit + TOLERANCE)
        for index in np.flatnonzero(facing)[np.argsort(gap[facing])]:
            middle = start + along * (low[index] + high[index]) / 2 + outward * gap[index] / 2
            if gdstk.inside([middle], metal)[0]:
                continue
            found.append((gap[index], run[index], middle))
            if gap[index] >= rule:
                break
    return found


def place(point):
    return f"({point[0]:.3f}, {point[1]:.3f})"


def main(arguments):
    if len(arguments) not in (1, 2):
        raise RulesError("usage: rules.py LAYOUT.gds [CELL]")
    cell = load(*arguments)
    for layer, key in REQUIRED.items():
        if not shapes(cell, key):
            raise RulesError(f"{arguments[0]}: cell {cell.name} has no {layer} ({key[0]}/{key[1]})")
    broken = False

    # LU.b
    farthest = measure_latchup(cell)
    if not farthest:
        print("lub: no N+ active outside NWell")
    elif not np.isfinite(farthest[0][0]):
        print("lub: no substrate tie outside NWell")
        for _, point in farthest:
            print(f"violation LU.b: N+ active at {place(point)} has no substrate tie")
        broken = True
    else:
        distance, point = max(farthest, key=lambda item: item[0])
        print(f"lub: farthest N+ point {place(point)} is {distance:.3f} um from a substrate tie (LU.b {LATCHUP_LIMIT:g} um)")
        print(f"lub_farthest_um = {distance:.3f}")
        print(f"lub_margin_um = {LATCHUP_LIMIT - distance:.3f}")
        for distance, point in sorted(farthest, key=lambda item: -item[0]):
            if distance > LATCHUP_LIMIT + TOLERANCE:
                print(f"violation LU.b: N+ active at {place(point)} is {distance:.3f} um from a substrate tie")
                broken = True

    # wide-line spacing
    for name, key, rule, figure, width, run_limit, space in WIDE_RULES:
        metal = merge(shapes(cell, key))
        source = subtract(metal, shapes(cell, IND)) if rule == "TM2.bR" else metal
        wide = opening(source, width) if source else []
        outside = " outside IND" if rule == "TM2.bR" else ""
        if not wide:
            print(f"{name}: no line wider than {width:g} um{outside}")
            continue
        found = wide_spaces(metal, wide, run_limit, space)
        if not found:
            print(f"{name}: no neighbour beside a line wider than {width:g} um{outside} over a run above {run_limit:g} um")
            continue
        least, run, point = min(found, key=lambda item: item[0])
        print(f"{name}: least space {least:.3f} um at {place(point)} beside a line wider than {width:g} um, "
              f"run {run:.3f} um ({rule} {space:g} um)")
        print(f"{name}_{figure}_space_um = {least:.3f}")
        print(f"{name}_{figure}_margin_um = {least - space:.3f}")
        reported = set()
        for gap, run, point in sorted(found, key=lambda item: item[0]):
            where = place(point)
            if gap < space - TOLERANCE and where not in reported:
                reported.add(where)
                print(f"violation {rule}: {name} space {gap:.3f} um at {where}, run {run:.3f} um, needs {space:g} um")
                broken = True

    return 1 if broken else 0


# exit status 0 passes, 1 is a broken rule, 2 is a measurement that could not run
if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        sys.exit(2)
    except Exception:
        # a crash must never read as a broken rule (1) or a pass (0)
        traceback.print_exc()
        sys.exit(2)
