"""Reads the hand-written SPICE subcircuits and flattens an instance into its kit devices."""

import re
from pathlib import Path

from beaconkeyer.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
LV_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}: a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def nodes_and_model(words):
    """Split an x line into its nodes and the subcircuit or model it names."""
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        raise MeasureError(f"instance {words[0]} names no nodes")
    return positional[:-1], positional[-1].lower()


def subcircuits(paths):
    found, current = {}, None
    for path in paths:
        for line in logical_lines(path):
            words = line.split()
            first = words[0].lower()
            if first == ".subckt":
                current = words[1].lower()
                found[current] = {"ports": [word.lower() for word in words[2:] if "=" not in word], "instances": []}
            elif first == ".ends":
                current = None
            elif current and first[0] == "x":
                nodes, model = nodes_and_model(words)
                found[current]["instances"].append((words[0].lower(), [node.lower() for node in nodes], model))
    return found


def flatten(name, connections, library, prefix):
    """Kit devices of subcircuit name, as (path, model, nodes), with nodes named as ngspice saves them."""
    if name not in library:
        raise MeasureError(f"no subcircuit {name}")
    cell = library[name]
    if len(connections) != len(cell["ports"]):
        raise MeasureError(f"{prefix} connects {len(connections)} nodes to {len(cell['ports'])} ports of {name}")
    mapping = dict(zip(cell["ports"], connections))

    def node(local):
        return mapping.get(local, f"{prefix}.{local}")

    devices = []
    for instance, nodes, model in cell["instances"]:
        here = [node(local) for local in nodes]
        if model in library:
            devices += flatten(model, here, library, f"{prefix}.{instance}")
        else:
            devices.append((f"{prefix}.{instance}", model, here))
    return devices


def lv_devices(deck, instances, files=None):
    """Thin-oxide MOS devices under the named top instances of a deck, as (path, [d, g, s, b], model)."""
    files = files or sorted((ROOT / "ip").glob("*.sp"))
    library = subcircuits(files)
    tops = {}
    for line in logical_lines(deck):
        words = line.split()
        if words[0].lower() in instances:
            nodes, model = nodes_and_model(words)
            tops[words[0].lower()] = (model, [node.lower() for node in nodes])
    if missing := [name for name in instances if name not in tops]:
        raise MeasureError(f"{deck} has no instance {', '.join(missing)}")
    devices = []
    for instance, (model, nodes) in tops.items():
        devices += [(path, nets, kind) for path, kind, nets in flatten(model, nodes, library, instance) if kind in LV_MOS]
    return devices
