"""The Verilog-A model's parameters from block runs at the bench's corner, and the model's own runs
(specification.md: "A Verilog-A model compiled with OpenVAF takes OTA transconductance, output conductance,
offset, mismatch sigmas and capacitor values from block runs at the same corner").

model/notch.va is the biquad's equations with tanh-limited transconductors. Its parameters come from three kinds
of run, each made in the bench's own folder with the netlist in use (the extracted cells under signoff):

- nominal(): one run of the blocks at one code, their gates on ideal sources at the bias's levels that tails()
  found at that code (with the bias instances in the same deck the operating point fell back at slow_cold). One ota
  and one ota_d with their outputs held at vcm and their differential input swept over +-0.3 V (ota_d at vbp3 in
  both modes): Vos where the output current crosses zero and Gm its slope there (a cubic through the points within
  30 mV), VL = I_sat / Gm; go from the held output's AC admittance. The nets as the top level wires them, each held
  by an AC source with C1 and C2 left out: n1 (g1's output and g2's input) and y (g1's inverting input, g2's and
  g3's outputs, tmsw with g3 damping, the buffer's input); the parasitic capacitance on each is Im(Y) / w at 60 Hz,
  and n1's conductance is the model's go1. The buffer in unity gain into the ADC's 2 pF: its offset and -3 dB
  frequency. The capacitor arrays that cells/notch.sp holds between n1 and vcm (C1) and between y and vin (C2),
  read from that file and measured by AC at the corner.
- tails(): one run of bias at every code asked, in normal and in test mode, with copies of ota's and ota_d's tail
  devices (read from the netlist in use) on vbp, vbp3 and test mode's vbp3, and on vbp and vbp3 1 mV higher: each
  code's output levels and tail currents, and d ln I / dV of the tails. In weak inversion Gm = I_tail / VL with
  VL = 2 n U_T, and go follows I_tail, so at_codes() scales the nominal run's Gm and go by each code's tail current
  over the nominal code's.
- sigmas(): mismatch runs (the kit's *_mismatch sections) of ten separate instances of one block each, each run
  with a seed of its own, N instances of each block in all: ota and ota_d (normal mode) at the nominal run's gate
  voltages (Gm and Vos from a +-30 mV sweep); bias at the code (its output voltages, turned into tail current
  errors by the measured d ln I / dV); the buffer in unity gain (its offset); and the capacitor arrays, N of each
  in one run. Their spreads are the sigmas that model_yield draws from.

No figure is typed in and nothing is kept between benches: each model bench calls these itself.
"""

import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from notch import fixture
from notch.fixture import VCM, pins, set_code
from notch.spice import ROOT, OperatingPointError, SpiceError, read_raw  # noqa: F401 (read_raw: model.read_raw)

SWEEP, STEP = 0.3, 0.01   # V: the OTAs' differential input, swept over +-SWEEP, where the tail current has all gone
                           # one way (about 4.6 VL)
F_CP = 60.0        # Hz: where the nets' parasitic capacitance is read
SEED = 7          # the mismatch block run's seed (fixed)
DELTA_VBP = 1e-3  # V: the step on a tail's gate for d ln I / dV


# ---- the capacitor arrays of cells/notch.sp ---------------------------------------------------------------------

def capacitors(path=ROOT / "cells/notch.sp"):
    """The capacitor lines of the notch subcircuit, grouped by their unordered pair of nets: {(a, b): [(name,
    rest-of-line), ...]}. cap_cmim instances (x... a b cap_cmim ...) and plain capacitors (c... a b value)."""
    text = Path(path).read_text()
    block = re.search(r"^\.subckt\s+notch\s.*?^\.ends", text, flags=re.M | re.S | re.I)
    if not block:
        raise SpiceError(f"no subcircuit notch in {path}")
    groups = {}
    for line in block.group(0).splitlines():
        tokens = line.split(";")[0].split()
        if len(tokens) < 4:
            continue
        if tokens[0][0] in "xX" and tokens[3].lower() == "cap_cmim" or tokens[0][0] in "cC":
            groups.setdefault(frozenset(tokens[1:3]), []).append((tokens[0], " ".join(tokens[3:])))
    return groups


def cap_group(groups, a, b):
    try:
        return groups[frozenset((a, b))]
    except KeyError:
        raise SpiceError(f"cells/notch.sp has no capacitor between {a} and {b}") from None


def cap_lines(elements, prefix, plus, minus="0"):
    """The array's elements between nodes plus and minus, renamed with a prefix."""
    return "".join(f"{name[0]}{prefix}{name[1:]} {plus} {minus} {rest}\n" for name, rest in elements)


# cells/notch.sp's nets as the nominal deck's blocks carry them: n1 is g2's input gi (with g1's output held by vo,
# whose admittance the n1 fixture reads as g1's), the buffer's cc and out are the unity-gain buffer's bcc and bo.
# vbp, vbp3 and vbpb are ideal sources there, so capacitors on them change nothing and are left out.
WIRING_NETS = {"n1": "gi", "y": "y", "g3p": "g3p", "g3n": "g3n", "vcm": "vcm", "vss": "0", "cc": "bcc", "out": "bo"}
ARRAYS = ({"n1", "vcm"}, {"y", "vin"}, {"cc", "out"})


def wiring_lines(groups):
    """Every capacitor of cells/notch.sp other than C1, C2 and Cc, on the nominal deck's nets (WIRING_NETS)."""
    lines = ""
    for nets, elements in groups.items():
        if set(nets) in ARRAYS or not set(nets) <= set(WIRING_NETS):
            continue
        a, b = sorted(nets)
        lines += cap_lines(elements, "w", WIRING_NETS[a], WIRING_NETS[b])
    return lines


def tail_device(setting, cell):
    """(model, parameters) of the cell's tail device in the netlist in use (notch.fixture.tail_device)."""
    tokens = fixture.tail_device(setting, cell)
    return tokens[5], " ".join(tokens[6:])


# ---- the parameters -------------------------------------------------------------------------------------------

@dataclass
class Ota:
    gm: float   # S, at the tanh's centre
    vl: float   # V, I_tail / Gm
    vos: float  # V
    go: float   # S

    def scaled(self, ratio):
        return Ota(self.gm * ratio, self.vl, self.vos, self.go * ratio)


@dataclass
class Params:
    """The model's instance parameters at one code (model/notch.va), and the gate voltages they were taken at."""
    g1: Ota
    g3: Ota
    g3t: Ota
    c1: float
    c2: float
    cpy: float
    cpn1: float
    vosb: float
    fb: float
    vbp: float
    vbp3: float
    vbp3t: float
    vbpb: float
    go_n1: float  # S: n1's conductance, g1's output with g2's gate on it

    def instance(self, name, nodes, g1=None, g2=None, g3=None, c1=None, c2=None, source_r=None):
        """An ngspice line of the model (OSDI instances start with n, model card MODEL_CARD); g1, g2, g3, c1, c2
        replace the nominal ones (g2 is g1's cell). With source_r (ohm, e.g. notch.fixture.SOURCE_R) the instance's
        vin and vcm (the first two nodes) come each through a resistor of its own from the nodes named, as the
        transistors' fixture feeds them (design-review D6), so instances that share the bench's sources do not
        share a source impedance."""
        lines = ""
        if source_r is not None:
            vin, vcm, rest = nodes.split(maxsplit=2)
            lines = f"rsi{name} {vin} si{name} {source_r}\nrsc{name} {vcm} sc{name} {source_r}\n"
            nodes = f"si{name} sc{name} {rest}"
        g1, g2, g3 = g1 or self.g1, g2 or self.g1, g3 or self.g3
        values = dict(gm1=g1.gm, vl1=g1.vl, go1=self.go_n1 * g1.go / self.g1.go, vos1=g1.vos,
                      gm2=g2.gm, vl2=g2.vl, go2=g2.go, vos2=g2.vos,
                      gm3=g3.gm, vl3=g3.vl, go3=g3.go, vos3=g3.vos, gm3t=self.g3t.gm, vl3t=self.g3t.vl,
                      go3t=self.g3t.go, vos3t=self.g3t.vos, c1=c1 or self.c1, c2=c2 or self.c2, cpy=self.cpy,
                      cpn1=self.cpn1, vosb=self.vosb, fb=self.fb)
        return lines + f"n{name} {nodes} notchm " + " ".join(f"{k}={v:.8g}" for k, v in values.items()) + "\n"

    def printout(self, prefix=""):
        """The parameters as 'name = value' lines (a bench prints them beside its figures)."""
        rows = [("gm1_ns", 1e9 * self.g1.gm), ("vl1_mv", 1e3 * self.g1.vl), ("vos1_mv", 1e3 * self.g1.vos),
                ("go1_ps", 1e12 * self.g1.go), ("go_n1_ps", 1e12 * self.go_n1), ("gm3_ns", 1e9 * self.g3.gm),
                ("vl3_mv", 1e3 * self.g3.vl),
                ("vos3_mv", 1e3 * self.g3.vos), ("go3_ps", 1e12 * self.g3.go), ("gm3t_ns", 1e9 * self.g3t.gm),
                ("vl3t_mv", 1e3 * self.g3t.vl), ("vos3t_mv", 1e3 * self.g3t.vos), ("c1_pf", 1e12 * self.c1),
                ("c2_pf", 1e12 * self.c2), ("cpy_ff", 1e15 * self.cpy), ("cpn1_ff", 1e15 * self.cpn1),
                ("vosb_mv", 1e3 * self.vosb), ("fb_khz", 1e-3 * self.fb)]
        return "".join(f"{prefix}{k} = {v:.6g}\n" for k, v in rows)


MODEL_CARD = ".model notchm notch_model\n"


def tanh_fit(vd, i):
    """(Gm, VL, Vos) of an OTA's output current i over its differential input vd, as the model's
    i = Gm VL tanh((vd - Vos) / VL) takes them: Vos where i crosses zero and Gm the slope there, from a cubic through
    the points within 30 mV of the centre (the small-signal Gm that the filter's AC sees: a tanh fitted over the
    whole sweep gave 1.9 % less at tt), and VL = I_sat / Gm with I_sat half the current's span, so that the output
    runs out at the tail current. Where the sweep holds no such span (a narrow sweep), VL is None."""
    vd, i = np.asarray(vd, float), np.asarray(i, float)
    near = np.abs(vd) <= 0.03 + 1e-9
    if near.sum() < 5:
        raise SpiceError(f"an OTA's sweep holds {near.sum()} points within 30 mV of its centre, not 5 or more")
    scale = np.abs(i[near]).max() or 1.0
    cubic = np.polynomial.Polynomial.fit(vd[near], i[near] / scale, 3)
    roots = [r.real for r in cubic.roots() if abs(r.imag) < 1e-12 and abs(r.real) <= 0.03]
    if len(roots) != 1:
        raise SpiceError(f"an OTA's output current crosses zero {len(roots)} times within 30 mV of its centre")
    vos = roots[0]
    gm = cubic.deriv()(vos) * scale
    if gm <= 0:
        raise SpiceError("an OTA's output current does not rise with its differential input")
    vl = (i.max() - i.min()) / 2 / gm if np.abs(vd).max() >= 0.25 else None
    return float(gm), vl, float(vos)


def table(path, count, width):
    """A wrdata file of count vectors, each written as width columns (scale, value; or f, re, im)."""
    if not Path(path).is_file():
        raise SpiceError(f"{path} was not written")
    data = np.atleast_2d(np.loadtxt(path))
    if data.shape[1] != width * count:
        raise SpiceError(f"{path} holds rows of {data.shape[1]} columns, not {width * count}")
    return data


def run_twice(setting, name, deck):
    """setting.run(name, deck); where its operating point falls back, the same deck once more without its nodesets
    (ngspice's own start), as notch.fixture.run does for the whole IP, counted in setting.op_retries; a second
    failure stands. Ten buffers under mismatch at slow_cold fell back from a nodeset of their outputs at vcm and
    converged from ngspice's own start in 6.8 s (docs/failures.md, entry 37)."""
    try:
        return setting.run(name, deck)
    except OperatingPointError:
        setting.op_retries += 1
        bare = "".join(line for line in deck.splitlines(keepends=True) if not line.lower().startswith(".nodeset"))
        bare = re.sub(r"(?m)^\+ v\(.*\n", "", bare)  # a nodeset's continuation lines
        return setting.run(f"{name}_nonodeset", bare)


def values_at(values, *names):
    missing = [n for n in names if n not in values]
    if missing:
        raise SpiceError(f"the run printed no {', '.join(missing)}")
    return [values[n] for n in names]


# The operating point's starting levels. The bias nodes as benches/nodeset.sp sets them for the whole IP
# (docs/failures.md, entry 11); each OTA's tail node (the extracted cells keep its name) a PMOS drop above the
# inputs: without it ota_d at its 31 pA test-mode tail ran through gmin and source stepping (3700 iterations).
TAIL_LEVEL = 0.6


def bias_nodeset(k, bp, bp3, bpb):
    return (f".nodeset v(ibias{k})=0.6 v(xb{k}.ni)=0.3 v(xb{k}.nt)=0.25 v(xb{k}.dref)={{vdd-0.35}}\n"
            f"+ v({bp})={{vdd-0.35}} v({bp3})={{vdd-0.5}} v({bpb})={{vdd-0.35}}\n")


def tail_nodeset(instances):
    return ".nodeset " + " ".join(f"v({x}.tail)={TAIL_LEVEL}" for x in instances) + "\n"


# ---- nominal(): the blocks at one code ---------------------------------------------------------------------------

def nominal_deck(vdd, levels):
    """levels: the bias's output voltages at the code (Tails.levels[code]): (vbp, vbp3, test mode's vbp3, vbpb)."""
    groups = capacitors()
    c1, c2 = cap_group(groups, "n1", "vcm"), cap_group(groups, "y", "vin")
    deck = f"""\
vdd vdd 0 {{vdd}}
vcm vcm 0 {VCM}
vdp dp vcm dc 0
vtm0 tm0 0 0
* the bias's outputs at the code, from tails(): with the bias instances themselves in this deck its operating point
* fell back to a transient one at slow_cold and fast_hot, though each part converged alone
vbp vbp 0 {levels[0]:.7g}
vbp3 vbp3 0 {levels[1]:.7g}
vbp3t vbp3t 0 {levels[2]:.7g}
vbpb vbpb 0 {levels[3]:.7g}
* g1 (and g2, the same cell): output held at vcm, input swept
xo dp vcm oo vbp vdd 0 ota
vo oo 0 dc {VCM} ac 1
* the net n1, C1 left out, is g1's output (vo's admittance) and g2's non-inverting input: that input on its own
* source, the rest held
xgi gi vcm gio vbp vdd 0 ota
vgio gio 0 dc {VCM}
vgi gi 0 dc {VCM} ac 1
* g3 in normal and in test mode
xd dp vcm od vbp3 vdd 0 ota_d
vod od 0 dc {VCM} ac 1
xdt dp vcm odt vbp3t vdd 0 ota_d
vodt odt 0 dc {VCM} ac 1
* the net y as wired, C2 left out: g1's inverting input, g2's output, tmsw and g3 (its output on y, damping), the
* buffer's input
xy1 vcm y y1o vbp vdd 0 ota
vy1o y1o 0 dc {VCM}
xy2 vcm vcm y vbp vdd 0 ota
xysw y vcm tm0 g3p g3n vdd 0 tmsw
xy3 g3p g3n y vbp3 vdd 0 ota_d
xyb y yb yb ycc vbpb vdd 0 buf
xycc ycc yb cap_cmim w={{cc_side}} l={{cc_side}}
cyb yb 0 2p
vy y 0 dc {VCM} ac 1
* the buffer in unity gain into the ADC's 2 pF, its Miller capacitor as cells/notch.sp places it
xbf bi bo bo bcc vbpb vdd 0 buf
xbcc bcc bo cap_cmim w={{cc_side}} l={{cc_side}}
cbo bo 0 2p
vbi bi 0 dc {VCM} ac 1
* the capacitor arrays of cells/notch.sp: C1 (n1 to vcm) and C2 (y to vin)
""" + cap_lines(c1, "k1", "k1") + "vk1 k1 0 dc 0 ac 1\n" + cap_lines(c2, "k2", "k2") + "vk2 k2 0 dc 0 ac 1\n"
    deck += "* every other capacitor of cells/notch.sp (the wiring estimate, the zero's capacitor) on its nets here\n"
    deck += wiring_lines(groups)
    deck += tail_nodeset(["xo", "xgi", "xd", "xdt", "xy1", "xy2", "xy3"])
    deck += ".nodeset v(bo)=0.4 v(yb)=0.4\n"
    # the sweep in two halves from vdp = 0, where the nodeset holds (from -0.3 V gmin stepping failed: 46 s)
    deck += ".control\nset num_threads=1\n"
    deck += f"dc vdp 0 {SWEEP} {STEP}\nwrdata model_dc_up.txt i(vo) i(vod) i(vodt)\n"
    deck += f"let vosb_op = v(bo)[0] - {VCM}\nprint vosb_op\n"
    deck += f"dc vdp 0 {-SWEEP} {-STEP}\nwrdata model_dc_down.txt i(vo) i(vod) i(vodt)\n"
    deck += "ac dec 20 1 1e7\nwrdata model_ac.txt i(vo) i(vod) i(vodt) i(vgi) i(vy) v(bo) i(vk1) i(vk2)\n"
    return deck + ".endc\n"


def nominal(setting, levels):
    """Params at the code whose bias levels (Tails.levels[code]) are given, from one nominal run of the blocks in
    setting's folder."""
    values = run_twice(setting, "model_blocks", nominal_deck(setting.vdd, levels))
    dc = np.vstack([table(setting.folder / f"model_dc_{half}.txt", 3, 2) for half in ("up", "down")])
    vd = dc[:, 0]
    # ngspice's i(v) is the current into the source's + node: the current that the OTA drives into its output
    g1, g3, g3t = (tanh_fit(vd, dc[:, 2 * k + 1]) for k in range(3))
    raw = table(setting.folder / "model_ac.txt", 8, 3)
    f = raw[:, 0]
    io, iod, iodt, igi, iy, vbo, ik1, ik2 = (raw[:, 3 * k + 1] + 1j * raw[:, 3 * k + 2] for k in range(8))
    w = 2 * math.pi * F_CP

    def cap(y):
        return abs(float(np.interp(F_CP, f, y.imag))) / w

    def go(y):  # the lowest frequency's conductance (1 Hz, far below every pole of the held outputs)
        return abs(float(y[0].real))

    mag = np.abs(vbo) / abs(vbo[0])
    below = np.nonzero(mag < 1 / math.sqrt(2))[0]
    if not len(below) or below[0] == 0:
        raise SpiceError("the buffer's response does not fall 3 dB within the AC sweep")
    k = below[0]
    fb = float(np.exp(np.interp(1 / math.sqrt(2), [mag[k], mag[k - 1]], [math.log(f[k]), math.log(f[k - 1])])))
    (vosb,), (vbp, vbp3, vbp3t, vbpb) = values_at(values, "vosb_op"), levels
    # go1 is n1's conductance (g1's output and g2's gate); go2 and go3 are the cells' outputs alone
    return Params(g1=Ota(*g1, go(io)), g3=Ota(*g3, go(iod)), g3t=Ota(*g3t, go(iodt)), c1=cap(ik1), c2=cap(ik2),
                  cpy=cap(iy), cpn1=cap(io) + cap(igi), vosb=vosb, fb=fb, vbp=vbp, vbp3=vbp3, vbp3t=vbp3t,
                  vbpb=vbpb, go_n1=go(io) + go(igi))


# ---- tails(): the tail currents at every code -----------------------------------------------------------------

@dataclass
class Tails:
    i1: dict     # code -> g1's (and g2's) tail current, A
    i3: dict     # code -> g3's, normal mode
    i3t: dict    # code -> g3's, test mode
    dlni1: float  # /V: d ln I / d V(vbp) of ota's tail, at the first code
    dlni3: float  # /V: of ota_d's tail on vbp3
    levels: dict  # code -> the bias's outputs (vbp, vbp3, test mode's vbp3, vbpb), V


LEVELS = ("vbp", "vbp3", "vbp3t", "vbpb")


def tails(setting, codes):
    """Each code's tail currents: copies of the cells' tail devices on bias's outputs, drains held at the tails'
    level; the same devices 1 mV further up for d ln I / dV."""
    codes = list(codes)
    m1, p1 = tail_device(setting, "ota")
    m3, p3 = tail_device(setting, "ota_d")
    deck = f"vdd vdd 0 {{vdd}}\n" + pins(setting.vdd, codes[0]) + f"""\
vtm0 tm0 0 0
vtm1 tm1 0 {{vdd}}
ib0 vdd ibias0 {{iptat}}
ib1 vdd ibias1 {{iptat}}
xb0 ibias0 t0 t1 t2 t3 t4 tm0 vbp vbp3 vbpb vdd 0 bias
xb1 ibias1 t0 t1 t2 t3 t4 tm1 vbpt vbp3t vbpbt vdd 0 bias
xr1 d1 vbp vdd vdd {m1} {p1}
vd1 d1 0 {TAIL_LEVEL}
xr3 d3 vbp3 vdd vdd {m3} {p3}
vd3 d3 0 {TAIL_LEVEL}
xr3t d3t vbp3t vdd vdd {m3} {p3}
vd3t d3t 0 {TAIL_LEVEL}
vx1 vbpx vbp dc {DELTA_VBP}
xr1x hx1 vbpx vdd vdd {m1} {p1}
vhx1 hx1 0 {TAIL_LEVEL}
vx3 vbp3x vbp3 dc {DELTA_VBP}
xr3x hx3 vbp3x vdd vdd {m3} {p3}
vhx3 hx3 0 {TAIL_LEVEL}
"""
    deck += bias_nodeset(0, "vbp", "vbp3", "vbpb") + bias_nodeset(1, "vbpt", "vbp3t", "vbpbt")
    deck += ".control\nset num_threads=1\n"
    for code in codes:
        deck += set_code(code, setting.vdd) + "op\n"
        for name, src in (("i1", "vd1"), ("i3", "vd3"), ("i3t", "vd3t"), ("i1x", "vhx1"), ("i3x", "vhx3")):
            deck += f"let {name}_c{code} = abs(i({src}))\nprint {name}_c{code}\n"
        deck += "".join(f"let {n}_c{code} = v({n})\nprint {n}_c{code}\n" for n in LEVELS)
    values = run_twice(setting, "model_tails", deck + ".endc\n")
    i1, i3, i3t = {}, {}, {}
    for code in codes:
        i1[code], i3[code], i3t[code] = values_at(values, f"i1_c{code}", f"i3_c{code}", f"i3t_c{code}")
    i1x, i3x = values_at(values, f"i1x_c{codes[0]}", f"i3x_c{codes[0]}")
    levels = {code: values_at(values, *(f"{n}_c{code}" for n in LEVELS)) for code in codes}
    return Tails(i1, i3, i3t, (i1x / i1[codes[0]] - 1) / DELTA_VBP, (i3x / i3[codes[0]] - 1) / DELTA_VBP, levels)


def at_codes(setting, codes, nominal_code=16):
    """Params at each code: nominal() at nominal_code, its Gm and go scaled by each code's tail currents over
    nominal_code's (tails()). Returns ({code: Params}, Tails)."""
    codes = sorted(set(codes) | {nominal_code})
    t = tails(setting, [nominal_code] + [c for c in codes if c != nominal_code])
    p = nominal(setting, t.levels[nominal_code])
    out = {}
    for code in codes:
        out[code] = replace(p, go_n1=p.go_n1 * t.i1[code] / t.i1[nominal_code],
                            g1=p.g1.scaled(t.i1[code] / t.i1[nominal_code]),
                            g3=p.g3.scaled(t.i3[code] / t.i3[nominal_code]),
                            g3t=p.g3t.scaled(t.i3t[code] / t.i3t[nominal_code]))
    return out, t


# ---- sigmas(): the blocks alone under mismatch -----------------------------------------------------------------

SAMPLES = 30    # instances of each block in the mismatch runs
NARROW = 0.03   # V: their OTAs' sweep, +-NARROW about the tanh's centre (Gm and Vos; VL is the nominal run's)


def mismatch_header(setting, seed=SEED):
    """setting's header with the kit's *_mismatch sections and .option seed=seed (known-traps.md, "signoff": a
    bench that needs block-level statistics in one run selects them itself)."""
    m = re.match(r'\s*\.include\s+"([^"]+)"', setting.header)
    text = Path(m.group(1)).read_text() if m else setting.header
    lines, seeded = [], False
    for line in text.splitlines():
        lib = re.match(r"(\s*\.lib\s+\S+\s+)(mos|res|cap|hbt)_([a-z]+)(_mismatch)?\s*$", line, flags=re.I)
        if lib:
            line = f"{lib.group(1)}{lib.group(2)}_{lib.group(3)}_mismatch"
        if re.search(r"\bseed\s*=", line):
            line, seeded = re.sub(r"\bseed\s*=\s*\d+", f"seed={seed}", line), True
        lines.append(line)
    if not any("_mismatch" in line for line in lines):
        raise SpiceError("the header selects no library section that has a *_mismatch twin")
    return "\n".join(lines + ([] if seeded else [f".option seed={seed}"])) + "\n"


@dataclass
class Sigmas:
    n: int
    gm1: float    # relative sigma of ota's Gm
    vos1: float   # V
    gm3: float    # relative, ota_d's, normal mode
    vos3: float   # V
    bias: np.ndarray  # 2 x 2 covariance of the relative tail current errors from bias (g1 and g2's, g3's)
    vosb: float   # V
    c1: float     # relative
    c2: float     # relative

    def printout(self):
        rows = [("sigma_gm1_pct", 100 * self.gm1), ("sigma_vos1_mv", 1e3 * self.vos1),
                ("sigma_gm3_pct", 100 * self.gm3), ("sigma_vos3_mv", 1e3 * self.vos3),
                ("sigma_bias1_pct", 100 * math.sqrt(self.bias[0, 0])),
                ("sigma_bias3_pct", 100 * math.sqrt(self.bias[1, 1])),
                ("rho_bias", self.bias[0, 1] / math.sqrt(self.bias[0, 0] * self.bias[1, 1])),
                ("sigma_vosb_mv", 1e3 * self.vosb), ("sigma_c1_pct", 100 * self.c1), ("sigma_c2_pct", 100 * self.c2)]
        return "".join(f"{k} = {v:.5g}\n" for k, v in rows) + f"block_samples = {self.n}\n"


GROUP = 10      # instances a run: ten of one block converge in 500 to 1400 iterations at slow_cold, while 30 of
                # each block in one run had not converged after 8 minutes


def sigmas(setting, p, t, code=16, n=SAMPLES):
    """The blocks' mismatch spreads at `code`: p from nominal() at that code, t from tails() (its d ln I / dV).
    Each run holds GROUP instances of one block, with a seed of its own (runs with one seed draw alike)."""
    groups = [range(k, min(k + GROUP, n)) for k in range(0, n, GROUP)]
    seeds = iter(range(SEED, SEED + 100))
    steps = round(2 * NARROW / STEP)
    vd = np.linspace(-NARROW, NARROW, steps + 1)

    def run(name, deck):
        ms = replace(setting, header=mismatch_header(setting, next(seeds)))
        values = run_twice(ms, name, deck + ".endc\n")
        setting.op_retries += ms.op_retries
        return values

    fits = {}
    for cell, gate in (("ota", p.vbp), ("ota_d", p.vbp3)):
        # the OTAs at the nominal run's gate voltage, outputs held, the input swept about the centre
        fits[cell] = []
        for j, group in enumerate(groups):
            deck = f"vdd vdd 0 {{vdd}}\nvcm vcm 0 {VCM}\nvdp dp vcm dc 0\nvg g 0 {gate:.7g}\n"
            deck += "".join(f"x{k} dp vcm o{k} g vdd 0 {cell}\nv{k} o{k} 0 dc {VCM}\n" for k in group)
            deck += tail_nodeset([f"x{k}" for k in group])
            deck += f".control\nset num_threads=1\ndc vdp {-NARROW} {NARROW} {STEP}\n"
            deck += f"wrdata model_ms_{cell}_{j}.txt " + " ".join(f"i(v{k})" for k in group) + "\n"
            run(f"model_ms_{cell}_{j}", deck)
            data = table(setting.folder / f"model_ms_{cell}_{j}.txt", len(group), 2)
            if len(data) != steps + 1:
                raise SpiceError(f"model_ms_{cell}_{j}.txt holds {len(data)} points of the sweep, not {steps + 1}")
            fits[cell] += [tanh_fit(vd, data[:, 2 * i + 1])[::2] for i in range(len(group))]  # (Gm, Vos)
    vosb, levels = [], []
    for j, group in enumerate(groups):
        # the buffer in unity gain into the ADC's 2 pF at the nominal vbpb: its offset
        deck = f"vdd vdd 0 {{vdd}}\nvi i 0 {VCM}\nvg g 0 {p.vbpb:.7g}\n"
        deck += "".join(f"x{k} i o{k} o{k} c{k} g vdd 0 buf\nxc{k} c{k} o{k} cap_cmim w={{cc_side}} l={{cc_side}}\n"
                        f"cl{k} o{k} 0 2p\n" for k in group)
        deck += ".control\nset num_threads=1\nop\n"
        deck += "".join(f"let vosb{k} = v(o{k}) - {VCM}\nprint vosb{k}\n" for k in group)
        vosb += values_at(run(f"model_ms_buf_{j}", deck), *(f"vosb{k}" for k in group))
        # bias at the code: its outputs
        deck = "vdd vdd 0 {vdd}\n" + pins(setting.vdd, code) + "vtm0 tm0 0 0\n"
        deck += "".join(f"ib{k} vdd ibias{k} {{iptat}}\n"
                        f"xb{k} ibias{k} t0 t1 t2 t3 t4 tm0 bp{k} bp3{k} bpb{k} vdd 0 bias\n"
                        + bias_nodeset(k, f"bp{k}", f"bp3{k}", f"bpb{k}") for k in group)
        deck += ".control\nset num_threads=1\nop\n" + "".join(
            f"let bp{k}_v = v(bp{k})\nprint bp{k}_v\nlet bp3{k}_v = v(bp3{k})\nprint bp3{k}_v\n" for k in group)
        values = run(f"model_ms_bias_{j}", deck)
        levels += [values_at(values, f"bp{k}_v", f"bp3{k}_v") for k in group]
    fa, fd, b = np.array(fits["ota"]), np.array(fits["ota_d"]), np.array(levels)
    errors = np.column_stack([t.dlni1 * (b[:, 0] - b[:, 0].mean()), t.dlni3 * (b[:, 1] - b[:, 1].mean())])
    c = caps_mismatch(replace(setting, header=mismatch_header(setting, next(seeds))), n)
    return Sigmas(n=n, gm1=float(np.std(fa[:, 0]) / np.mean(fa[:, 0])), vos1=float(np.std(fa[:, 1])),
                  gm3=float(np.std(fd[:, 0]) / np.mean(fd[:, 0])), vos3=float(np.std(fd[:, 1])),
                  bias=np.cov(errors.T), vosb=float(np.std(vosb)), c1=c[0], c2=c[1])


def caps_mismatch(ms, n):
    """Relative sigmas of C1 and C2: n instances of each array of cells/notch.sp, by AC at 60 Hz."""
    groups = capacitors()
    c1, c2 = cap_group(groups, "n1", "vcm"), cap_group(groups, "y", "vin")
    deck = ""
    for k in range(n):
        deck += cap_lines(c1, f"a{k}_", f"ka{k}") + f"vka{k} ka{k} 0 dc 0 ac 1\n"
        deck += cap_lines(c2, f"b{k}_", f"kb{k}") + f"vkb{k} kb{k} 0 dc 0 ac 1\n"
    deck += f".control\nset num_threads=1\nac lin 1 {F_CP} {F_CP}\n"
    deck += "wrdata model_ms_caps.txt " + " ".join(f"i(vka{k}) i(vkb{k})" for k in range(n)) + "\n.endc\n"
    ms.run("model_mismatch_caps", deck)
    raw = table(ms.folder / "model_ms_caps.txt", 2 * n, 3)[0]
    im = np.abs(raw[2::3]).reshape(n, 2)
    return [float(np.std(im[:, j]) / np.mean(im[:, j])) for j in range(2)]


# ---- the model's runs ------------------------------------------------------------------------------------------

def model_ac(setting, name, lines, count, points="lin 91 30 120", low=True):
    """AC of `count` model instances (lines from Params.instance with nodes 'vin vcm tm oK'), each into the ADC's
    2 pF: returns f and an array [count, len(f)] of complex v(oK); with low, also each one's response at 1 mHz
    (its DC gain). KLU: 16000 instances take 12 s with it, and SPARSE grows faster than the count. The results go
    through binary rawfiles: wrdata took 30 s for each 500 vectors of 16000."""
    deck = ".option klu\n" + MODEL_CARD + f"vcm vcm 0 {VCM}\nvin vin 0 dc {VCM} ac 1\nvtm tm 0 0\n" + "".join(lines)
    deck += "".join(f"c{k} o{k} 0 2p\n" for k in range(count))
    deck += f".control\nset num_threads=1\nac {points}\nwrite {name}.raw\n"
    if low:
        deck += f"ac lin 1 1e-3 1e-3\nwrite {name}_dc.raw\n"
    setting.run(name, deck + ".endc\n")

    def outputs(path):
        names, values = read_raw(path)
        column = {n.lower(): k for k, n in enumerate(names)}
        missing = [k for k in range(count) if f"v(o{k})" not in column]
        if missing:
            raise SpiceError(f"{path} holds no v(o{missing[0]})")
        return values[:, 0].real, values[:, [column[f"v(o{k})"] for k in range(count)]].T

    f, h = outputs(setting.folder / f"{name}.raw")
    return f, h, outputs(setting.folder / f"{name}_dc.raw")[1][:, 0] if low else None
