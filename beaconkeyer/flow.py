"""Flow bench: bk_seq through the kit's stock OpenROAD flow, with routing violations and slack per corner."""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

from beaconkeyer import measure
from beaconkeyer.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
SLACK_SCRIPT = ROOT / "flow/slack.tcl"
CORNERS = ("slow", "fast")

# the flow's own two-corner session and one corner per session agree to within tens of ps
AGREEMENT_NS = 0.05


def run(command, log, folder, env=None):
    with open(log, "w") as output:
        try:
            done = subprocess.run([str(part) for part in command], cwd=folder, env=env, stdout=output,
                                  stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise MeasureError(f"{command[0]} is not installed") from None
    if done.returncode != 0:
        raise MeasureError(f"{command[0]} failed with exit status {done.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no such file: {path}")
    return path.read_text(errors="replace")


def flow_variables(text, names):
    """Values of the flow's print-NAME lines, each split into words."""
    found = {}
    for name in names:
        lines = re.findall(rf"^{re.escape(name)}:(.*)$", text, re.M)
        if len(lines) != 1 or not lines[0].split():
            raise MeasureError(f"the flow gives no single value of {name}")
        found[name] = lines[0].split()
    return found


def last_violations(text):
    counts = re.findall(r"Number of violations = (\d+)\.", text)
    if not counts:
        raise MeasureError("the detailed route log has no violation count")
    return int(counts[-1])


def drc_markers(text):
    return len(re.findall(r"^violation type:", text, re.M))


def antenna_violations(text):
    """Nets over the antenna rule at the last check after routing."""
    nets = re.findall(r"Found (\d+) net violations", text)
    if not nets:
        raise MeasureError("the detailed route log has no antenna check")
    return int(nets[-1])


def worst_slack_ns(text):
    """Worst slack of a report_checks JSON report, in ns; a report with no path fails."""
    try:
        checks = json.loads(text)["checks"]
        slacks = [float(check["slack"]) * 1e9 for check in checks]
    except (ValueError, KeyError, TypeError):
        raise MeasureError("a timing report is not report_checks JSON") from None
    if not slacks:
        raise MeasureError("a timing report holds no timed path")
    return measure.worst(slacks, "min")


def corner_slack(corner, libraries, results, folder):
    """Worst setup and hold slack at one corner, with only its Liberty loaded."""
    env = dict(os.environ, SLACK_CORNER=corner, SLACK_LIBERTY=" ".join(libraries),
               SLACK_RESULTS=str(results), SLACK_OUT=str(folder))
    run(["openroad", "-exit", "-no_init", "-threads", "1", SLACK_SCRIPT],
        folder / f"sta_{corner}.log", folder, env)

    # an unclocked or unconstrained endpoint would leave paths out of the figures
    problems = read(folder / f"{corner}_check_setup.txt").strip()
    if problems:
        raise MeasureError(f"check_setup at {corner}: {problems.splitlines()[0]}")

    setup = worst_slack_ns(read(folder / f"{corner}_max.json"))
    hold = worst_slack_ns(read(folder / f"{corner}_min.json"))
    return setup, hold


def flow_worst(text, key):
    try:
        return float(json.loads(text)[key])
    except (ValueError, KeyError, TypeError):
        raise MeasureError(f"6_report.json has no number {key}") from None


def main():
    folder = measure.run_dir()
    if not folder.is_dir():
        raise MeasureError(f"no such run folder: {folder}")
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise MeasureError("FLOW_HOME does not hold the flow's Makefile")

    # a stale result from an earlier run must never be read
    work = folder / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir()
    make = ["make", "-f", Path(home) / "Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]

    names = ("LOG_DIR", "REPORTS_DIR", "RESULTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES")
    printed = run([*make, "-s", *[f"print-{name}" for name in names]], folder / "flow_variables.log",
                  folder)
    variables = flow_variables(printed, names)
    logs, reports, results = (Path(variables[name][0]) for name in names[:3])
    for path in (logs, reports, results):
        if work not in path.parents:
            raise MeasureError(f"the flow would write {path}, outside {work}")

    run(make, folder / "flow.log", folder)

    # Violations left by the router, the markers of its final DRC report, and antenna
    # violations. KLayout's DRC is no part of the stock flow's finish, and its minimal deck
    # judges only metal and active density, which is met on the chip after fill.
    route_log = read(logs / "5_2_route.log")
    routed = max(last_violations(route_log), drc_markers(read(reports / "5_route_drc.rpt")))
    measure.emit("route_violations", routed + antenna_violations(route_log))

    slacks = {}
    for corner in CORNERS:
        libraries = variables[f"{corner.upper()}_LIB_FILES"]
        slacks[corner] = corner_slack(corner, libraries, results, folder)
        setup, hold = slacks[corner]
        print(f"{corner}: setup {setup:.4f} ns, hold {hold:.4f} ns")

    # the flow's own worst over both corners guards against a misread report
    report = read(logs / "6_report.json")
    for index, side in enumerate(("setup", "hold")):
        flow = flow_worst(report, f"finish__timing__{side}__ws")
        own = min(slacks[corner][index] for corner in CORNERS)
        if abs(flow - own) > AGREEMENT_NS:
            raise MeasureError(f"worst {side} slack {own:.4f} ns per corner, {flow:.4f} ns in the flow's report")

    for corner in CORNERS:
        measure.emit(f"slack_{corner}_ns", min(slacks[corner]))


if __name__ == "__main__":
    measure.main_guard(main)
