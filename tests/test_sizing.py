"""pytest of the sizing (sizing/size.py, sizing/gmid.py): the script's sizes are the cells' own, and the
weak-inversion arithmetic, the stack reduction and the table look-ups do what their equations say. No test
needs the built tables or ngspice: the look-ups run on a small table written here."""

import math
import re
from pathlib import Path

import numpy as np
import pytest
from pytest import approx

from notch.spice import Corner
from sizing import gmid, size

CELLS = Path(__file__).resolve().parent.parent / "cells"
UT_27C = size.K_B * 300.15 / size.Q_E


# --- the cells' sizes -------------------------------------------------------------------------------

def subckts():
    """{name: [(instance, model, {param: text})]} of every .subckt in cells/*.sp."""
    found, body = {}, None
    for path in sorted(CELLS.glob("*.sp")):
        for line in path.read_text().splitlines():
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                body = found.setdefault(words[1], [])
            elif words[0].lower() == ".ends":
                body = None
            elif body is not None and words[0][0].lower() == "x":
                nodes = [w for w in words[1:] if "=" not in w]
                body.append((words[0], nodes[-1], dict(w.split("=", 1) for w in words[1:] if "=" in w)))
    return found


def um(text):
    """'0.13u' -> 0.13"""
    assert re.fullmatch(r"\d*\.?\d+u", text), text
    return float(text[:-1])


def elements(cells, model):
    """The sg13_lv devices inside one instance of model, flattened: [(w, l)]."""
    out = []
    for _, sub, params in cells[model]:
        if sub.startswith("sg13_lv_"):
            assert "m" not in params, f"{model}: a stack element with m"
            out.append((um(params["w"]), um(params["l"])))
        else:
            out += elements(cells, sub)
    return out


def drawn(cells, cell, instance):
    """(w, l, m) of a device, or (w, l, elements in series) of a stack."""
    model, params = {name: (model, params) for name, model, params in cells[cell]}[instance]
    if model.startswith("sg13_lv_"):
        return um(params["w"]), um(params["l"]), int(params.get("m", 1))
    parts = elements(cells, model)
    assert len(set(parts)) == 1, f"{cell}.{instance}: elements of different sizes"
    return (*parts[0], len(parts))


@pytest.mark.parametrize("cell", ["ota", "ota_d", "bias", "buf"])
def test_chosen_sizes_are_the_cells(cell):
    cells = subckts()
    chosen = size.chosen()[cell]
    assert set(chosen) == {name for name, _, _ in cells[cell]}, "every device of the cell, no other"
    assert {name: drawn(cells, cell, name) for name in chosen} == chosen


def test_miller_capacitor_is_the_cells():
    text = (CELLS / "cc.sp").read_text()
    assert float(re.search(r"\.param\s+cc_side\s*=\s*([\d.]+)u", text)[1]) == size.CC_SIDE


# --- the arithmetic ---------------------------------------------------------------------------------

def test_weak_inversion_transconductance():
    assert UT_27C == approx(25.86e-3, abs=0.01e-3)
    assert size.gm_of(0.54e-9, 1.16, UT_27C) == approx(9.0e-9, rel=0.005)  # the tail unit at tt, mid code
    assert size.gm_of(0.54e-9, 1.3, UT_27C) == approx(8.03e-9, rel=0.005)  # the same tail at n = 1.3
    assert size.tail_for(9e-9, 1.16, UT_27C) == approx(0.54e-9, rel=0.005)


def test_biquad_targets():
    g, g3 = size.g_target(), size.g3_target()
    assert g == approx(9.048e-9, rel=1e-3)
    assert g3 / g == approx(4 / 9)
    assert math.sqrt(g * g * size.C2 / size.C1) / g3 == approx(1.5)
    assert g / (2 * math.pi * math.sqrt(size.C1 * size.C2)) == approx(60.0)


def test_vds_floor_and_pelgrom():
    assert size.vds_floor(size.K_B * 273.15 / size.Q_E) == approx(0.1441, abs=1e-4)  # slow_cold, 0 C
    assert size.sigma_vt(size.PAIR) == approx(2.2e-3 / math.sqrt(40))
    assert size.sigma_vt(size.MIRROR) == approx(3.9e-3 / math.sqrt(16 * 2 * 0.13))  # elements' over sqrt(16)


def test_cc_value():
    assert size.cc_value() == approx(1.5e-15 * 35 ** 2 + 40e-18 * 140)


# --- the stack reduction ----------------------------------------------------------------------------

def chain(k, gm, gmb, gds, sid=1.0, sfl=2.0, cap=1e-15):
    one = {"gm": gm, "gmb": gmb, "gds": gds, "ids": 1e-9, "sid": sid, "sfl": sfl, "cgg": cap, "cgs": 0.0,
           "cgd": 0.0, "cgsol": 0.0, "cgdol": 0.0, "cjd": 0.0}
    return {f: np.full((1, k), v) for f, v in one.items()}


def test_stack_of_one_is_the_device():
    r = gmid.reduce_stack(chain(1, 5e-9, 1e-9, 1e-11))
    assert r["gm"][0] == approx(5e-9) and r["gds"][0] == approx(1e-11) and r["sid"][0] == approx(1.0)


def test_stack_of_resistors_divides():
    """With gm = gmb = 0 the chain is k equal conductances: gds / k, and each noise current reaches the drain
    as 1 / k of itself."""
    r = gmid.reduce_stack(chain(4, 0.0, 0.0, 2e-9))
    assert r["gds"][0] == approx(0.5e-9) and r["gm"][0] == approx(0.0, abs=1e-20)
    assert r["sid"][0] == approx(4 * 1.0 / 16) and r["sfl"][0] == approx(4 * 2.0 / 16)
    assert r["cg"][0] == approx(4e-15)  # no internal node moves with the gate


def test_stack_of_two_is_a_cascode():
    """Lower element a, upper b, bulk effect off, drain held:
        a: i = gm_a vg + gds_a v1,   b: i = gm_b (vg - v1) - gds_b v1 (+ gds_b vd for gds),
    so gds = gds_a gds_b / (gds_a + gm_b + gds_b) and gm = gm_a + gds_a (gm_b - gm_a) / (gds_a + gm_b + gds_b)."""
    gm_a, gds_a, gm_b, gds_b = 3e-9, 8e-9, 4e-9, 1e-10
    el = chain(2, 0.0, 0.0, 0.0)
    el["gm"], el["gds"] = np.array([[gm_a, gm_b]]), np.array([[gds_a, gds_b]])
    r = gmid.reduce_stack(el)
    total = gds_a + gm_b + gds_b
    assert r["gds"][0] == approx(gds_a * gds_b / total)
    assert r["gm"][0] == approx(gm_a + gds_a * (gm_b - gm_a) / total)


# --- the table look-ups on a table written here -------------------------------------------------------

I0, N = 1e-7, 1.3


def exponential_table(folder):
    """Weak inversion: id = I0 exp(Vgs / (n U_T)) (1 - exp(-Vds / U_T)), W = 1 um, L = 2 um."""
    vgs, vds, vsb = np.arange(0, 0.6001, 0.005), np.array(gmid.VDS), np.array(gmid.VSB)
    g, d = np.meshgrid(vgs, vds, indexing="xy")
    ident = I0 * np.exp(g / (N * UT_27C)) * (1 - np.exp(-d / UT_27C))
    fields = {"id": ident, "gm": ident / (N * UT_27C), "gmb": ident * 0.1, "cg": np.full_like(ident, 2e-15),
              "cgdo": np.full_like(ident, 1e-16), "cjd": np.full_like(ident, 3e-16),
              "gds": I0 * np.exp(g / (N * UT_27C)) * np.exp(-d / UT_27C) / UT_27C,
              "sid": 2 * size.Q_E * ident, "sfl": ident ** 2 * 1e-6}
    (folder / "tt").mkdir()
    np.savez(folder / "tt" / "nmos_w1_l2.npz", vgs=vgs, vds=vds, vsb=vsb, w=1.0, l=2.0, count=1,
             **{f: np.broadcast_to(v, (len(vsb),) + v.shape) for f, v in fields.items()})


@pytest.fixture
def tables(tmp_path, monkeypatch):
    exponential_table(tmp_path)
    monkeypatch.setattr(size, "TABLES", tmp_path)
    size.table.cache_clear()
    yield Corner("tt", "tt", 1.2, 27)
    size.table.cache_clear()


def test_lookups_follow_the_exponential(tables):
    dev, c = size.Dev("nmos", 3, 2), tables  # W 3 um: three of the table's device
    i = 3 * I0 * math.exp(0.3 / (N * UT_27C)) * (1 - math.exp(-0.4 / UT_27C))
    assert size.current(dev, c, 0.3, 0.4) == approx(i, rel=1e-3)
    assert size.vgs_for(dev, c, i, 0.4) == approx(0.3, abs=1e-4)
    o = size.op(dev, c, i, 0.4)
    assert size.slope(o, c) == approx(N, rel=1e-3)
    assert o["cg"] == approx(6e-15) and o["sid"] == approx(2 * size.Q_E * i, rel=1e-3)


def test_diode_sits_where_vds_equals_vgs(tables):
    dev, c = size.Dev("nmos", 1, 2), tables
    v = size.diode(dev, c, 1e-5)  # near 0.15 V, where the cells' diodes sit
    assert v == approx(0.15, abs=0.02)
    assert I0 * math.exp(v / (N * UT_27C)) * (1 - math.exp(-v / UT_27C)) == approx(1e-5, rel=2e-3)


def test_missing_tables_name_make_tables(tmp_path, monkeypatch):
    monkeypatch.setattr(size, "TABLES", tmp_path)
    size.table.cache_clear()
    with pytest.raises(size.TablesMissing, match="make tables"):
        size.current(size.Dev("nmos", 1, 2), Corner("tt", "tt", 1.2, 27), 0.3, 0.4)
    size.table.cache_clear()


# --- the raw reader ---------------------------------------------------------------------------------

def test_read_raw_two_plots(tmp_path):
    def plot(values):
        head = ("Title: t\nPlotname: DC transfer characteristic\nFlags: real\nNo. Variables: 2\n"
                f"No. Points: {len(values)}\nVariables:\n\t0\tv(v-sweep)\tvoltage\n\t1\ti(@n.x1[ids])\tcurrent\n"
                "Binary:\n")
        return head.encode() + np.array(values, "<f8").tobytes()
    path = tmp_path / "sweep.raw"
    path.write_bytes(plot([[0.0, 1.0], [0.5, 2.0]]) + plot([[0.0, 3.0]]))
    plots = gmid.read_raw(path)
    assert len(plots) == 2
    assert list(plots[0]["@n.x1[ids]"]) == [1.0, 2.0] and list(plots[1]["v-sweep"]) == [0.0]
