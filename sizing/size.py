"""Sizing of ota, ota_d, bias and buf from the gm/ID tables (sizing/gmid.py) and the budgets of architecture.md.

The sizes are the cells' own (cells/*.sp); each is a constant here with its reason, and the counts that the
budgets imply are derived from the tables and checked against the constant. `python3 -m sizing.size` prints,
for each block, the sizes and what the tables predict at every locked corner.

Operating points are solved from the tables alone: each diode at Vds = Vgs, each copy at the Vds its load
leaves it, the OTAs' inputs at 0.4 V (vcm), mid code 16, normal mode unless stated.
"""

import math
import sys
from dataclasses import dataclass, replace
from functools import lru_cache

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from notch.spice import corners
from sizing.gmid import NARROW, STACKS, TABLES, single_key

Q_E = 1.602176634e-19
K_B = 1.380649e-23

# Mismatch: the kit's own figures, from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib,
# where delvto and factuo are drawn with sigma = *_mm / sqrt(m l w) (l, w in um): A_VT in V um, A_beta in um.
A_VT = {"nmos": 3.9e-3, "pmos": 2.2e-3}     # sg13g2_lv_{nmos,pmos}_delvto_mm
A_BETA = {"nmos": 0.005, "pmos": 0.0033}    # sg13g2_lv_{nmos,pmos}_factuo_mm

# --- the biquad (architecture.md, "The circuit's equations")
F0 = 60.0                     # Hz, the notch
Q_POLE = 1.5                  # the pole's Q
C2 = 16e-12                   # 4 cap_cmim units of 4.0 pF: vin drives it, so it is kept small
C1 = 2.25 * C2                # 9 units: n1 swings 2/3 of vin at the notch (F8) and g3/g2 = 4/9 stays small (F2)
VCM = 0.4                     # V, the inputs' level
BAND = (0.5, 500.0)           # Hz, the noise band of the specification
CL = 2e-12                    # F, the ADC's input on out


def g_target():
    """g1 = g2 = g: w0 = g / sqrt(C1 C2)."""
    return 2 * math.pi * F0 * math.sqrt(C1 * C2)


def g3_target():
    """Q = sqrt(g1 g2 C2 / C1) / g3, so g3 = g sqrt(C2 / C1) / Q = 4 g / 9."""
    return g_target() * math.sqrt(C2 / C1) / Q_POLE


def tail_for(gm, n, ut):
    """Weak inversion: Gm = I_tail / (2 n U_T), so I_tail = 2 n U_T Gm."""
    return 2 * n * ut * gm


def gm_of(i_tail, n, ut):
    return i_tail / (2 * n * ut)


def vds_floor(ut):
    """The least Vds of a saturated device (architecture.md, "Blocks", ota): 4 U_T + 50 mV."""
    return 4 * ut + 0.05


# --- devices
@dataclass(frozen=True)
class Dev:
    kind: str        # "nmos" or "pmos"
    w: float         # um, one element
    l: float         # um, one element
    m: int = 1       # parallel units (m=, or stacks in parallel)
    series: int = 1  # elements in series (a stack of L = 0.13 um elements)

    @property
    def drawn(self):
        """Swept as drawn (stacks, narrow devices), or scaled from W = 1 um."""
        return self.series > 1 or (self.w, self.l) in NARROW.get(self.kind, ())

    @property
    def key(self):
        if self.series > 1:
            return f"nstk{self.series}_w{self.w:g}"
        return single_key(self.kind, self.w, self.l) if self.drawn else single_key(self.kind, 1, self.l)

    @property
    def scale(self):
        """How many of the table's device this one is."""
        return self.m if self.drawn else self.w * self.m

    @property
    def area(self):
        return self.w * self.l * self.m * self.series

    def units(self, m):
        return replace(self, m=m)


def stack(elements, w):
    assert f"nstk{elements}_w{w:g}" in STACKS
    return Dev("nmos", w, 0.13, 1, elements)


# ota (g1, g2): cells/ota.sp
TAIL = Dev("pmos", 2, 20)            # one unit of vbp's diode: the copy ratio is a count; 40 um2 for about 1% copy
PAIR = Dev("pmos", 4, 10)            # 40 um2 for offset; L 10 um for output resistance; n-well on vdd
MIRROR = stack(64, 0.5)              # 64 x (0.5/0.13): minimum-L elements leak least at ff/70 C (W 1 um L 30 um passes
                                     # 0.64 nA at Vgs = 0 against the 0.27 nA branch); W/L 0.5/8.3 holds the diode
                                     # near 0.2 V at ff/70 C (F10); 32 um of gate width keeps the node under 0.15 pF
                                     # (docs/failures.md, 1 and 4)
# ota_d (g3): cells/ota_d.sp, the same pair, a compact mirror for the test-mode error (F2)
TAIL_D = Dev("pmos", 0.15, 100)      # W/L 1/667: under 1 pA at Vgs = 0, ff/70 C, against the 31 pA test-mode tail (F7)
MIRROR_D = stack(48, 0.15)           # 7.2 um of gate width for a small node (F2); W/L 0.15/6.2 holds the diode near
                                     # 0.17 V at ff/70 C (F10); its larger offset only moves n1

# bias: cells/bias.sp
IN_DIODE = Dev("nmos", 1, 30)        # ibias's diode and its 1:1 copies: long L keeps ff/70 C leakage under 1/30
TRIM_UNIT = Dev("pmos", 1, 20)       # trim unit: 20 um2, sigma(dI/I) about 1.6% a unit
TRIM_REF = 64                        # units in the reference diode: I_t = iptat (48 + code) / 64
TRIM_FIXED = 48                      # fixed units: mid code 16 gives I_t = iptat; codes 0..31 span -25% to +23%
TRIM_BITS = (1, 2, 4, 8, 16)         # binary-weighted bits t0..t4
SWITCH = Dev("nmos", 0.5, 0.13)      # trim and fixed-part switches: minimum L, Ron far below the diode's 1/gm
VBP_UNITS = 51                       # vbp's diode, in tail units: derived in vbp_units(), checked in main()
G3_UNITS = (2, 14)                   # g3's branch from vbp, in tail units: always-on and switched; 2/16 = 1/8 in test
G3_TEST = Dev("pmos", 0.5, 0.13)     # the switched part's series switch (xsg1)
G3_DUMP = Dev("nmos", 0.15, 0.13)    # the test-mode dump, two in series: off leakage 10 pA or less at ff/70 C
N3 = stack(32, 1)                    # n3's diode and its 1:1 copy into vbp3: minimum-L elements keep Vgs above 5 U_T
                                     # at 1.1 nA (test mode) even at ff/70 C, so diode and copy are both saturated
VBP3_UNITS = 36                      # vbp3's diode, in ota_d tail units: derived in vbp3_units(), checked in main()
BUF_UNIT = Dev("pmos", 4, 2)         # buffer unit: W/L 2 for the buffer's larger currents at small Vsg
VBPB_UNITS = 2                       # vbpb's diode: 2 units at iptat (xmn4's copy)

# buf: cells/buf.sp, two-stage Miller
BUF_TAIL_UNITS = 2                   # stage-1 tail: as many units as vbpb's diode, so I1 = its current by count
BUF_PAIR = Dev("pmos", 4, 4)         # each side 2 units (ABBA): 32 um2 a side sets flicker and sigma(Vos); body on tail
BUF_MIRROR = stack(32, 4)            # each side four 8-stacks of (4/0.13) in series: W/L 4/4.16, 16.6 um2
BUF_CS = stack(8, 4).units(2)        # stage 2: two 8-stacks in parallel, W/L 8/1.04
BUF_LOAD_UNITS = 8                   # stage-2 load: 8 units = 4 x I1, so p2 sits near 6 x the UGF into 2 pF
CC_SIDE = 35.0                       # um, cells/cc.sp: cap_cmim w = l, 1.84 pF: UGF near 30 kHz, 1/7 of the RHP zero
CMIM = (1.5e-15, 40e-18)             # F/um2, F/um edge (known-traps.md, "IHP SG13G2")

CODE_MID = 16
ITER = 8                             # fixed-point passes of the operating points (4 settle them to 1e-5 at fast_hot)


def cc_value():
    return CMIM[0] * CC_SIDE ** 2 + CMIM[1] * 4 * CC_SIDE


def chosen():
    """{cell: {instance: (w_um, l_um, m or elements in series)}} of the cells' main devices."""
    ota = {"xmt": (TAIL.w, TAIL.l, 1), "xm1": (PAIR.w, PAIR.l, 1), "xm2": (PAIR.w, PAIR.l, 1),
           "xm3": (MIRROR.w, MIRROR.l, MIRROR.series), "xm4": (MIRROR.w, MIRROR.l, MIRROR.series)}
    ota_d = {**ota, "xmt": (TAIL_D.w, TAIL_D.l, 1), "xm3": (MIRROR_D.w, MIRROR_D.l, MIRROR_D.series),
             "xm4": (MIRROR_D.w, MIRROR_D.l, MIRROR_D.series)}
    bias = {name: (IN_DIODE.w, IN_DIODE.l, 1) for name in ("xmn0", "xmn1", "xmn4", "xmnt", "xmn2")}
    bias.update({"xmpr": (TRIM_UNIT.w, TRIM_UNIT.l, TRIM_REF), "xmpf": (TRIM_UNIT.w, TRIM_UNIT.l, TRIM_FIXED)})
    bias.update({f"xmb{b}": (TRIM_UNIT.w, TRIM_UNIT.l, m) for b, m in enumerate(TRIM_BITS)})
    bias.update({name: (SWITCH.w, SWITCH.l, 1) for name in ("xswf", "xsw0", "xsw1", "xsw2", "xsw3", "xsw4")})
    bias.update({"xmpt": (TAIL.w, TAIL.l, VBP_UNITS), "xmg0": (TAIL.w, TAIL.l, G3_UNITS[0]),
                 "xmg1": (TAIL.w, TAIL.l, G3_UNITS[1]), "xsg1": (G3_TEST.w, G3_TEST.l, 1),
                 "xsd1": (G3_DUMP.w, G3_DUMP.l, 1), "xsd2": (G3_DUMP.w, G3_DUMP.l, 1),
                 "xmn3d": (N3.w, N3.l, N3.series), "xmn3o": (N3.w, N3.l, N3.series),
                 "xmp3": (TAIL_D.w, TAIL_D.l, VBP3_UNITS), "xmpb": (BUF_UNIT.w, BUF_UNIT.l, VBPB_UNITS)})
    per_side = BUF_MIRROR.series // 8
    buf = {"xmt": (BUF_UNIT.w, BUF_UNIT.l, BUF_TAIL_UNITS), "xm7": (BUF_UNIT.w, BUF_UNIT.l, BUF_LOAD_UNITS)}
    buf.update({f"xm{s}{u}": (BUF_PAIR.w, BUF_PAIR.l, 1) for s in (1, 2) for u in "ab"})
    buf.update({f"xm{s}{u}": (BUF_MIRROR.w, BUF_MIRROR.l, 8) for s in (3, 4) for u in "abcd"[:per_side]})
    buf.update({f"xm6{u}": (BUF_CS.w, BUF_CS.l, BUF_CS.series) for u in "ab"[:BUF_CS.m]})
    return {"ota": ota, "ota_d": ota_d, "bias": bias, "buf": buf}


# --- the tables
class TablesMissing(RuntimeError):
    pass


@lru_cache(maxsize=None)
def table(corner, key):
    path = TABLES / corner / f"{key}.npz"
    if not path.exists():
        raise TablesMissing(f"no gm/ID table {path}: build the tables first with `make tables` "
                            f"(python3 -m sizing.gmid)")
    data = np.load(path)
    axes = (data["vsb"], data["vds"], data["vgs"])
    if len(axes[0]) == 1:  # stacks: one Vsb; give the axis a second, equal plane for the interpolator
        axes = (np.array([0.0, 1.0]), axes[1], axes[2])
    fields = {}
    for f in ("id", "gm", "gmb", "gds", "cg", "cgdo", "cjd", "sid", "sfl"):
        v = np.broadcast_to(data[f], (len(axes[0]),) + data[f].shape[1:])
        fields[f] = RegularGridInterpolator(axes, np.log(np.maximum(np.abs(v), 1e-40)), bounds_error=False,
                                            fill_value=None)  # log: the fields are exponential in Vgs
    return axes, fields


def at(dev, corner, field, vgs, vds, vsb=0.0):
    """A field of dev at |Vgs|, |Vds|, |Vsb| (interpolated in the log), scaled to the device."""
    _, fields = table(corner.name, dev.key)
    vgs = np.atleast_1d(vgs)
    points = np.column_stack([np.full_like(vgs, vsb), np.full_like(vgs, vds), vgs])
    return np.exp(fields[field](points)) * dev.scale


def current(dev, corner, vgs, vds, vsb=0.0):
    return float(at(dev, corner, "id", vgs, vds, vsb)[0])


def vgs_for(dev, corner, i, vds, vsb=0.0):
    """|Vgs| at which dev carries i."""
    axes, _ = table(corner.name, dev.key)
    curve = np.log(at(dev, corner, "id", axes[2], vds, vsb))
    curve = np.maximum.accumulate(curve)  # off-state leakage can dip at Vgs = 0
    if not curve[0] < math.log(i) < curve[-1]:
        raise ValueError(f"{dev} cannot carry {i:.3g} A at {corner} (Vds {vds:.3f} V)")
    return float(np.interp(math.log(i), curve, axes[2]))


def diode(dev, corner, i, vsb=0.0):
    """|Vgs| of a diode-connected device (Vds = Vgs) carrying i."""
    return brentq(lambda v: math.log(current(dev, corner, v, v, vsb) / i), 0.005, 1.2, xtol=1e-6)


def op(dev, corner, i, vds, vsb=0.0):
    """The small-signal figures of dev carrying i at |Vds|, |Vsb|."""
    vgs = vgs_for(dev, corner, i, vds, vsb)
    figures = {f: float(at(dev, corner, f, vgs, vds, vsb)[0]) for f in ("gm", "gds", "cg", "cgdo", "cjd", "sid", "sfl")}
    return {"vgs": vgs, "i": i, **figures}


def ut(c):
    return K_B * (c.temp + 273.15) / Q_E


def slope(o, c):
    """n = I / (gm U_T), the weak-inversion slope factor at an operating point."""
    return o["i"] / (o["gm"] * ut(c))


def sigma_vt(dev):
    """Pelgrom: sigma(dVth) = A_VT / sqrt(W L); a stack's is its elements' over sqrt(count) (all in the area)."""
    return A_VT[dev.kind] / math.sqrt(dev.area)


def sigma_beta(dev):
    return A_BETA[dev.kind] / math.sqrt(dev.area)


def sigma_vos(pair, mirror, gm_pair, gm_mirror, i_side):
    """sigma(Vos) of a pair on a mirror, each side its own draw: the pair's dVth, the mirror's through
    gm_mirror / gm_pair, and both dbeta / beta as a current error i_side dbeta / beta over gm_pair."""
    return math.sqrt(2 * sigma_vt(pair) ** 2 + 2 * (sigma_vt(mirror) * gm_mirror / gm_pair) ** 2
                     + 2 * (i_side / gm_pair) ** 2 * (sigma_beta(pair) ** 2 + sigma_beta(mirror) ** 2))


def sigma_copy(dev_a, dev_b, n, c):
    """sigma(dI/I) of two devices at the same gate voltage, weak inversion: dVth / (n U_T) and dbeta / beta."""
    return math.hypot(math.hypot(sigma_vt(dev_a), sigma_vt(dev_b)) / (n * ut(c)),
                      math.hypot(sigma_beta(dev_a), sigma_beta(dev_b)))


# --- bias: the currents into the tails (cells/bias.sp)
def bias_point(c, code=CODE_MID, test=False):
    """Voltages and currents of bias at one corner; tails are returned as the Vsg of their references."""
    ip, vdd = c.iptat, c.vdd
    p = {"v_in": diode(IN_DIODE, c, ip)}
    i_ref = ip
    for _ in range(ITER):  # xmn1 copies iptat into the 64-unit reference diode
        p["v_ref"] = diode(TRIM_UNIT.units(TRIM_REF), c, i_ref)
        i_ref = current(IN_DIODE, c, p["v_in"], vdd - p["v_ref"])
    on = TRIM_UNIT.units(TRIM_FIXED + code)
    i_t = i_ref * (TRIM_FIXED + code) / TRIM_REF
    for _ in range(ITER):  # the trim units at v_ref into nt's diode
        p["v_nt"] = diode(IN_DIODE, c, i_t)
        i_t = current(on, c, p["v_ref"], vdd - p["v_nt"])
    i_vbp = i_t
    for _ in range(ITER):  # xmn2 copies I_t into vbp's diode
        p["v_bp"] = diode(TAIL.units(VBP_UNITS), c, i_vbp)
        i_vbp = current(IN_DIODE, c, p["v_nt"], vdd - p["v_bp"])
    g3 = TAIL.units(G3_UNITS[0] if test else sum(G3_UNITS))
    i_n3 = i_vbp * g3.m / VBP_UNITS
    for _ in range(ITER):  # g3's branch at vbp into the n3 diode
        p["v_n3"] = diode(N3, c, i_n3)
        i_n3 = current(g3, c, p["v_bp"], vdd - p["v_n3"])
    i_vbp3 = i_n3
    for _ in range(ITER):  # n3's copy into vbp3's diode
        p["v_bp3"] = diode(TAIL_D.units(VBP3_UNITS), c, i_vbp3)
        i_vbp3 = current(N3, c, p["v_n3"], vdd - p["v_bp3"])
    i_b = ip
    for _ in range(ITER):  # xmn4 copies iptat into vbpb's diode
        p["v_bpb"] = diode(BUF_UNIT.units(VBPB_UNITS), c, i_b)
        i_b = current(IN_DIODE, c, p["v_in"], vdd - p["v_bpb"])
    p.update(i_ref=i_ref, i_t=i_t, i_vbp=i_vbp, i_n3=i_n3, i_vbp3=i_vbp3, i_b=i_b)
    p["supply"] = i_ref + i_t + i_vbp + i_n3 + i_vbp3 + i_b  # the copies' branches; iptat itself comes from the pin
    return p


# --- the 5T OTA (cells/ota.sp, ota_d.sp)
@dataclass(frozen=True)
class Ota:
    tail: Dev       # the tail unit
    ref: Dev        # its reference diode in bias (tail units)
    mirror: Dev     # each side of the NMOS mirror
    node_budget: float  # F, the mirror node (architecture.md, "Blocks")


def otas():
    return {"ota": Ota(TAIL, TAIL.units(VBP_UNITS), MIRROR, 0.15e-12),
            "ota_d": Ota(TAIL_D, TAIL_D.units(VBP3_UNITS), MIRROR_D, 20e-15)}


def pair_point(c, i, mirror, pair=PAIR, well_on_vdd=True):
    """Tail and mirror-diode voltages of a PMOS pair carrying i, both inputs at VCM (each side takes i / 2)."""
    d1, tail = diode(mirror, c, i / 2), VCM + 0.4
    for _ in range(ITER):
        vsb = c.vdd - tail if well_on_vdd else 0.0  # ota's n-well is on vdd, the buffer's on its tail
        tail = VCM + vgs_for(pair, c, i / 2, tail - d1, vsb)
    return tail, d1


def ota_point(c, v_bias, ota):
    """The OTA's tail current from its reference's Vsg, with the tail at the Vds the pair leaves it."""
    i = current(ota.tail, c, v_bias, v_bias)
    for _ in range(ITER):
        tail, d1 = pair_point(c, i, ota.mirror)
        i = current(ota.tail, c, v_bias, c.vdd - tail)
    return {"i": i, "tail": tail, "d1": d1}


def ota_figures(c, v_bias, ota):
    """The OTA in the notch: out held at VCM by the loop (n1 and y sit at vcm), inputs at VCM."""
    pt = ota_point(c, v_bias, ota)
    i, tail, d1, vdd, mirror = pt["i"], pt["tail"], pt["d1"], c.vdd, ota.mirror
    p1, p2 = op(PAIR, c, i / 2, tail - d1, vdd - tail), op(PAIR, c, i / 2, tail - VCM, vdd - tail)
    m3, m4 = op(mirror, c, i / 2, d1), op(mirror, c, i / 2, VCM)
    gm = p1["gm"]
    c_m = m3["cg"] + m4["cg"] + m3["cjd"] + p1["cjd"] + p1["cgdo"]  # both stacks' gates, d1's drains, xm1's overlap
    vos = sigma_vos(PAIR, mirror, gm, m3["gm"], i / 2)
    s_th = (p1["sid"] + p2["sid"] + m3["sid"] + m4["sid"]) / gm ** 2  # the mirror's noise refers 1:1 (F9)
    s_fl = (p1["sfl"] + p2["sfl"] + m3["sfl"] + m4["sfl"]) / gm ** 2  # at 1 Hz
    n_tail = slope(op(ota.tail, c, i, vdd - tail), c)
    vds = {"xmt": vdd - tail, "xm1": tail - d1, "xm2": tail - VCM, "xm3": d1, "xm4": VCM}
    return {**pt, "gm": gm, "n": slope(p1, c), "gain_db": 20 * math.log10(p2["gm"] / (p2["gds"] + m4["gds"])),
            "c_m": c_m, "f_m": m3["gm"] / (2 * math.pi * c_m), "vos": vos,
            "systematic": ota_systematic(c, i, tail, d1, mirror), "noise": band_rms(s_th, s_fl), "s_th": s_th,
            "s_fl": s_fl, "vds": vds, "copy": sigma_copy(ota.tail, ota.ref, n_tail, c)}


def ota_systematic(c, i, tail, d1, mirror):
    """Input offset from the mirror's Vds imbalance: xm4 at VCM copies k times xm3's current (xm3 at d1), so the
    pair must split i as 1 : k; the offset is the difference of the two sides' Vsg at those currents."""
    k = current(mirror, c, d1, VCM) / current(mirror, c, d1, d1)
    i1, i2 = i / (1 + k), k * i / (1 + k)
    return vgs_for(PAIR, c, i2, tail - VCM, c.vdd - tail) - vgs_for(PAIR, c, i1, tail - d1, c.vdd - tail)


def band_rms(s_th, s_fl_1hz, band=BAND):
    """rms of white s_th plus s_fl_1hz / f over the band."""
    return math.sqrt(s_th * (band[1] - band[0]) + s_fl_1hz * math.log(band[1] / band[0]))


def vbp_units(c):
    """vbp's diode count for g: the tail current scales as 1 / count, and g needs I = 2 n U_T g (n at the pair)."""
    i = ota_point(c, bias_point(c)["v_bp"], otas()["ota"])
    n = slope(op(PAIR, c, i["i"] / 2, i["tail"] - i["d1"], c.vdd - i["tail"]), c)
    target = tail_for(g_target(), n, ut(c))
    return VBP_UNITS * i["i"] / target, target


def vbp3_units(c):
    """vbp3's diode count for g3 = 4 g / 9: g3's tail over g1's is the same ratio (both pairs at one n)."""
    p = bias_point(c)
    i1 = ota_point(c, p["v_bp"], otas()["ota"])["i"]
    i3 = ota_point(c, p["v_bp3"], otas()["ota_d"])["i"]
    return VBP3_UNITS * i3 / (i1 * g3_target() / g_target())


# --- buf (cells/buf.sp)
def buf_figures(c, v_bpb):
    vdd = c.vdd
    i1 = current(BUF_UNIT.units(BUF_TAIL_UNITS), c, v_bpb, 0.3)
    for _ in range(ITER):
        tail, x = pair_point(c, i1, BUF_MIRROR, BUF_PAIR.units(2), well_on_vdd=False)
        i1 = current(BUF_UNIT.units(BUF_TAIL_UNITS), c, v_bpb, vdd - tail)
    i2 = current(BUF_UNIT.units(BUF_LOAD_UNITS), c, v_bpb, vdd - VCM)  # out sits at vin = 0.4 V
    pair = op(BUF_PAIR.units(2), c, i1 / 2, tail - x)
    mir = op(BUF_MIRROR, c, i1 / 2, x)
    cs = op(BUF_CS, c, i2, VCM)
    load = op(BUF_UNIT.units(BUF_LOAD_UNITS), c, i2, vdd - VCM)
    a1 = pair["gm"] / (pair["gds"] + mir["gds"])
    a2 = cs["gm"] / (cs["gds"] + load["gds"])
    cc = cc_value()
    ugf = pair["gm"] / (2 * math.pi * cc)
    p2 = cs["gm"] / (2 * math.pi * (CL + cs["cjd"] + load["cjd"]))
    zero = cs["gm"] / (2 * math.pi * cc)
    p_mirror = mir["gm"] / (2 * math.pi * (2 * mir["cg"] + mir["cjd"] + pair["cjd"]))
    doublet = math.atan(ugf / p_mirror) - math.atan(ugf / (2 * p_mirror))  # the mirror's pole with its zero at 2 p_m
    pm = 90 - math.degrees(math.atan(ugf / p2) + math.atan(ugf / zero) + doublet)
    vos = sigma_vos(BUF_PAIR.units(2), BUF_MIRROR, pair["gm"], mir["gm"], i1 / 2)
    v_cc = vgs_for(BUF_CS, c, i2, VCM)  # the stage-2 gate that sinks the load's current
    systematic = (v_cc - x) / a1  # cc away from x, referred to the input by stage 1's gain
    s_th = 2 * (pair["sid"] + mir["sid"]) / pair["gm"] ** 2
    s_fl = 2 * (pair["sfl"] + mir["sfl"]) / pair["gm"] ** 2
    vds = {"xmt": vdd - tail, "xm1/xm2": tail - x, "xm3/xm4": x, "xm6": VCM, "xm7": vdd - VCM}
    return {"i1": i1, "i2": i2, "gm1": pair["gm"], "gm6": cs["gm"], "gain_db": 20 * math.log10(a1 * a2),
            "ugf": ugf, "p2": p2, "zero": zero, "p_mirror": p_mirror, "pm": pm, "vos": vos, "systematic": systematic,
            "noise": band_rms(s_th, s_fl), "vds": vds, "c_x": 2 * mir["cg"] + mir["cjd"] + pair["cjd"]}


# --- report
def flag(ok):
    return "ok" if ok else "MISSED"


def show_sizes(cell):
    print("  sizes (W um, L um, m or elements in series):")
    for name, (w, l, m) in chosen()[cell].items():
        print(f"    {name:6s} W {w:g}  L {l:g}  x{m}")


def margins(vds, c):
    floor = vds_floor(ut(c))
    return "  ".join(f"{k} {v:.3f} ({v - floor:+.3f})" for k, v in vds.items()), min(vds.values()) - floor


def report_ota(name, points, test_points=None):
    print(f"\n{name}")
    show_sizes(name)
    ota = otas()[name]
    budget_cm = ota.node_budget
    for cname, (c, p) in points.items():
        v_bias = p["v_bp"] if name == "ota" else p["v_bp3"]
        f = ota_figures(c, v_bias, ota)
        text, least = margins(f["vds"], c)
        print(f"  {cname}: I_tail {f['i'] * 1e9:.3f} nA  gm {f['gm'] * 1e9:.2f} nS  "
              f"gm/ID {2 * f['gm'] / f['i']:.1f} /V  n {f['n']:.3f}  gain {f['gain_db']:.1f} dB  "
              f"mirror node {f['c_m'] * 1e15:.1f} fF (pole {f['f_m'] / 1e3:.1f} kHz)")
        print(f"      sigma(Vos) {f['vos'] * 1e3:.2f} mV  systematic {f['systematic'] * 1e3:+.3f} mV")
        print(f"      noise 0.5-500 Hz {f['noise'] * 1e6:.1f} uV rms (white {math.sqrt(f['s_th']) * 1e9:.0f} nV/rtHz, "
              f"flicker {math.sqrt(f['s_fl']) * 1e6:.2f} uV/rtHz at 1 Hz)  "
              f"tail copy sigma(dI/I) {f['copy'] * 100:.2f}%")
        print(f"      Vds (margin over 4 U_T + 50 mV): {text}")
        if name == "ota":
            print(f"      f0 = g / (2 pi sqrt(C1 C2)) = {f['gm'] / (2 * math.pi * math.sqrt(C1 * C2)):.2f} Hz at mid "
                  f"code; the code for 60 Hz about {(TRIM_FIXED + CODE_MID) * g_target() / f['gm'] - TRIM_FIXED:.1f}")
        if test_points:
            ft = ota_figures(c, test_points[cname]["v_bp3"], ota)
            print(f"      test mode: I_tail {ft['i'] * 1e12:.1f} pA, {ft['i'] / f['i']:.4f} of normal (1/8 = 0.125)")
        checks = [("gain >= 56 dB", f["gain_db"] >= 56),
                  (f"mirror node <= {budget_cm * 1e15:.0f} fF", f["c_m"] <= budget_cm)]
        if name == "ota":
            checks += [("sigma(Vos) <= 1.5 mV", f["vos"] <= 1.5e-3), ("mirror pole >= 10 kHz", f["f_m"] >= 1e4)]
        if cname == "slow_cold":
            checks.append(("every Vds >= 4 U_T + 50 mV", least >= 0))
        print("      budget: " + "; ".join(f"{text} {flag(ok)}" for text, ok in checks))


def report_bias(points, tests):
    print("\nbias")
    show_sizes("bias")
    for cname, (c, p) in points.items():
        t = tests[cname]
        n_trim = slope(op(TRIM_UNIT.units(TRIM_REF), c, p["i_ref"], p["v_ref"]), c)
        n_tail = slope(op(TAIL.units(VBP_UNITS), c, p["i_vbp"], p["v_bp"]), c)
        print(f"  {cname}: iptat {c.iptat * 1e9:.2f} nA  ref {p['i_ref'] * 1e9:.2f}  I_t {p['i_t'] * 1e9:.2f}  "
              f"vbp {p['i_vbp'] * 1e9:.2f}  n3 {p['i_n3'] * 1e9:.2f} (test {t['i_n3'] * 1e9:.2f})  "
              f"vbp3 {p['i_vbp3'] * 1e9:.2f} (test {t['i_vbp3'] * 1e9:.2f})  vbpb {p['i_b'] * 1e9:.2f} nA")
        print(f"      copy gains: xmn1 {p['i_ref'] / c.iptat:.3f}  trim {p['i_t'] / p['i_ref']:.3f}  "
              f"xmn2 {p['i_vbp'] / p['i_t']:.3f}  n3 copy {p['i_vbp3'] / p['i_n3']:.3f}  xmn4 {p['i_b'] / c.iptat:.3f}")
        print(f"      nodes: ibias {p['v_in']:.3f}  dref {c.vdd - p['v_ref']:.3f}  nt {p['v_nt']:.3f}  "
              f"vbp {c.vdd - p['v_bp']:.3f}  n3 {p['v_n3']:.3f} (test {t['v_n3']:.3f}, 5 U_T {5 * ut(c):.3f})  "
              f"vbp3 {c.vdd - p['v_bp3']:.3f}  vbpb {c.vdd - p['v_bpb']:.3f} V;  supply {p['supply'] * 1e9:.1f} nA")
        unit = sigma_copy(TRIM_UNIT, TRIM_UNIT.units(TRIM_REF), n_trim, c)
        msb = unit * math.sqrt(sum(TRIM_BITS)) / TRIM_REF  # bit 4's 16 units against the 15 below it, over iptat
        tail = sigma_copy(TAIL, TAIL.units(VBP_UNITS), n_tail, c)
        print(f"      trim unit sigma(dI/I) {unit * 100:.2f}%; code 15 to 16 step error sigma {msb * 100:.3f}% of I_t; "
              f"tail unit copy sigma(dI/I) {tail * 100:.2f}%")
        print(f"      budget: supply <= 40 nA {flag(p['supply'] <= 40e-9)}; copies' sigma(dI/I) <= 0.8% "
              f"{flag(tail <= 0.008)}; DNL <= 0.1% {flag(msb <= 0.001)}")


def report_buf(points):
    print("\nbuf")
    show_sizes("buf")
    print(f"    Cc     cap_cmim {CC_SIDE:g} x {CC_SIDE:g} um = {cc_value() * 1e12:.3f} pF (cells/cc.sp)")
    for cname, (c, p) in points.items():
        f = buf_figures(c, p["v_bpb"])
        text, least = margins(f["vds"], c)
        print(f"  {cname}: I1 {f['i1'] * 1e9:.2f} nA  I2 {f['i2'] * 1e9:.2f} nA  gm1 {f['gm1'] * 1e6:.3f} uS  "
              f"gm6 {f['gm6'] * 1e6:.2f} uS  gain {f['gain_db']:.1f} dB  UGF {f['ugf'] / 1e3:.1f} kHz  "
              f"p2 {f['p2'] / 1e3:.0f} kHz  zero {f['zero'] / 1e3:.0f} kHz  mirror pole {f['p_mirror'] / 1e3:.0f} kHz")
        print(f"      PM about {f['pm']:.0f} deg  sigma(Vos) {f['vos'] * 1e3:.2f} mV  "
              f"systematic {f['systematic'] * 1e3:+.3f} mV  noise 0.5-500 Hz {f['noise'] * 1e6:.1f} uV rms  "
              f"node x {f['c_x'] * 1e15:.0f} fF")
        print(f"      Vds (margin over 4 U_T + 50 mV): {text}")
        supply = f["i1"] + f["i2"]
        checks = [("supply <= 300 nA", supply <= 300e-9), ("PM >= 45 deg", f["pm"] >= 45),
                  ("noise <= 60 uV", f["noise"] <= 60e-6), ("systematic <= 1 mV", abs(f["systematic"]) <= 1e-3)]
        if cname == "slow_cold":
            checks.append(("every Vds >= 4 U_T + 50 mV", least >= 0))
        print("      budget: " + "; ".join(f"{text} {flag(ok)}" for text, ok in checks))


def derivations(c):
    """What the budgets imply, from the tables at c, beside the cells' values: (what, derived, chosen, a count)."""
    units, i_target = vbp_units(c)
    stage2 = (BUF_CS.w * BUF_CS.m / (BUF_CS.l * BUF_CS.series)) / (BUF_MIRROR.w / (BUF_MIRROR.l * BUF_MIRROR.series))
    return [("C1 / C2 (n1 swings 2/3 of vin; g3 = 4 g / 9)", 2.25, C1 / C2, False),
            (f"vbp's diode units (tail for g: 2 n U_T g = {i_target * 1e9:.3f} nA)", units, VBP_UNITS, True),
            ("vbp3's diode units (g3's tail 4/9 of g1's)", vbp3_units(c), VBP3_UNITS, True),
            ("mid code's units over the reference's (I_t = iptat)", 1.0, (TRIM_FIXED + CODE_MID) / TRIM_REF, False),
            ("g3's test-mode part of its branch (1/8, F2)", 0.125, G3_UNITS[0] / sum(G3_UNITS), False),
            ("buffer tail units over vbpb's (I1 = vbpb's current)", 1.0, BUF_TAIL_UNITS / VBPB_UNITS, False),
            ("stage-2 W/L over a mirror side's (their currents' ratio, so cc = x)", 2 * BUF_LOAD_UNITS / BUF_TAIL_UNITS,
             stage2, False)]


def main():
    try:
        points = {name: (c, bias_point(c)) for name, c in corners().items()}
        tests = {name: bias_point(c, test=True) for name, c in corners().items()}
    except TablesMissing as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(f"g = 2 pi F0 sqrt(C1 C2) = {g_target() * 1e9:.3f} nS; g3 = 4 g / 9 = {g3_target() * 1e9:.3f} nS; "
          f"C1 {C1 * 1e12:g} pF, C2 {C2 * 1e12:g} pF")
    print("derived at tt -> chosen:")
    wrong = []
    for what, derived, value, count in derivations(corners()["tt"]):
        print(f"  {what}: {derived:.3f} -> {value:g}")
        if not math.isclose(round(derived) if count else derived, value, rel_tol=1e-9):
            wrong.append(what)
    if wrong:
        print(f"error: the tables or budgets no longer give the cells' values: {'; '.join(wrong)}", file=sys.stderr)
        return 1
    report_ota("ota", points)
    report_ota("ota_d", points, tests)
    report_bias(points, tests)
    report_buf(points)
    return 0


if __name__ == "__main__":
    sys.exit(main())
