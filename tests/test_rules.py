"""layout/rules.py: LU.b and the wide-line spacing on small gdstk cells written here into a tmp folder, with known
answers on both sides of each limit, and the cases that must fail (a missing file, a GDS without a layer a rule
needs)."""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).parent.parent
RULES = ROOT / "layout" / "rules.py"
_spec = importlib.util.spec_from_file_location("rules", RULES)
rules = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rules)

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
M1, M2, TM2 = (8, 0), (10, 0), (134, 0)


def write(tmp_path, name, boxes):
    """A GDS of one cell NAME holding the boxes [((layer, datatype), (x0, y0, x1, y1)), ...]."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(name)
    for (layer, datatype), (x0, y0, x1, y1) in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    path = tmp_path / f"{name}.gds"
    lib.write_gds(path)
    return path


def tie(x0, y0, x1, y1):
    """A substrate tie: p+ Activ with pSD 0.18 around it and one contact in its middle."""
    xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
    return [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)),
            (CONT, (xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08))]


def shapes(tmp_path, boxes, name="case"):
    return rules.read_cell(write(tmp_path, name, boxes))[1]


def run(*args):
    return subprocess.run([sys.executable, str(RULES), *map(str, args)], cwd=ROOT, capture_output=True, text=True)


def figures(stdout):
    return {m[1]: float(m[2]) for m in re.finditer(r"^(\S+) = (\S+)$", stdout, re.M)}


# ---- LU.b ---------------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("gap, passes", [(19.9, True), (20.1, False)])
def test_lub_one_tie_either_side_of_20um(tmp_path, gap, passes):
    """N+ (0, 0)-(1, 1); a tie whose near edge is gap um from the N+'s far edge at x = 0."""
    fig, words = rules.latchup(shapes(tmp_path, [(ACTIV, (0, 0, 1, 1))] + tie(gap, 0, gap + 0.5, 1)))
    assert gap <= fig <= gap + 0.002
    assert (fig <= rules.LU_B_UM) == passes
    assert "(0.000," in words                         # the farthest points lie on the N+'s edge at x = 0


@pytest.mark.parametrize("half, passes", [(19.9, True), (20.1, False)])
def test_lub_farthest_point_inside_an_edge_not_at_a_vertex(tmp_path, half, passes):
    """An N+ strip between two ties 0.1 um from its ends: every vertex is 0.1 um from a tie, the middle half um."""
    length = 2 * half - 0.2
    boxes = [(ACTIV, (0, 0, length, 1))] + tie(-0.6, 0, -0.1, 1) + tie(length + 0.1, 0, length + 0.6, 1)
    fig, words = rules.latchup(shapes(tmp_path, boxes))
    assert half <= fig <= half + 0.002
    assert (fig <= rules.LU_B_UM) == passes
    assert f"({length / 2:.3f}," in words


def test_lub_counts_no_nplus_in_an_nwell(tmp_path):
    """N+ inside an n-well (a well tie) 36 um from the substrate tie is not held; the N+ outside, 6 um, is."""
    boxes = [(ACTIV, (0, 0, 1, 1)), (ACTIV, (-30, 0, -29, 1)), (NWELL, (-30.5, -0.5, -28.5, 1.5))] + tie(6, 0, 6.5, 1)
    fig, _ = rules.latchup(shapes(tmp_path, boxes))
    assert 6.0 <= fig <= 6.002


def test_lub_pplus_without_contact_is_no_tie(tmp_path):
    """p+ under pSD with no contact is not a tie: the N+ then has none, and the figure fails the 20 um row."""
    boxes = [(ACTIV, (0, 0, 1, 1)), (CONT, (0.42, 0.42, 0.58, 0.58)),
             (ACTIV, (3, 0, 3.5, 1)), (PSD, (2.8, -0.2, 3.7, 1.2))]
    fig, words = rules.latchup(shapes(tmp_path, boxes))
    assert fig == rules.NO_TIE_UM > rules.LU_B_UM
    assert "no substrate tie" in words


def test_lub_without_nplus_prints_zero_and_says_so(tmp_path):
    fig, words = rules.latchup(shapes(tmp_path, tie(0, 0, 0.5, 1)))
    assert fig == 0
    assert "no N+" in words


# ---- wide-line spacing --------------------------------------------------------------------------------------------

def pair(layer, width, length, space, run, other=0.2):
    """A line width x length (along x) and a neighbour other um wide, run um long, space um above it."""
    return [(layer, (0, 0, length, width)), (layer, (0, width + space, run, width + space + other))]


@pytest.mark.parametrize("space, margin", [(0.21, -0.01), (0.23, 0.01)])
def test_m1_wide_line_run_above_1um(tmp_path, space, margin):
    got = rules.wide_spacing(shapes(tmp_path, pair(M1, 0.31, 1.1, space, 1.1)), "m1")
    assert got[:3] == pytest.approx((space, 0.22, margin))


@pytest.mark.parametrize("space", [0.21, 0.23])
def test_m1_run_of_0_9um_is_no_parallel_run(tmp_path, space):
    """Over 0.9 um the wide-line rule does not hold (M1.b's 0.18 does, outside this script): no pair is found, and
    the space is the search window, a lower bound."""
    sp, limit, margin, words = rules.wide_spacing(shapes(tmp_path, pair(M1, 0.31, 0.9, space, 0.9)), "m1")
    assert (sp, limit, margin) == pytest.approx((10.0, 0.22, 9.78))
    assert "none with a neighbour" in words


def test_m1_line_of_0_3um_is_not_wide(tmp_path):
    sp, limit, margin, words = rules.wide_spacing(shapes(tmp_path, pair(M1, 0.30, 1.1, 0.21, 1.1)), "m1")
    assert (sp, margin) == (None, None)
    assert "no Metal1 line wider than 0.3 um" in words


@pytest.mark.parametrize("width, run, space, limit, margin", [
    (10.1, 10.1, 0.55, 0.60, -0.05),     # width and run both above 10 um: 0.6 um
    (10.1, 10.1, 0.65, 0.60, 0.05),
    (10.0, 10.1, 0.55, 0.22, 0.33),      # width not above 10 um: 0.22 um
    (10.1, 10.0, 0.55, 0.22, 0.33),      # run not above 10 um: 0.22 um
])
def test_m1_10um_width_and_run(tmp_path, width, run, space, limit, margin):
    got = rules.wide_spacing(shapes(tmp_path, pair(M1, width, 12.0, space, run, other=0.5)), "m1")
    assert got[:3] == pytest.approx((space, limit, margin))


@pytest.mark.parametrize("width, margin", [(0.40, -0.01), (0.39, None)])
def test_m2_wider_than_0_39um(tmp_path, width, margin):
    got = rules.wide_spacing(shapes(tmp_path, pair(M2, width, 2.0, 0.23, 2.0)), "m2")[2]
    assert got == (None if margin is None else pytest.approx(margin))


@pytest.mark.parametrize("space, run, margin", [(4.9, 50.1, -0.1), (5.1, 50.1, 0.1), (4.9, 49.9, 45.0)])
def test_tm2_wide_line_run_above_50um(tmp_path, space, run, margin):
    got = rules.wide_spacing(shapes(tmp_path, pair(TM2, 5.1, 52.0, space, run, other=2.0)), "tm2")
    assert got[1:3] == pytest.approx((5.0, margin))


def test_a_notch_beside_a_wide_line_counts(tmp_path):
    """A U of one shape: the space between its arms, one of them wide, is a space."""
    boxes = [(M1, (0, 0, 0.31, 3)), (M1, (0, 0, 1.0, 0.5)), (M1, (0.52, 0, 1.0, 3))]
    assert rules.wide_spacing(shapes(tmp_path, boxes), "m1")[:3] == pytest.approx((0.21, 0.22, -0.01))


# ---- the script as the bench runs it ------------------------------------------------------------------------------

def cell(tmp_path, name="ota", metal_space=0.23):
    return write(tmp_path, name, [(ACTIV, (0, 0, 1, 1))] + tie(3, 0, 3.5, 1) + pair(M1, 0.31, 1.1, metal_space, 1.1))


def test_a_cell_prints_its_figures(tmp_path):
    res = run(cell(tmp_path))
    assert res.returncode == 0, res.stderr
    got = figures(res.stdout)
    assert 3.0 <= got["lub_max_um_ota"] <= 3.002
    assert got["wide_space_um_ota_m1"] == 0.23 and got["wide_limit_um_ota_m1"] == 0.22
    assert got["wide_margin_um_ota_m1"] == pytest.approx(0.01)
    assert got["wide_margin_um_ota"] == pytest.approx(0.01)
    assert got["wide_margin_um_ota_m3"] == rules.NONE_UM
    assert "ota Metal3: no Metal3 at all" in res.stdout


def test_a_cell_with_no_wide_line_prints_none(tmp_path):
    path = write(tmp_path, "buf", [(ACTIV, (0, 0, 1, 1))] + tie(3, 0, 3.5, 1) + [(M1, (0, 0, 2, 0.2))])
    res = run(path)
    assert res.returncode == 0, res.stderr
    assert figures(res.stdout)["wide_margin_um_buf"] == rules.NONE_UM
    assert "buf: no wide line on any layer" in res.stdout


def test_a_missing_file_fails(tmp_path):
    res = run(tmp_path / "ota.gds")
    assert res.returncode != 0
    assert "ota.gds: no such file" in res.stderr
    assert " = " not in res.stdout


def test_a_gds_without_activ_fails(tmp_path):
    res = run(write(tmp_path, "ota", pair(M1, 0.31, 1.1, 0.23, 1.1)))
    assert res.returncode != 0
    assert "no Activ (1/0)" in res.stderr
    assert "lub_max_um_ota" not in res.stdout


def test_a_gds_without_metal1_fails(tmp_path):
    res = run(write(tmp_path, "ota", [(ACTIV, (0, 0, 1, 1))] + tie(3, 0, 3.5, 1)))
    assert res.returncode != 0
    assert "no Metal1 (8/0)" in res.stderr
    assert "wide_margin_um_ota" not in res.stdout


def test_nplus_without_psd_fails(tmp_path):
    boxes = [(ACTIV, (0, 0, 1, 1)), (CONT, (0.42, 0.42, 0.58, 0.58))] + pair(M1, 0.31, 1.1, 0.23, 1.1)
    res = run(write(tmp_path, "ota", boxes))
    assert res.returncode != 0
    assert "no pSD (14/0)" in res.stderr


def test_a_gds_with_no_top_cell_fails(tmp_path):
    path = tmp_path / "ota.gds"
    gdstk.Library().write_gds(path)
    res = run(path)
    assert res.returncode != 0
    assert "no top cell" in res.stderr


def test_a_folder_without_a_drawn_cell_fails(tmp_path):
    """The bench's form: every *.gds in the folder, and each of the IP's drawn cells must be there."""
    for name in rules.DRAWN[:-1]:
        cell(tmp_path, name)
    res = run(tmp_path)
    assert res.returncode != 0
    assert f"{rules.DRAWN[-1]}.gds: missing" in res.stderr
    assert f"wide_margin_um_{rules.DRAWN[0]}" in res.stdout          # the cells that are there are measured


def test_a_folder_with_every_drawn_cell_passes(tmp_path):
    for name in rules.DRAWN:
        cell(tmp_path, name)
    res = run(tmp_path)
    assert res.returncode == 0, res.stderr
    assert all(f"lub_max_um_{name}" in figures(res.stdout) for name in rules.DRAWN)
