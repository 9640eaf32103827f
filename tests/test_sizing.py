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
    """{name: (ports, {param: default}, [(instance, nodes, model, {param: text})])} of every .subckt in cells/*.sp."""
    found, body = {}, None
    for path in sorted(CELLS.glob("*.sp")):
        for line in path.read_text().splitlines():
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                body = []
                found[words[1]] = ([w for w in words[2:] if "=" not in w],
                                   dict(w.split("=", 1) for w in words[2:] if "=" in w), body)
            elif words[0].lower() == ".ends":
                body = None
            elif body is not None and words[0][0].lower() == "x":
                nodes = [w for w in words[1:] if "=" not in w]
                body.append((words[0], nodes[:-1], nodes[-1], dict(w.split("=", 1) for w in words[1:] if "=" in w)))
    return found


def um(text):
    """'0.13u' -> 0.13"""
    assert re.fullmatch(r"\d*\.?\d+u", text), text
    return float(text[:-1])


def shape(cells, model, params, nodes):
    """(w, l, parallel units, elements in series) of one instance of model, its terminals d g s b = nodes.

    A subcircuit's devices are either all between its d and s (parallel units, counted) or a chain from s to d
    (series elements, counted); every element has one W and L. The kit's devices (sg13_lv_*, sg13_hv_nmos) end it."""
    if model.startswith(("sg13_lv_", "sg13_hv_")):
        return um(params["w"]), um(params["l"]), int(params.get("m", 1)), 1
    ports, defaults, body = cells[model]
    inner = {**defaults, **params}
    d, s = ports[0], ports[2]
    parts = [(shape(cells, sub, {k: inner[v[1:-1]] if v.startswith("{") else v for k, v in p.items()}, n), n)
             for _, n, sub, p in body]
    assert len({(w, l) for (w, l, _, _), _ in parts}) == 1, f"{model}: elements of different sizes"
    w, l = parts[0][0][:2]
    if all(n[0] == d and n[2] == s for _, n in parts):
        assert len({series for (_, _, _, series), _ in parts}) == 1, f"{model}: parallel parts of different stacks"
        return w, l, sum(m for (_, _, m, _), _ in parts), parts[0][0][3]
    chain, node = [], s  # series: follow the chain from s up to d
    while node != d:
        step = [(sh, n) for sh, n in parts if n[2] == node]
        assert len(step) == 1, f"{model}: not a chain at {node}"
        chain.append(step[0][0])
        node = step[0][1][0]
    assert len(chain) == len(parts) and len({m for _, _, m, _ in chain}) == 1, f"{model}: not one chain"
    return w, l, chain[0][2], sum(series for _, _, _, series in chain)


def drawn(cells, cell, instance):
    """(w, l, parallel units, elements in series) of one instance of a cell."""
    _, nodes, model, params = {row[0]: row for row in cells[cell][2]}[instance]
    return shape(cells, model, params, nodes)


def groups(cells, cell):
    """{(drain, gate, source): (w, l, parallel units summed, elements in series)}: a cell's devices grouped by
    their terminals, so that an array drawn as several instances is counted as one."""
    out = {}
    for name, nodes, model, params in cells[cell][2]:
        w, l, m, series = shape(cells, model, params, nodes)
        key = tuple(nodes[:3])
        if key in out:
            assert out[key][:2] == (w, l) and out[key][3] == series, f"{cell}: {name} differs from its group {key}"
            m += out[key][2]
        out[key] = (w, l, m, series)
    return out


@pytest.mark.parametrize("cell", ["ota", "ota_d", "buf"])
def test_chosen_sizes_are_the_cells(cell):
    cells = subckts()
    chosen = size.chosen()[cell]
    assert set(chosen) == {row[0] for row in cells[cell][2]}, "every device of the cell, no other"
    assert {name: drawn(cells, cell, name) for name in chosen} == chosen


def test_ota_mirrors_are_single_hv_devices():
    """Both OTAs' mirrors are one sg13_hv_nmos a side (architecture.md, "Revision after the drawn core"), the sizes
    the script sizes and the tables sweep as drawn."""
    cells = subckts()
    for cell, dev in (("ota", size.MIRROR), ("ota_d", size.MIRROR_D)):
        rows = {row[0]: row for row in cells[cell][2]}
        for name in ("xm3", "xm4"):
            assert rows[name][2] == "sg13_hv_nmos", (cell, name)
            assert drawn(cells, cell, name) == (dev.w, dev.l, 1, 1)
        assert dev.kind == "hv_nmos" and (dev.w, dev.l) in gmid.AS_DRAWN["hv_nmos"]
        assert dev.key == gmid.single_key("hv_nmos", dev.w, dev.l) and dev.scale == 1
    assert (size.MIRROR.w, size.MIRROR.l) == (3.2, 12.6) and (size.MIRROR_D.w, size.MIRROR_D.l) == (1.2, 4.8)


def test_stack_tables_are_the_stacks_in_use():
    """The lv stack tables left are exactly those the sizing reads: buf's mirror and stage-2 device, bias's unit and
    cascode (the OTAs' mirrors are single hv devices, so their stacks' tables are gone)."""
    used = {dev.key for dev in (size.BUF_MIRROR, size.BUF_CS, size.NUNIT, size.CAS)}
    assert used == set(gmid.STACKS)
    assert "nstk64_w0.5" not in gmid.STACKS and "nstk48_w0.15" not in gmid.STACKS


def test_bias_arrays_are_the_cells():
    """bias: every group of devices on the same drain, gate and source, with its units counted (nunit, ncas,
    punit4/8, ptail4, pg3u4/8 read through), against the script's counts."""
    chosen, found = size.chosen()["bias"], groups(subckts(), "bias")
    assert set(found) == set(chosen), "every device group of the cell, no other"
    for nodes, value in chosen.items():
        assert found[nodes] == approx(value), nodes


def test_bias_counts():
    """The counts that set the ratios, read from the cell: mid code gives I_t = iptat, g3's branch 8 of I_t's 9 units
    with 1 always on, and the tails' units the same devices as the diodes'."""
    found = groups(subckts(), "bias")
    assert found[("dref", "dref", "vdd")][2] == size.TRIM_REF == 64
    assert found[("nt", "dref", "vdd")][2] + found[("d4", "dref", "vdd")][2] == size.TRIM_REF
    assert [found[(f"d{b}", "dref", "vdd")][2] for b in range(5)] == list(size.TRIM_BITS)
    assert found[("nt", "nt", "vss")][2] == found[("cp", "nt", "vss")][2] == size.NT_UNITS
    assert (found[("c3a", "nt", "vss")][2], found[("c3b", "nt", "vss")][2]) == size.G3_UNITS
    assert found[("vbp", "vbp", "vdd")] == (size.TAIL.w, size.TAIL.l, size.VBP_UNITS, 1)
    assert found[("vbp3", "vbp3", "vdd")] == (size.TAIL_D.w, size.TAIL_D.l, size.VBP3_UNITS, 1)
    cells = subckts()
    assert drawn(cells, "ota", "xmt")[:2] == (size.TAIL.w, size.TAIL.l)
    assert drawn(cells, "ota_d", "xmt")[:2] == (size.TAIL_D.w, size.TAIL_D.l)
    # cascodes at one density: W in proportion to the units under them
    for drain, gate, source in (("vbp", "ibias", "cp"), ("vbp3", "ibias", "c3a"), ("vbp3", "ibias", "c3b"), ("vdd", "tm", "c3b")):
        units = found[(source, "nt", "vss")][2]  # the steering pair's two cascodes at c3b alike
        assert found[(drain, gate, source)][0] == approx(size.CAS_W * units / size.NT_UNITS)


def test_shape_reads_chains_and_arrays():
    cells = subckts()
    assert shape(cells, "nunit", {}, ["d", "g", "s", "b"]) == (1, 100, 1, 2)
    assert shape(cells, "nunit9", {}, ["d", "g", "s", "b"]) == (1, 100, 9, 2)
    assert shape(cells, "ncas", {"w": "3.5u"}, ["d", "g", "s", "b"]) == (3.5, 0.13, 1, 4)
    assert shape(cells, "ncas", {}, ["d", "g", "s", "b"]) == (0.5, 0.13, 1, 4)  # the subcircuit's default
    assert shape(cells, "pg3u8", {}, ["d", "g", "s", "b"]) == (0.3, 200, 8, 1)
    assert shape(cells, "bufstk8", {}, ["d", "g", "s", "b"]) == (4, 0.13, 1, 8)
    assert shape(cells, "sg13_hv_nmos", {"w": "3.2u", "l": "12.6u"}, ["d", "g", "s", "b"]) == (3.2, 12.6, 1, 1)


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
    assert size.sigma_vt(size.PAIR) == approx(2.2e-3 / math.sqrt(80))
    assert size.sigma_vt(size.MIRROR) == approx(7.0e-3 / math.sqrt(3.2 * 12.6))  # sg13_hv_nmos: 1.10 mV
    assert size.sigma_vt(size.MIRROR_D) == approx(7.0e-3 / math.sqrt(1.2 * 4.8))
    assert size.sigma_vt(size.BUF_MIRROR) == approx(3.9e-3 / math.sqrt(32 * 4 * 0.13))  # elements' over sqrt(32)
    assert size.sigma_vt(size.NUNIT.units(4)) == approx(3.9e-3 / math.sqrt(4 * 200))


def test_width_error():
    """The kit draws W with sigma 4 nm an instance: dw / W, averaged over the separate elements."""
    assert size.sigma_width(size.TAIL_D) == approx(4e-3 / 0.3)
    assert size.sigma_width(size.TAIL.units(34)) == approx(4e-3 / 2 / math.sqrt(34))
    assert size.sigma_width(size.NUNIT) == approx(4e-3 / math.sqrt(2))
    beta = size.sigma_beta(size.TAIL_D)
    assert beta == approx(math.sqrt(0.0033 ** 2 / 60 + (4e-3 / 0.3) ** 2 + (2e-3 / 200) ** 2))


def test_hv_mismatch_is_the_kits():
    """sg13g2_moshv_mismatch.lib: delvto 7 mV um, factuo 0.005 um, dw and dl 3 nm each."""
    beta = size.sigma_beta(size.MIRROR)
    assert beta == approx(math.sqrt(0.005 ** 2 / (3.2 * 12.6) + (3e-3 / 3.2) ** 2 + (3e-3 / 12.6) ** 2))
    assert size.sigma_width(size.MIRROR_D) == approx(3e-3 / 1.2)


def test_mirror_ratio_and_area():
    """sigma(eps) = sqrt(2) sigma(dVth) gm/ID (and dbeta / beta): at ota's gm/ID near 28 /V (tt) the 40 um2 mirror
    gives about 4.4 %, and 3.5 % needs about 63 um2 a side."""
    n = 1 / (28.1 * UT_27C)
    c = Corner("tt", "tt", 1.2, 27)
    eps = size.sigma_copy(size.MIRROR, size.MIRROR, n, c)
    assert eps == approx(math.sqrt(2) * math.hypot(7.0e-3 / math.sqrt(40.32) * 28.1, size.sigma_beta(size.MIRROR)))
    assert eps == approx(0.0438, abs=0.0005)
    assert size.area_for_eps(size.MIRROR, 0.035, 28.1) == approx(2 * (7.0e-3 * 28.1 / 0.035) ** 2)
    assert size.area_for_eps(size.MIRROR, 0.035, 28.1) == approx(63.2, abs=0.1)
    assert size.area_for_eps(size.MIRROR, eps, 28.1) == approx(40.32, rel=0.01)  # the beta term is under 1 %


def test_mirror_node_wiring():
    """d1's wiring: the pair's drain column (4.8 fF) and the mirror's runs at a 0.26 um Metal1 line's 88 aF/um."""
    assert size.M1_PER_UM == approx(88.3e-18, abs=0.1e-18)
    assert size.WIRE == approx(4.8e-15 + 40 * size.M1_PER_UM)
    assert size.WIRE_D == approx(4.8e-15 + 8 * size.M1_PER_UM)
    ota, ota_d = size.otas()["ota"], size.otas()["ota_d"]
    assert (ota.node_budget, ota.eps_budget, ota.wire) == (0.15e-12, 0.035, size.WIRE)
    assert (ota_d.node_budget, ota_d.eps_budget, ota_d.wire) == (20e-15, 0.085, size.WIRE_D)


def test_test_mode_branch():
    """ota_d's test-mode branch: 1/8 of its 0.26 nA tail, halved, about 15 pA; the off current may take a tenth."""
    assert size.BRANCH_TEST == approx(0.26e-9 / 8 / 2, rel=0.1)
    assert size.G3_UNITS[0] / sum(size.G3_UNITS) == 1 / 8


def test_cc_value():
    assert size.cc_value() == approx(1.5e-15 * 35 ** 2 + 40e-18 * 140)


# --- the stack reduction ----------------------------------------------------------------------------

def chain(k, gm, gmb, gds, sid=1.0, sfl=2.0, cap=1e-15):
    one = {"gm": gm, "gmb": gmb, "gds": gds, "ids": 1e-9, "sid": sid, "sfl": sfl, "cgg": cap, "cgs": 0.0,
           "cgd": 0.0, "cgsol": 0.0, "cgdol": 0.0, "cjd": 0.0, "igs": 0.0, "igd": 0.0, "igb": 0.0}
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


def test_mirror_eps_at_the_diode(tables):
    """mirror_eps reads gm/ID at the diode (Vds = Vgs): in the exponential table 1 / (n U_T) at any current."""
    dev, c = size.Dev("nmos", 1, 2), tables
    eps = size.mirror_eps(dev, c, 1e-6)
    assert eps == approx(math.sqrt(2) * math.hypot(3.9e-3 / math.sqrt(2) / (N * UT_27C), size.sigma_beta(dev)),
                         rel=2e-3)


def test_off_current_at_zero_vgs(tables):
    dev, c = size.Dev("nmos", 3, 2), tables
    assert size.current(dev, c, 0.0, 0.4) == approx(3 * I0 * (1 - math.exp(-0.4 / UT_27C)), rel=1e-3)


# --- the decks of gmid -----------------------------------------------------------------------------

def test_hv_deck_sweeps_the_mirrors_as_drawn():
    deck = gmid.single_deck("hv_nmos")
    assert "x0 d g 0 b sg13_hv_nmos w=3.2u l=12.6u" in deck and "x1 d g 0 b sg13_hv_nmos w=1.2u l=4.8u" in deck
    assert "sg13_lv" not in deck and "dc vg 0 1.2 0.005" in deck  # NMOS polarity: gate swept upwards
    assert gmid.vector("x1", "hv_nmos", "cgg") == "@n.x1.nsg13_hv_nmos[cgg]"
    assert gmid.vector("x1", "pmos", "ids") == "@n.x1.nsg13_lv_pmos[ids]"
    assert gmid.singles("hv_nmos") == [(3.2, 12.6), (1.2, 4.8)]
    assert len(gmid.singles("nmos")) == len(gmid.LENGTHS["nmos"])
    assert gmid.singles("pmos")[-1] == (0.3, 200)


def test_overlap_deck_measures_each_drawn_device():
    """One AC run: each device swept as drawn on its own gate source, its gate-bulk overlap printed as cgbo<i> (the AC
    gate capacitance less cgg + cgsol + cgdol)."""
    deck = gmid.overlap_deck("hv_nmos")
    assert "vg0 g0 0 dc 0.3 ac 1" in deck and "x1 d g1 0 b sg13_hv_nmos w=1.2u l=4.8u" in deck
    assert "ac lin 1 1000 1000" in deck and "print cgbo0" in deck and "print cgbo1" in deck
    assert "-imag(i(vg1)) / (2 * pi * 1000) - (@n.x1.nsg13_hv_nmos[cgg]" in deck
    assert "vg0 g0 0 dc -0.3 ac 1" in gmid.overlap_deck("pmos")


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
