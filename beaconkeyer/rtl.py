"""Sequencer logic bench: the self-checking testbench and the reset test of bk_seq, in Icarus."""

import os
import re
import subprocess
from pathlib import Path

from beaconkeyer import measure
from beaconkeyer.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/bk_seq.sv"
BENCH = ROOT / "rtl/tb/bk_seq_tb.sv"
RESET_BENCH = ROOT / "rtl/tb/bk_seq_reset_tb.sv"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

# what a whole run of each testbench makes; fewer means that part of it never ran
BENCH_CHECKS = 1993
RESET_SAMPLES = 114


def summary(text, names):
    """The integer after each 'name = ' line in a testbench's output, each named exactly once."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S*)\s*$", text, re.M)
        if not found:
            raise MeasureError(f"no '{name} =' line in the testbench output")
        if len(found) > 1:
            raise MeasureError(f"'{name} =' is printed {len(found)} times")
        if not re.fullmatch(r"\d+", found[0]):
            raise MeasureError(f"'{name} = {found[0]}' is not a count")
        figures[name] = int(found[0])
    return figures


def bench_result(text):
    figures = summary(text, ("checks", "failures"))
    if figures["checks"] < BENCH_CHECKS:
        raise MeasureError(f"the testbench made {figures['checks']} checks, fewer than {BENCH_CHECKS}")
    if figures["failures"] > figures["checks"]:
        raise MeasureError(f"{figures['failures']} failures in {figures['checks']} checks")
    return figures["checks"], figures["failures"]


def reset_result(text):
    figures = summary(text, ("samples", "reset_unknowns"))
    if figures["samples"] < RESET_SAMPLES:
        raise MeasureError(f"the reset test took {figures['samples']} samples, fewer than {RESET_SAMPLES}")
    if figures["reset_unknowns"] > figures["samples"]:
        raise MeasureError(f"{figures['reset_unknowns']} unknowns in {figures['samples']} samples")
    return figures["samples"], figures["reset_unknowns"]


def run(command, log, folder):
    with open(log, "w") as output:
        try:
            done = subprocess.run([str(part) for part in command], cwd=folder, stdout=output,
                                  stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise MeasureError(f"{command[0]} is not installed") from None
    if done.returncode != 0:
        raise MeasureError(f"{command[0]} failed with exit status {done.returncode}, see {log}")
    return log.read_text(errors="replace")


def simulate(folder, name, sources):
    for source in sources:
        if not Path(source).is_file():
            raise MeasureError(f"no such file: {source}")
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", image, *sources], folder / f"{name}.compile.log", folder)
    return run(["vvp", "-n", image], folder / f"{name}.log", folder)


def synthesize(folder):
    """The gate netlist of the RTL as it stands, made by the Makefile's own recipe in the run folder.

    A copy of build/rtl/bk_seq_cells.v could be older than a patched RTL, so it is not used.
    """
    cells = folder / "cells"
    netlist = cells / "bk_seq_cells.v"
    run(["make", "-s", "-C", ROOT, f"BUILD={cells}", netlist], folder / "make_cells.log", folder)
    if not netlist.is_file():
        raise MeasureError(f"make wrote no {netlist}, see {folder / 'make_cells.log'}")
    return netlist


def main():
    folder = measure.run_dir()
    if not folder.is_dir():
        raise MeasureError(f"no such run folder: {folder}")

    checks, failures = bench_result(simulate(folder, "bk_seq_tb", [BENCH, RTL]))
    print(f"testbench: {failures} of {checks} checks failed")

    # the reset test runs on the RTL and on the kit cells, whose X behaviour differs
    netlist = synthesize(folder)
    models = [CELL_MODELS / "sg13g2_stdcell.v", CELL_MODELS / "sg13g2_udp.v"]
    unknowns = 0
    for part, sources in (("rtl", [RESET_BENCH, RTL]), ("gates", [RESET_BENCH, netlist, *models])):
        samples, found = reset_result(simulate(folder, f"bk_seq_reset_{part}", sources))
        print(f"reset test on the {part}: {found} of {samples} samples unknown")
        unknowns += found

    measure.emit("failures", failures)
    measure.emit("reset_unknowns", unknowns)


if __name__ == "__main__":
    measure.main_guard(main)
