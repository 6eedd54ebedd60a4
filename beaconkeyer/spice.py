"""Running ngspice decks from the command benches, through signoff's header and netlist."""

import os
import re
import subprocess
from pathlib import Path

from beaconkeyer.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# the step bound that decks place on a window node (model/step_bound.va, make va)
STEP_BOUND = ROOT / "build/va/step_bound.osdi"

# static trim pins and the reference current, as every bench feeds them
TUNE_AND_REFERENCE = """\
vtune3 tune3src 0 {tune3*vdd}
vtune2 tune2src 0 {tune2*vdd}
vtune1 tune1src 0 {tune1*vdd}
vtune0 tune0src 0 {tune0*vdd}
rtune3 tune3src tune3 50
rtune2 tune2src tune2 50
rtune1 tune1src tune1 50
rtune0 tune0src tune0 50
vcode0 code0src 0 0
rcode0 code0src code0 50
vdiven divensrc 0 0
rdiven divensrc diven 50

iref 0 iref 100u
rref iref 0 1meg
cref iref 0 0.5p
"""

# fails the run on what ngspice reports only in its log
LOG_FAILURES = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                          r"unable to open|undefined parameter|too (few|many) parameters", re.I | re.M)


def simulate(folder, name, text):
    """Write NAME.sp in folder and run it in batch; a failed run raises with its log's path."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    report = log.read_text(errors="replace")
    failure = LOG_FAILURES.search(report)
    if done.returncode != 0 or failure:
        reason = failure[0].strip() if failure else f"exit status {done.returncode}"
        raise MeasureError(f"{deck.name} failed ({reason}), see {log}")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def signoff_files():
    """The header and netlist that signoff wrote for this corner and sample, and the supply."""
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    for path in (header, netlist, STDCELL):
        if not path.is_file():
            raise MeasureError(f"no such file: {path}")
    return header, netlist, float(environment("SIGNOFF_VDD"))


def defined_cells(netlist):
    return {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.I | re.M)}


def leaf_includes(netlist, cells=("bk_osc", "bk_buf", "bk_coil", "bk_div")):
    """Include lines for the leaf cells that signoff's netlist does not hold (the buffer and coil
    where only the core is a cell)."""
    held = defined_cells(netlist)
    return "\n".join(f'.include "{ROOT}/ip/{cell}.sp"' for cell in cells if cell not in held)


def tune_params(code):
    return " ".join(f"tune{bit}={(code >> bit) & 1}" for bit in (3, 2, 1, 0))


def with_code(text, code, source="the deck"):
    text, count = re.subn(r"^\.param tune3=\S+ tune2=\S+ tune1=\S+ tune0=\S+\s*$", f".param {tune_params(code)}",
                          text, flags=re.M)
    if count != 1:
        raise MeasureError(f"{source} needs exactly one .param line for the four tune bits")
    return text


def statement_head(line):
    """An element by its name, a dot command by its first name (.param carrier, .model envmod)."""
    words = line.split()
    if not words or line.startswith(("+", "*")):
        return None
    head = words[0].lower()
    if head.startswith(".") and len(words) > 1:
        return head, words[1].split("=")[0].lower()
    return (head,)


def with_statements(text, statements, source="the deck"):
    """text with each statement in place of the one of the same head, with its + lines."""
    lines = text.splitlines()
    for statement in statements:
        head = statement_head(statement)
        starts = [index for index, line in enumerate(lines) if statement_head(line) == head]
        if head is None or len(starts) != 1:
            name = " ".join(head) if head else repr(statement[:20])
            raise MeasureError(f"{source} needs exactly one statement {name} to replace, it has {len(starts)}")
        end = starts[0] + 1
        while end < len(lines) and lines[end].startswith("+"):
            end += 1
        lines[starts[0]:end] = statement.splitlines()
    return "\n".join(lines) + "\n"


def bench_deck(name, header, netlist, code, core="xosc", statements=()):
    """benches/NAME.sp made runnable through signoff's header and netlist, at a trim code.

    The deck's own includes of cells that the netlist holds are dropped, others are made absolute,
    its one `.param tune3=...` line takes the code (None keeps the deck's own, or none), each of
    statements takes the place of the deck's own of the same head, and nets inside an extracted
    core get the flat names that extraction gives them (xosc.xbank.a0 becomes xosc.xbank_a0).
    """
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    held = defined_cells(netlist)
    body = [lines[0], f'.include "{header}"', f'.include "{netlist}"', f'.include "{STDCELL}"']
    for line in lines[1:]:
        included = re.match(r'\.include\s+"?\.\./([^"\s]+)"?\s*$', line, re.I)
        if included:
            if Path(included[1]).stem.lower() not in held:
                body.append(f'.include "{ROOT / included[1]}"')
            continue
        body.append(line)
    text = "\n".join(body) + "\n"

    source = f"benches/{name}.sp"
    if code is not None:
        text = with_code(text, code, source)
    text = with_statements(text, statements, source)
    text = text.replace("$ROOT", str(ROOT))
    if "bk_tail" not in held:
        text = re.sub(rf"\b{core}\.((?:\w+\.)+\w+)", lambda match: f"{core}." + match[1].replace(".", "_"), text)
    return text
