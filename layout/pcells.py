"""Kit PCells made one at a time by KLayout and read into gdstk."""

import os
import re
import sys
import tempfile
from pathlib import Path

import gdstk

KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

_made = {}


def _label(name, parameters):
    words = [name] + [f"{key}{value}" for key, value in sorted(parameters.items())]
    return re.sub(r"[^A-Za-z0-9_]", "_", "_".join(words))


def pcell(name, **parameters):
    """One kit device as a gdstk cell, made once for each set of parameters.

    Lengths are strings with their unit ("4u"), because a bare number is read as metres.
    """
    label = _label(name, parameters)
    if label in _made:
        return _made[label]

    layout = pya.Layout()
    made = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
    if made is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"{label}.gds"
        layout.write(str(path), options)
        library = gdstk.read_gds(str(path))

    # every cell of the import gets the device's label, so two variants never share a name
    top = [cell for cell in library.top_level() if cell.name == made.name]
    if len(top) != 1:
        raise RuntimeError(f"PCell {label} did not come back as one top cell")
    for cell in library.cells:
        cell.name = label if cell is top[0] else f"{label}__{cell.name}"
    _made[label] = top[0]
    return top[0]


def cells():
    """Every cell made so far, with its subcells, for adding to the library that is written."""
    found = {}
    for cell in _made.values():
        found[cell.name] = cell
        for child in cell.dependencies(True):
            found[child.name] = child
    return list(found.values())
