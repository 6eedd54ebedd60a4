import importlib.util
import subprocess
import sys

import pytest

from beaconkeyer.netlist import ROOT

spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "scripts/merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NETLIST = """\
.subckt cell A B VSS
X0 A G B VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=1.02p pd=6.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X3 B G A VSS sg13_lv_nmos ad=0.95p pd=5.38u as=1.02p
+ ps=6.68u w=5u l=0.13u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X5 A G B VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.25u pre_layout=0
X6 A B cap_cmim l=57.7u w=57.7u
Cw0 A VSS 1.5e-15
.ends cell
"""


def instances(text):
    return [merge_fingers.parse_mos(line) for line in text.splitlines() if merge_fingers.parse_mos(line)]


def test_identical_fingers_become_one_instance_with_m():
    text, fingers, count = merge_fingers.merge(NETLIST)
    assert (fingers, count) == (6, 3)
    found = {(tuple(nets), parameters["l"], parameters.get("m", "1"), parameters["ad"]) for _, nets, _, parameters in instances(text)}
    # X0 and X1 are one finger each way round; X2 and X3 are the end finger, turned
    assert found == {(("A", "G", "B", "VSS"), "0.13u", "2", "0.95p"), (("A", "G", "B", "VSS"), "0.13u", "2", "1.02p"),
                     (("A", "G", "B", "VSS"), "0.25u", "1", "0.95p")}


def test_other_lines_and_dummies():
    text, _, _ = merge_fingers.merge(NETLIST)
    assert "X6 A B cap_cmim l=57.7u w=57.7u" in text
    assert "Cw0 A VSS 1.5e-15" in text
    assert "VSS VSS VSS VSS" not in text
    assert text.splitlines()[-1] == ".ends cell"


def test_existing_multiplier_fails():
    with pytest.raises(ValueError, match="m=2"):
        merge_fingers.merge(NETLIST.replace("w=5u l=0.25u", "w=5u l=0.25u m=2"))


def test_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts/merge_fingers.py"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()
