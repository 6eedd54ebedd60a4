"""Runs the shortest bench of each block at the crossings and writes doc/crossings.rst."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/crossings/crossings.toml"
CASES = {
    "ss_hot_low": "ss devices, 1.08 V, 105 C, wcs passives",
    "ff_hot_low": "ff devices, 1.08 V, 105 C, bcs passives",
    "ss_cold_bcs": "ss devices, 1.08 V, -40 C, bcs passives",
    "ff_hot_wcs": "ff devices, 1.32 V, 105 C, wcs passives",
    "tt_cold": "tt devices, 1.2 V, -40 C, typical passives",
    "tt_hot": "tt devices, 1.2 V, 105 C, typical passives",
}
BENCHES = ["burst", "trim", "div"]
WORKERS = 4


def simulate(case, bench):
    folder = f"build/crossings/{case}.{bench}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", case, "--samples", "0", "--out", folder]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    summary = re.search(rf"(?m)^{bench} {case}: (.*)$", text)
    rows = re.findall(r"(?m)^row (\w+), ([^:]+): (.*)$", text)
    if not summary or not rows:
        return {"case": case, "bench": bench, "figures": [], "rows": [], "failure": text.strip().splitlines()[-1:] or ["no output"]}
    figures = re.findall(r"(\w+)=([^,]+)", summary[1])
    return {"case": case, "bench": bench, "figures": figures, "rows": rows, "failure": None if figures else [summary[1]]}


def table(results):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Figures", "     - Rows"]
    for result in results:
        figures = ", ".join(f"{name} {value}" for name, value in result["figures"]) or "none"
        rows = "; ".join(f"{name} {status} ({value.split(' at ')[0]})" for name, status, value in result["rows"])
        if result["failure"]:
            rows = "did not run: " + " ".join(result["failure"])
        lines += [f"   * - {result['bench']}", f"     - {figures}", f"     - {rows}"]
    return lines


def main():
    cases = [(case, bench) for case in CASES for bench in BENCHES]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda pair: simulate(*pair), cases))

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    source = f"commit {commit or 'unknown'}" + (" with uncommitted changes" if changed else "")
    misses = [result for result in results if result["failure"] or any(not status.startswith("met") for _, status, _ in result["rows"])]
    lines = ["Crossings", "=========", "",
             "The shortest bench of each block (burst for the oscillator and buffer, trim for the capacitor",
             "bank, div for the divider) at the crossings of the specification's supply, temperature and",
             "passive ranges that the",
             "sign-off corners leave out. These runs are made by ``make crossings`` outside CI, with the",
             "corners of signoff/crossings/crossings.toml, and each figure below is signoff's own. bk_osc and",
             "bk_buf are simulated as extracted from their layouts and the coil as schematic, which is why",
             "signoff calls each row \"met on the schematic\".",
             "burst runs at the code that its own search finds, trim at every code, and div at the lowest and",
             "highest five-bit codes.",
             f"The figures below are from one run of ``make crossings`` on {source}.", ""]
    for case, words in CASES.items():
        lines += [case, "-" * len(case), "", words[0].upper() + words[1:] + ".", ""]
        lines += table([result for result in results if result["case"] == case]) + [""]
    lines += ["Misses", "------", ""]
    if misses:
        lines += [f"* {result['case']}, {result['bench']}: " + ("did not run" if result["failure"] else
                  "; ".join(f"{name} {status}" for name, status, _ in result["rows"] if not status.startswith("met"))) for result in misses]
    else:
        lines += ["No row was missed and every run finished."]
    (ROOT / "doc/crossings.rst").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if any(result["failure"] for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
