import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

RULES = Path(__file__).parent.parent / "layout" / "rules.py"

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
TOPMETAL2 = (134, 0)

# a lone tie and a narrow Metal1 pad far from the shapes under test, so every case has the layers it needs
BASE = [(ACTIV, (-100, -100, -99, -99)), (PSD, (-100.2, -100.2, -98.8, -98.8)), (METAL1, (-100, -100, -99.8, -99.8))]


def tie(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2))]


def write(path, shapes, subcell_shapes=(), offset=(0, 0), base=True):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("top")
    for (layer, datatype), (x0, y0, x1, y1) in list(shapes) + (BASE if base else []):
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    if subcell_shapes:
        sub = library.new_cell("sub")
        for (layer, datatype), (x0, y0, x1, y1) in subcell_shapes:
            sub.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
        top.add(gdstk.Reference(sub, offset))
    library.write_gds(str(path))
    return path


def run(path):
    result = subprocess.run([sys.executable, str(RULES), str(path)], capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return result, figures


# LU.b
def test_nplus_25um_from_the_tie_fails(tmp_path):
    result, figures = run(write(tmp_path / "a.gds", [(ACTIV, (0, 0, 1, 1))] + tie(25, 0, 27, 1)))
    assert result.returncode == 1
    assert figures["lub_farthest_um"] == pytest.approx(25.0, abs=0.1)
    assert figures["lub_margin_um"] == pytest.approx(-5.0, abs=0.1)
    assert "violation LU.b" in result.stdout


def test_nplus_15um_from_a_tie_in_a_subcell_passes(tmp_path):
    path = write(tmp_path / "a.gds", [(ACTIV, (0, 0, 1, 1))], subcell_shapes=tie(0, 0, 2, 1), offset=(15, 0))
    result, figures = run(path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["lub_farthest_um"] == pytest.approx(15.0, abs=0.1)
    assert figures["lub_margin_um"] == pytest.approx(5.0, abs=0.1)
    assert "violation" not in result.stdout


@pytest.mark.parametrize("near_first", [True, False])
def test_nearest_tie_whichever_comes_first(tmp_path, near_first):
    near, far = tie(12, 0, 14, 1), tie(-31, 0, -30, 1)
    shapes = [(ACTIV, (0, 0, 1, 1))] + (near + far if near_first else far + near)
    result, figures = run(write(tmp_path / "a.gds", shapes))
    assert result.returncode == 0
    # the far tie sets the farthest point: the left edge of the N+ area is 30 um from it,
    # the right edge 11 um from the near tie, so the answer is the near tie's 12 um
    assert figures["lub_farthest_um"] == pytest.approx(12.0, abs=0.1)


def test_farthest_point_inside_the_area(tmp_path):
    shapes = [(ACTIV, (0, 0, 30, 1))] + tie(-2, 0, -1, 1) + tie(31, 0, 32, 1)
    result, figures = run(write(tmp_path / "a.gds", shapes))
    assert figures["lub_farthest_um"] == pytest.approx(16.0, abs=0.1)
    assert result.returncode == 0


def test_taps_and_nplus_inside_nwell_do_not_count(tmp_path):
    shapes = [(ACTIV, (0, 0, 1, 1)), (NWELL, (3, -2, 9, 3)), (ACTIV, (4, 0, 5, 1)), (PSD, (3.8, -0.2, 5.2, 1.2))]
    shapes += [(NWELL, (55, -2, 65, 3)), (ACTIV, (58, 0, 60, 1))]
    shapes += tie(18, 0, 19, 1)
    result, figures = run(write(tmp_path / "a.gds", shapes))
    assert figures["lub_farthest_um"] == pytest.approx(18.0, abs=0.1)
    assert result.returncode == 0


def test_nsd_block_is_not_nplus(tmp_path):
    shapes = [(ACTIV, (0, 0, 1, 1)), (ACTIV, (-40, 0, -39, 1)), (NSD_BLOCK, (-41, -1, -38, 2))] + tie(10, 0, 11, 1)
    result, figures = run(write(tmp_path / "a.gds", shapes))
    assert figures["lub_farthest_um"] == pytest.approx(10.0, abs=0.1)


def test_nplus_without_any_tie_fails(tmp_path):
    result, figures = run(write(tmp_path / "a.gds", [(ACTIV, (0, 0, 1, 1)), (METAL1, (0, 0, 1, 1))], base=False))
    assert result.returncode == 1
    assert "lub_margin_um" not in figures
    assert "no substrate tie" in result.stdout


# Metal1 wide-line space, M1.e
def test_metal1_wide_line_too_close_fails(tmp_path):
    result, figures = run(write(tmp_path / "a.gds", [(METAL1, (0, 0, 5, 0.5)), (METAL1, (0, 0.7, 5, 0.9))]))
    assert result.returncode == 1
    assert figures["metal1_wide_space_um"] == pytest.approx(0.2, abs=1e-3)
    assert figures["metal1_wide_margin_um"] == pytest.approx(-0.02, abs=1e-3)
    assert "violation M1.e" in result.stdout and "(2.500, 0.600)" in result.stdout


def test_metal1_wide_line_at_025_passes(tmp_path):
    result, figures = run(write(tmp_path / "a.gds", [(METAL1, (0, 0, 5, 0.5)), (METAL1, (0, 0.75, 5, 0.95))]))
    assert result.returncode == 0
    assert figures["metal1_wide_space_um"] == pytest.approx(0.25, abs=1e-3)
    assert figures["metal1_wide_margin_um"] == pytest.approx(0.03, abs=1e-3)


@pytest.mark.parametrize("width", [0.2, 0.3])
def test_metal1_line_not_wider_than_03_is_not_measured(tmp_path, width):
    result, figures = run(write(tmp_path / "a.gds", [(METAL1, (0, 0, 5, width)), (METAL1, (0, width + 0.2, 5, width + 0.4))]))
    assert result.returncode == 0
    assert "metal1_wide_space_um" not in figures
    assert "metal1: no line wider than 0.3 um" in result.stdout


@pytest.mark.parametrize("length", [0.5, 0.8, 1.0])
def test_metal1_run_up_to_1um_is_not_measured(tmp_path, length):
    result, figures = run(write(tmp_path / "a.gds", [(METAL1, (0, 0, 5, 0.5)), (METAL1, (1, 0.7, 1 + length, 0.9))]))
    assert result.returncode == 0
    assert "metal1_wide_space_um" not in figures
    assert "metal1: no neighbour beside a line wider than 0.3 um over a run above 1 um" in result.stdout


def test_metal1_run_of_15um_is_measured(tmp_path):
    result, figures = run(write(tmp_path / "a.gds", [(METAL1, (0, 0, 5, 0.5)), (METAL1, (1, 0.7, 2.5, 0.9))]))
    assert result.returncode == 1
    assert figures["metal1_wide_space_um"] == pytest.approx(0.2, abs=1e-3)


def test_metal1_notch_beside_a_wide_arm_is_measured(tmp_path):
    shapes = [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.7, 0, 1.2, 5)), (METAL1, (0, -0.5, 1.2, 0))]
    result, figures = run(write(tmp_path / "a.gds", shapes))
    assert result.returncode == 1
    assert figures["metal1_wide_space_um"] == pytest.approx(0.2, abs=1e-3)


def test_metal1_wide_ring_is_not_its_own_neighbour(tmp_path):
    ring = [(METAL1, (0, 0, 10, 1)), (METAL1, (0, 9, 10, 10)), (METAL1, (0, 0, 1, 10)), (METAL1, (9, 0, 10, 10))]
    result, figures = run(write(tmp_path / "a.gds", ring + [(METAL1, (1.3, 3, 1.6, 7))]))
    assert result.returncode == 0
    assert figures["metal1_wide_space_um"] == pytest.approx(0.3, abs=1e-3)


# Metal(n), TopMetal2 and the 10 um rule
def test_metal3_uses_its_own_rule(tmp_path):
    result, figures = run(write(tmp_path / "a.gds", [(METAL3, (0, 0, 5, 0.5)), (METAL3, (0, 0.72, 5, 0.92))]))
    assert result.returncode == 1
    assert figures["metal3_wide_space_um"] == pytest.approx(0.22, abs=1e-3)
    assert figures["metal3_wide_margin_um"] == pytest.approx(-0.02, abs=1e-3)
    assert "metal1_wide_space_um" not in figures
    assert "violation Mn.e" in result.stdout


@pytest.mark.parametrize("name, layer", [("metal2", (10, 0)), ("metal3", METAL3), ("metal4", (50, 0)), ("metal5", (67, 0))])
def test_each_upper_metal_on_its_own_layer(tmp_path, name, layer):
    result, figures = run(write(tmp_path / "a.gds", [(layer, (0, 0, 5, 0.5)), (layer, (0, 0.75, 5, 0.95))]))
    assert result.returncode == 0
    assert figures[f"{name}_wide_margin_um"] == pytest.approx(0.01, abs=1e-3)
    assert [key for key in figures if key.endswith("_space_um")] == [f"{name}_wide_space_um"]


def test_metal3_line_of_035_is_not_wide(tmp_path):
    result, figures = run(write(tmp_path / "a.gds", [(METAL3, (0, 0, 5, 0.35)), (METAL3, (0, 0.57, 5, 0.77))]))
    assert result.returncode == 0
    assert "metal3: no line wider than 0.39 um" in result.stdout


def test_very_wide_metal1_needs_06(tmp_path):
    result, figures = run(write(tmp_path / "a.gds", [(METAL1, (0, 0, 12, 12)), (METAL1, (12.5, 0, 24.5, 12))]))
    assert result.returncode == 1
    assert figures["metal1_very_wide_space_um"] == pytest.approx(0.5, abs=1e-3)
    assert figures["metal1_very_wide_margin_um"] == pytest.approx(-0.1, abs=1e-3)
    assert figures["metal1_wide_margin_um"] == pytest.approx(0.28, abs=1e-3)
    assert "violation M1.f" in result.stdout and "violation M1.e" not in result.stdout


def test_topmetal2_wide_line_needs_5um(tmp_path):
    result, figures = run(write(tmp_path / "a.gds", [(TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (0, 10, 60, 12))]))
    assert result.returncode == 1
    assert figures["topmetal2_wide_space_um"] == pytest.approx(4.0, abs=1e-3)
    assert figures["topmetal2_wide_margin_um"] == pytest.approx(-1.0, abs=1e-3)
    assert "violation TM2.bR" in result.stdout


def test_topmetal2_inside_ind_is_not_measured(tmp_path):
    shapes = [(TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (0, 10, 60, 12)), (IND, (-1, -1, 61, 13))]
    result, figures = run(write(tmp_path / "a.gds", shapes))
    assert result.returncode == 0
    assert "topmetal2: no line wider than 5 um outside IND" in result.stdout


# measurements that cannot run
def test_missing_file(tmp_path):
    result, _ = run(tmp_path / "missing.gds")
    assert result.returncode not in (0, 1)
    assert "no such file" in result.stderr


def test_file_that_is_not_gds(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n")
    result, figures = run(path)
    assert result.returncode not in (0, 1)
    assert result.stderr and not figures


def test_gds_without_activ(tmp_path):
    result, figures = run(write(tmp_path / "a.gds", [(METAL1, (0, 0, 5, 0.5))], base=False))
    assert result.returncode not in (0, 1)
    assert "no Activ (1/0)" in result.stderr and not figures


def test_gds_without_cells(tmp_path):
    path = tmp_path / "empty.gds"
    gdstk.Library().write_gds(str(path))
    result, _ = run(path)
    assert result.returncode not in (0, 1)
    assert "no top cell" in result.stderr
