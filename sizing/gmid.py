"""gm/ID tables of sg13_lv_nmos, sg13_lv_pmos and sg13_hv_nmos from DC sweeps of the kit's models at the locked
corners (the lv devices from cornerMOSlv.lib, sg13_hv_nmos from cornerMOShv.lib, both at mos_tt, mos_ss, mos_ff).

Each table holds, on a grid of |Vgs| x |Vds| x |Vsb|, a device's drain current and the small-signal figures the
sizing needs: gm, gmb, gds, the gate capacitance (PSP's cgg plus both overlaps, and for the devices swept as drawn
the gate-bulk overlap, measured by an AC run: `overlap_deck`), the gate-drain overlap, the drain junction
capacitance, the drain current noise (thermal sid and flicker sfl at 1 Hz, both A^2/Hz) and the gate's
tunnelling current ig (PSP's igs + igd + igb: the bias's large NMOS arrays lose about 1% of their current
to it, which the channel current alone would not show).
The Vds axis lets sizing/size.py read each device at the Vds its circuit leaves it (a mirror diode near 0.2 V,
its copy at 0.4 V, a bias copy near 0.3 V). Single sg13_lv devices are swept at W = 1 um, narrow ones as drawn;
sg13_hv_nmos only as the OTAs' mirrors draw it (architecture.md, "Revision after the drawn core"); the lv NMOS
stacks that remain (buf's mirror and stage-2 device, bias's unit and cascode) are swept as the cells draw them
(series chains of L = 0.13 um elements, and bias's unit of two L = 100 um elements) and reduced here to one
device (`reduce_stack`).

    python3 -m sizing.gmid      writes build/tables/<corner>/<key>.npz; runs under build/tables/runs/<corner>
"""

import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from notch.spice import ROOT, Setting, corners

TABLES = ROOT / "build/tables"
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "hv_nmos": "sg13_hv_nmos"}  # kind: the kit's subcircuit
LENGTHS = {"nmos": (0.13, 2, 4, 20, 40), "pmos": (0.13, 2, 4, 20, 40), "hv_nmos": ()}
# um, at W = 1 um: the lengths the cells draw (0.13 um for the switches, stacks and cascodes; 2 and 4 um the buffer's;
# 20 um the trim and ota tail units; 40 um the pairs). sg13_hv_nmos has no W = 1 um sweeps: only the mirrors use it.
AS_DRAWN = {"pmos": ((0.3, 200),),            # (W, L) um swept as drawn, not scaled from W = 1 um: bias's vbp3 diode
                                              # units and ota_d's tail, where narrow-width effects would go unseen
            "hv_nmos": ((3.2, 12.6),          # ota's mirror (g1, g2), one device a side
                        (1.2, 4.8))}          # ota_d's mirror (g3); each as drawn, so its edges (gate-bulk overlap,
                                              # width) are its own
STACKS = {  # key: (elements in series, element W um, element L um, the Vsb axis); bulk at a fixed Vsb below the
            # bottom source. The OTAs' mirrors are single sg13_hv_nmos devices now; buf's and bias's stacks remain.
    "nstk32_w4": (32, 4.0, 0.13, (0.0,)),     # buf's mirror: four bufstk8 in series
    "nstk8_w4": (8, 4.0, 0.13, (0.0,)),       # buf's stage-2 device: one bufstk8 (the cell puts two in parallel)
    "nstk2_w1_l100": (2, 1.0, 100, (0.0,)),   # bias's NMOS unit (nunit): two W 1 um L 100 um in series, bulk on vss
    "nstk4_w1": (4, 1.0, 0.13, None),         # bias's cascode (ncas) per um of W; its source sits above vss (VSB)
}


def stack_key(k, w, l=0.13):
    return f"nstk{k}_w{w:g}" + ("" if l == 0.13 else f"_l{l:g}")


VGS = np.round(np.arange(0, 1.2 + 1e-9, 0.005), 3)
VDS = (0.005, 0.0125, 0.025, 0.05, 0.075, 0.1, 0.125, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 0.8,
       0.9, 1.0, 1.1, 1.2, 1.3)  # fine below 0.15 V, where the current still rises with Vds in weak inversion
VSB = (0.0, 0.2, 0.4, 0.6)  # reverse body bias: bias's cascodes sit 0.2 to 0.6 V above vss (the pairs' wells are on
                            # their tails now, Vsb = 0)
OP = ("ids", "gm", "gmb", "gds", "cgg", "cgs", "cgd", "cgsol", "cgdol", "cjd", "sid", "sfl", "igs", "igd", "igb")


def single_key(kind, w, l):
    return f"{kind}_w{w:g}_l{l:g}"


def singles(kind):
    return [(1.0, l) for l in LENGTHS[kind]] + list(AS_DRAWN.get(kind, ()))


def vector(inst, kind, field):
    """An OP vector of the kit's PSP instance inside the subcircuit instance inst (N<model> in the model's lib)."""
    return f"@n.{inst}.n{MODELS[kind]}[{field}]"


def saves(inst, kind):
    return ".save " + " ".join(vector(inst, kind, f) for f in OP)  # one line a device: ngspice drops very long lines


def sweeps(polarity, biases):
    """Control lines: one |Vgs| sweep at each (vds, vsb), all appended to one binary raw file."""
    lines = ["set filetype=binary", "set appendwrite"]
    for vds, vsb in biases:
        lines += [f"alter vd dc={polarity * vds}", f"alter vb dc={-polarity * vsb}",
                  f"dc vg 0 {polarity * VGS[-1]} {polarity * 0.005}", "write sweep.raw"]
    return lines


def single_deck(kind):
    """Every single device on shared terminals; each reports through its own OP vectors."""
    polarity = -1 if kind == "pmos" else 1
    devices = [f"x{i} d g 0 b {MODELS[kind]} w={w}u l={l}u" for i, (w, l) in enumerate(singles(kind))]
    control = sweeps(polarity, [(vds, vsb) for vsb in VSB for vds in VDS])
    return "\n".join(["vg g 0 0", "vd d 0 0", "vb b 0 0", *devices,
                      *[saves(f"x{i}", kind) for i in range(len(devices))], ".control", *control, ".endc"])


F_OVERLAP = 1e3  # Hz, the AC run of overlap_deck


def overlap_deck(kind):
    """The gate-bulk overlap of each device swept as drawn: its AC gate capacitance at 1 kHz less what the OP vectors
    report (cgg + cgsol + cgdol), printed as cgbo<i>. PSP's CGBOV (the kit's cgbovl, along the gate's two width
    edges, so it grows with L, not W) is not among the OP vectors; it is bias-independent (sg13_hv_nmos W 1.2 L 4.8 at
    ss 0 C: 1.232 fF at |Vgs| 0.1, 0.3, 0.6 and 1.0 V), so one bias serves, |Vgs| 0.3 V and |Vds| 0.4 V."""
    polarity = -1 if kind == "pmos" else 1
    lines, control = [f"vd d 0 {polarity * 0.4}", "vb b 0 0"], [f"ac lin 1 {F_OVERLAP:g} {F_OVERLAP:g}"]
    for i, (w, l) in enumerate(AS_DRAWN[kind]):  # the OP vectors hold the AC run's operating point
        lines += [f"vg{i} g{i} 0 dc {polarity * 0.3} ac 1", f"x{i} d g{i} 0 b {MODELS[kind]} w={w}u l={l}u"]
        reported = " + ".join(vector(f"x{i}", kind, f) for f in ("cgg", "cgsol", "cgdol"))
        # the gate current leaves vg's + terminal: i(vg) = -j w C v
        control += [f"let cgbo{i} = -imag(i(vg{i})) / (2 * pi * {F_OVERLAP:g}) - ({reported})", f"print cgbo{i}"]
    return "\n".join([*lines, ".control", *control, ".endc"])


def stack_vsb(key):
    return STACKS[key][3] or VSB


def stack_instances(key):
    k, w, l, _ = STACKS[key]
    nodes = ["0"] + [f"{key}_{j}" for j in range(1, k)] + ["d"]
    return [(f"x{key}_e{j}", f"x{key}_e{j} {nodes[j + 1]} g {nodes[j]} b sg13_lv_nmos w={w}u l={l}u")
            for j in range(k)]  # element 0 at the source, element k-1 at the drain


def stack_deck(key):
    lines = ["vg g 0 0", "vd d 0 0", "vb b 0 0"]
    for inst, line in stack_instances(key):
        lines += [line, saves(inst, "nmos")]
    control = sweeps(1, [(vds, vsb) for vsb in stack_vsb(key) for vds in VDS])
    return "\n".join([*lines, ".control", *control, ".endc"])


def read_raw(path):
    """The plots of an ngspice binary raw file (real data), in order: a list of {name: array}."""
    data, plots, at = path.read_bytes(), [], 0
    while (end := data.find(b"Binary:\n", at)) >= 0:
        head = data[at:end].decode()
        nvars = int(re.search(r"No. Variables:\s*(\d+)", head)[1])
        npoints = int(re.search(r"No. Points:\s*(\d+)", head)[1])
        names = [line.split()[1] for line in head.split("Variables:\n")[1].splitlines()[:nvars]]
        start = end + len(b"Binary:\n")
        values = np.frombuffer(data, "<f8", nvars * npoints, start).reshape(npoints, nvars)
        plots.append({re.sub(r"^[iv]\((.*)\)$", r"\1", n).lower(): values[:, i] for i, n in enumerate(names)})
        at = start + 8 * nvars * npoints
    return plots


def grid(plots, name, shape):
    """One OP vector over all sweeps, shaped (vsb, vds, vgs)."""
    return np.stack([p[name] for p in plots]).reshape(shape)


def reduce_stack(el):
    """A series chain of k elements as one device: small-signal solve of the chain at every grid point.

    Element j (source node v_j, drain node v_j+1, gate v_g, bulk held) carries
        i = gm_j (v_g - v_j) - gmb_j v_j + gds_j (v_j+1 - v_j) + n_j,
    the same i in every element, v_0 = 0 (source). Unknowns i, v_1 .. v_k-1. The right-hand sides give gm
    (v_g = 1), gds (v_k = 1) and, one for each element, the weight a_j by which its noise current n_j reaches
    the drain. The gate capacitance takes off the charge that the internal nodes return as they follow the gate.
    """
    gm, gmb, gds = el["gm"], el["gmb"], el["gds"]  # (points, k)
    npts, k = gm.shape
    a = np.zeros((npts, k, k))
    a[:, :, 0] = 1.0  # i
    for j in range(k):
        if j > 0:
            a[:, j, j] = gm[:, j] + gmb[:, j] + gds[:, j]  # v_j, the element's source
        if j < k - 1:
            a[:, j, j + 1] = -gds[:, j]  # v_j+1, its drain (the stack's drain is held for gm and noise)
    rhs = np.zeros((npts, k, k + 2))
    rhs[:, :, 0] = gm  # v_g = 1
    rhs[:, k - 1, 1] = gds[:, k - 1]  # v_k = 1
    rhs[:, :, 2:] = np.eye(k)  # n_j = 1, one column each
    x = np.linalg.solve(a, rhs)
    v_follow = np.concatenate([np.zeros((npts, 1)), x[:, 1:, 0], np.zeros((npts, 1))], axis=1)  # v_j per volt on g
    weight = x[:, 0, 2:]
    cg = (el["cgg"] + el["cgsol"] + el["cgdol"]).sum(1) - ((el["cgs"] + el["cgsol"]) * v_follow[:, :-1]).sum(1) \
        - ((el["cgd"] + el["cgdol"]) * v_follow[:, 1:]).sum(1)
    return {"id": el["ids"][:, -1], "gm": x[:, 0, 0], "gds": x[:, 0, 1], "gmb": np.zeros(npts), "cg": cg,
            "cgdo": el["cgdol"][:, -1], "cjd": el["cjd"][:, -1], "sid": (weight ** 2 * el["sid"]).sum(1),
            "sfl": (weight ** 2 * el["sfl"]).sum(1), "ig": (el["igs"] + el["igd"] + el["igb"]).sum(1)}


def save(corner, key, fields, w, l, count, vsb, cgbo=0.0):
    folder = TABLES / corner
    folder.mkdir(parents=True, exist_ok=True)
    shape = (len(vsb), len(VDS), len(VGS))
    np.savez_compressed(folder / f"{key}.npz", vgs=VGS, vds=np.array(VDS), vsb=np.array(vsb), w=w, l=l,
                        count=count, cgbo=cgbo,  # the gate-bulk overlap inside cg (overlap_deck), 0 where not measured
                        **{f: np.abs(np.reshape(v, shape)) if f == "id" else np.reshape(v, shape)
                           for f, v in fields.items()})


def build(corner):
    setting = Setting.from_environment(corner, folder=TABLES / "runs" / corner)
    raw = setting.folder / "sweep.raw"
    for kind in MODELS:  # the header loads cornerMOSlv.lib and cornerMOShv.lib at the corner's mos_<process>
        raw.unlink(missing_ok=True)
        setting.run(kind, single_deck(kind))
        plots, shape = read_raw(raw), (len(VSB), len(VDS), len(VGS))
        drawn = AS_DRAWN.get(kind, ())
        values = setting.run(f"{kind}_overlap", overlap_deck(kind)) if drawn else {}
        for i, (w, l) in enumerate(singles(kind)):
            op = {f: grid(plots, vector(f"x{i}", kind, f), shape) for f in OP}
            # cgg excludes the overlaps: an AC run of the gate current at one bias matched cgg + cgsol + cgdol for
            # sg13_lv_nmos, whose gate-bulk overlap (cgbovl) is nil. The devices swept as drawn take their measured
            # gate-bulk overlap on top (overlap_deck): sg13_hv_nmos's is 1.2 fF of 8.1 fF at W 1.2 L 4.8 and 3.2 fF of
            # 49 fF at W 3.2 L 12.6 (ss 0 C, weak inversion). The W = 1 um sweeps go without it: it scales with L,
            # not with the W that sizing/size.py scales them by (sg13_lv_pmos's is 0.02 fF per um of L).
            j = i - (len(singles(kind)) - len(drawn))
            cgbo = values[f"cgbo{j}"] if j >= 0 else 0.0
            fields = {"id": op["ids"], "gm": op["gm"], "gmb": op["gmb"], "gds": op["gds"],
                      "cg": op["cgg"] + op["cgsol"] + op["cgdol"] + cgbo, "cgdo": op["cgdol"], "cjd": op["cjd"],
                      "sid": op["sid"], "sfl": op["sfl"], "ig": op["igs"] + op["igd"] + op["igb"]}
            save(corner, single_key(kind, w, l), fields, w, l, 1, VSB, cgbo=cgbo)
    for key, (k, w, l, _) in STACKS.items():  # one run a stack keeps each run to a few seconds
        raw.unlink(missing_ok=True)
        setting.run(key, stack_deck(key))
        plots = read_raw(raw)
        names = [inst for inst, _ in stack_instances(key)]
        el = {f: np.stack([np.concatenate([p[vector(n, "nmos", f)] for p in plots]) for n in names], axis=1)
              for f in OP}
        save(corner, key, reduce_stack(el), w, l * k, k, stack_vsb(key))
    raw.unlink()  # the sweeps (up to 20 MB a run) are all in the tables now


def timed_build(corner):
    start = time.monotonic()
    build(corner)
    return f"{corner}: tables in {TABLES / corner} ({time.monotonic() - start:.1f} s)"


def main():
    # One process a corner: each runs its own ngspice (one thread) in its own run folder.
    with ProcessPoolExecutor(max_workers=len(corners())) as pool:
        for line in pool.map(timed_build, corners()):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
