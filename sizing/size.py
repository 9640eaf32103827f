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
from sizing.gmid import AS_DRAWN, STACKS, TABLES, single_key, stack_key

Q_E = 1.602176634e-19
K_B = 1.380649e-23

# Mismatch: the kit's own figures, from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib
# and sg13g2_moshv_mismatch.lib, where delvto and factuo are drawn with sigma = *_mm / sqrt(m l w) (l, w in um):
# A_VT in V um, A_beta in um; and W and L of every instance with an absolute sigma of dw_mm and dl_mm
# (sg13g2_mos{lv,hv}_mod_mismatch.lib: w = agauss(w, sg13g2_*_dw_mm, 1)), so a narrow device's current has a width
# error of dw / W.
A_VT = {"nmos": 3.9e-3, "pmos": 2.2e-3,     # sg13g2_lv_{nmos,pmos}_delvto_mm
        "hv_nmos": 7.0e-3}                  # sg13g2_hv_nmos_delvto_mm: the thick oxide's larger A_VT (known-traps.md)
A_BETA = {"nmos": 0.005, "pmos": 0.0033,    # sg13g2_lv_{nmos,pmos}_factuo_mm
          "hv_nmos": 0.005}                 # sg13g2_hv_nmos_factuo_mm
DW = {"nmos": 4e-3, "pmos": 4e-3, "hv_nmos": 3e-3}  # um, sg13g2_{lv_nmos,lv_pmos,hv_nmos}_dw_mm (4, 4, 3 nm)
DL = {"nmos": 2e-3, "pmos": 2e-3, "hv_nmos": 3e-3}  # um, sg13g2_{lv_nmos,lv_pmos,hv_nmos}_dl_mm (2, 2, 3 nm)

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
    kind: str        # "nmos" or "pmos" (sg13_lv), or "hv_nmos" (sg13_hv_nmos)
    w: float         # um, one element
    l: float         # um, one element
    m: float = 1     # parallel units (separate instances, m=, or a cascode's W in um over the table's 1 um)
    series: int = 1  # elements in series (a stack)

    @property
    def drawn(self):
        """Swept as drawn (stacks, narrow devices), or scaled from W = 1 um."""
        return self.series > 1 or (self.w, self.l) in AS_DRAWN.get(self.kind, ())

    @property
    def key(self):
        if self.series > 1:
            return stack_key(self.series, self.w, self.l)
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


def stack(elements, w, l=0.13):
    assert stack_key(elements, w, l) in STACKS
    return Dev("nmos", w, l, 1, elements)


def shape(dev, m=None):
    """(W um, L um, parallel units, elements in series) as tests/test_sizing.py reads a cell."""
    return (dev.w, dev.l, dev.m if m is None else m, dev.series)


# ota (g1, g2): cells/ota.sp
TAIL = Dev("pmos", 2, 20)            # one unit of vbp's diode: the copy ratio is a count; 40 um2 for about 1% copy
PAIR = Dev("pmos", 2, 40)            # 80 um2 for offset (sigma dVth 0.25 mV); L 40 um for gain; W/L 1/20 keeps weak
                                     # inversion; n-well on the tail (R6), so Vsb = 0
MIRROR = Dev("hv_nmos", 3.2, 12.6)   # one sg13_hv_nmos a side (architecture.md, "Revision after the drawn core"):
                                     # the thick oxide leaks about 0.6 pA at Vgs = 0, ff/70 C, where a long thin-oxide
                                     # device passes 0.9 to 2.7 nA against the 0.29 nA branch, so no series stack and
                                     # no inner nodes for the operating-point search (failures 26 to 28); 40 um2, the
                                     # revision's area for sigma(eps) 3.5 % (V2: sigma(f_pole) = sigma(eps) / 2.83),
                                     # though the tables give 3.8 to 4.8 % at gm/ID 24 to 31 /V (make size); W/L 1/4
                                     # holds the diode's Vgs under 0.5 V at slow_cold (F10) and its node near 0.1 pF
# ota_d (g3): cells/ota_d.sp, the same pair, a compact mirror for the test-mode error (F2)
TAIL_D = Dev("pmos", 0.3, 200)       # W/L 1/667: Vsg above 5 U_T at the 31 pA test-mode tail, ff/70 C (F7); W 0.3 um
                                     # halves W 0.15 um's width error (4 nm / W); 60 um2
MIRROR_D = Dev("hv_nmos", 1.2, 4.8)  # one sg13_hv_nmos a side, 5.8 um2: a small node (budget 20 fF with wiring),
                                     # since its delay acts as -C_m/2 on y and +C_m/2 in test mode (F2); W/L 1/4 as
                                     # ota's for the same Vgs; its larger offset only moves n1, and its ratio error
                                     # (10 to 13 %) moves Q (R3); it leaks about 0.4 pA at ff/70 C, against the 15 pA
                                     # test-mode branch

# bias: cells/bias.sp. Every NMOS copy is cascoded (R2); every array is separate unit instances (R1).
NUNIT = stack(2, 1, 100)             # NMOS unit: two W 1 um L 100 um in series, W/L 1/200, 200 um2: 0.15 nA at Vgs = 0
                                     # at ff/70 C against 2 to 5 nA a unit; gm/I near 20 /V
IN_UNITS = 4                         # input diode and its 1:1 copies (trim reference, vbpb): 5 nA a unit at iptat
NT_UNITS = 9                         # I_t's diode and its 1:1 copy into vbp: 2.2 nA a unit at mid code, the same
                                     # array that g3's branch counts from (8 of 9 units: 8/9 I_t)
CAS = stack(4, 1)                    # NMOS cascode: four minimum-L elements in series (the highest sg13_lv threshold:
                                     # its Vgs stays above 4 U_T at ff/70 C); tables per um of W
CAS_W = 4.5                          # um, the cascode of an iptat-sized branch (20 nA in 4.5 um); every other cascode
                                     # is drawn at the same density, W by the current it carries (cascode_w)
TRIM_UNIT = Dev("pmos", 1, 20)       # trim unit: 20 um2, sigma(dI/I) about 1.5% a unit
TRIM_REF = 64                        # units in the reference diode: I_t = iptat (48 + code) / 64
TRIM_FIXED = 48                      # fixed units: mid code 16 gives I_t = iptat; codes 0..31 span -25% to +23%
TRIM_BITS = (1, 2, 4, 8, 16)         # binary-weighted bits t0..t4
SWITCH = Dev("nmos", 0.15, 0.13)     # steering switch into nt, per unit of a bit: 2^k minimum devices for bit k, so an on
                                     # switch's gate tunnelling current (2% of the bit at ff/70 C) scales with the bit
DUMP = Dev("pmos", 0.15, 0.13)       # steering dump to vss, per unit of a bit: holds an off bit's drain near |Vtp|
VBP_UNITS = 34                       # vbp's diode, in ota tail units: a tail carries I_t / 34 (0.59 nA at tt) for
                                     # g = 9 nS with the wells on the tails; derived in vbp_units(), checked in main()
G3_UNITS = (1, 7)                    # g3's branch, in units of I_t's array: always on, and steered to vdd in test
                                     # mode, so g3 keeps 1/8 of its bias there (F2, F7)
VBP3_UNITS = 68                      # vbp3's diode, in ota_d tail units: 8/9 I_t over 68 = I_t / 76.5 a tail, 4/9 of
                                     # g1's; derived in vbp3_units(), checked in main()
BUF_UNIT = Dev("pmos", 4, 2)         # buffer unit: W/L 2 for the buffer's larger currents at small Vsg
VBPB_UNITS = 2                       # vbpb's diode: 2 units at iptat (the cascoded copy xcb)

# buf: cells/buf.sp, two-stage Miller
BUF_TAIL_UNITS = 4                   # stage-1 tail: twice vbpb's diode, I1 = 2 iptat: the UGF and internal slew that the
                                     # ADC's switched 2 pF needs (design-review R8)
BUF_PAIR = Dev("pmos", 4, 4)         # each side 2 units (ABBA): 32 um2 a side sets flicker and sigma(Vos); body on tail
BUF_MIRROR = stack(32, 4)            # each side four 8-stacks of (4/0.13) in series: W/L 4/4.16, 16.6 um2
BUF_CS = stack(8, 4).units(3)        # stage 2: three 8-stacks in parallel, W/L 12/1.04, 12 x the mirror at 12 x its current
BUF_LOAD_UNITS = 24                  # stage-2 load: 24 units = 12 iptat: pulls the ADC's reset 2 pF up at 120 mV/us (R8)
CC_SIDE = 35.0                       # um, cells/cc.sp: cap_cmim w = l, 1.84 pF: UGF near 30 kHz, 1/7 of the RHP zero
CMIM = (1.5e-15, 40e-18)             # F/um2, F/um edge (known-traps.md, "IHP SG13G2")

CODE_MID = 16
ITER = 12                            # fixed-point passes of the operating points (8 settle them to 1e-5 at fast_hot)

# Tolerances of the derived counts (main()): beyond them the tables no longer give the cells' values.
VBP_TOL = 1.0                        # units: one unit of 34 moves g by 2.9%, under two trim codes (3.1%)
VBP3_TOL = 0.02                      # relative: 2% on g3 moves Q from 1.5 to 1.53, inside the 1.6 of Budgets


def cc_value():
    return CMIM[0] * CC_SIDE ** 2 + CMIM[1] * 4 * CC_SIDE


def cascode_w(units, array=NT_UNITS):
    """A cascode's W by its current: units of an array whose `array` units carry iptat at mid code."""
    return round(CAS_W * units / array, 6)


def cascode(units, array=NT_UNITS):
    return CAS.units(cascode_w(units, array))


def bias_arrays():
    """{(drain, gate, source): (Dev of one unit, count)} of every device group of cells/bias.sp."""
    a = {("ibias", "ibias", "ni"): (cascode(IN_UNITS, IN_UNITS), 1),  # input cascode, diode-connected
         ("ni", "ni", "vss"): (NUNIT, IN_UNITS), ("cr", "ni", "vss"): (NUNIT, IN_UNITS),
         ("dref", "ibias", "cr"): (cascode(IN_UNITS, IN_UNITS), 1),
         ("cb", "ni", "vss"): (NUNIT, IN_UNITS), ("vbpb", "ibias", "cb"): (cascode(IN_UNITS, IN_UNITS), 1),
         ("dref", "dref", "vdd"): (TRIM_UNIT, TRIM_REF), ("nt", "dref", "vdd"): (TRIM_UNIT, TRIM_FIXED),
         ("nt", "nt", "vss"): (NUNIT, NT_UNITS), ("cp", "nt", "vss"): (NUNIT, NT_UNITS),
         ("vbp", "ibias", "cp"): (cascode(NT_UNITS), 1), ("vbp", "vbp", "vdd"): (TAIL, VBP_UNITS),
         ("c3a", "nt", "vss"): (NUNIT, G3_UNITS[0]), ("vbp3", "ibias", "c3a"): (cascode(G3_UNITS[0]), 1),
         ("c3b", "nt", "vss"): (NUNIT, G3_UNITS[1]), ("vbp3", "ibias", "c3b"): (cascode(G3_UNITS[1]), 1),
         ("vdd", "tm", "c3b"): (cascode(G3_UNITS[1]), 1),  # the steering cascode: takes c3b's units in test mode
         ("vbp3", "vbp3", "vdd"): (TAIL_D, VBP3_UNITS), ("vbpb", "vbpb", "vdd"): (BUF_UNIT, VBPB_UNITS)}
    for b, m in enumerate(TRIM_BITS):
        a[(f"d{b}", "dref", "vdd")] = (TRIM_UNIT, m)
        a[(f"d{b}", f"t{b}", "nt")] = (SWITCH, m)
        a[(f"d{b}", f"t{b}", "vss")] = (DUMP, m)
    return a


def chosen():
    """{cell: {instance, or (drain, gate, source) in bias: (W um, L um, parallel units, elements in series)}}."""
    ota = {"xmt": shape(TAIL), "xm1": shape(PAIR), "xm2": shape(PAIR), "xm3": shape(MIRROR), "xm4": shape(MIRROR)}
    ota_d = {**ota, "xmt": shape(TAIL_D), "xm3": shape(MIRROR_D), "xm4": shape(MIRROR_D)}
    bias = {nodes: (dev.w * dev.m, dev.l, count, dev.series) if dev.key == CAS.key else shape(dev, dev.m * count)
            for nodes, (dev, count) in bias_arrays().items()}  # a cascode: one device, its W the table's times m
    per_side = BUF_MIRROR.series // 8
    buf = {"xmt": shape(BUF_UNIT, BUF_TAIL_UNITS), "xm7": shape(BUF_UNIT, BUF_LOAD_UNITS)}
    buf.update({f"xm{s}{u}": shape(BUF_PAIR) for s in (1, 2) for u in "ab"})
    buf.update({f"xm{s}{u}": (BUF_MIRROR.w, BUF_MIRROR.l, 1, 8) for s in (3, 4) for u in "abcd"[:per_side]})
    buf.update({f"xm6{u}": (BUF_CS.w, BUF_CS.l, 1, BUF_CS.series) for u in "abc"[:BUF_CS.m]})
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
    for f in ("id", "gm", "gmb", "gds", "cg", "cgdo", "cjd", "sid", "sfl", "ig"):
        if f not in data:
            continue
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


def diode_loaded(dev, corner, i, gates):
    """A diode fed with i whose node also carries the gates in `gates`, (Dev, its Vds or None for the diode's own
    Vds), its own among them: (|Vgs|, the diode's channel current), the gates' tunnelling current taken off i."""
    v = diode(dev, corner, i)
    for _ in range(4):
        leak = sum(float(at(g, corner, "ig", v, v if vds is None else vds)[0]) for g, vds in gates)
        v = diode(dev, corner, i - leak)
    return v, i - leak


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
    """dbeta / beta of the device: the kit's factuo over the area, and its elements' own W and L draws (4 and 2 nm
    each), averaged over the elements (parallel units and series elements, each its own instance)."""
    count = dev.m * dev.series
    return math.sqrt(A_BETA[dev.kind] ** 2 / dev.area + ((DW[dev.kind] / dev.w) ** 2 + (DL[dev.kind] / dev.l) ** 2)
                     / count)


def sigma_width(dev):
    """The part of sigma_beta from the drawn width alone: dw / W over sqrt(elements)."""
    return DW[dev.kind] / dev.w / math.sqrt(dev.m * dev.series)


def sigma_vos(pair, mirror, gm_pair, gm_mirror, i_side):
    """sigma(Vos) of a pair on a mirror, each side its own draw: the pair's dVth, the mirror's through
    gm_mirror / gm_pair, and both dbeta / beta (with W and L) as a current error i_side dbeta / beta over gm_pair."""
    return math.sqrt(2 * sigma_vt(pair) ** 2 + 2 * (sigma_vt(mirror) * gm_mirror / gm_pair) ** 2
                     + 2 * (i_side / gm_pair) ** 2 * (sigma_beta(pair) ** 2 + sigma_beta(mirror) ** 2))


def sigma_current(dev, n, c):
    """sigma(dI/I) of one device (or array) at a fixed gate voltage, weak inversion: dVth / (n U_T) and dbeta / beta."""
    return math.hypot(sigma_vt(dev) / (n * ut(c)), sigma_beta(dev))


def sigma_copy(dev_a, dev_b, n, c):
    """sigma(dI/I) of a copy: two devices (or arrays) at the same gate voltage, each its own draws."""
    return math.hypot(sigma_current(dev_a, n, c), sigma_current(dev_b, n, c))


# --- bias: the currents into the tails (cells/bias.sp)
def cascoded_copy(c, unit, v_gate, k, v_ibias, v_drain, i):
    """A copy (unit at v_gate) under a cascode k whose gate is ibias, its drain at v_drain(i): (i, Vds of the copy)."""
    v_c = v_gate
    for _ in range(ITER):
        v_c = v_ibias - vgs_for(k, c, i, max(v_drain(i) - v_c, 0.005), v_c)
        i = current(unit, c, v_gate, v_c)
    return i, v_c


def bias_point(c, code=CODE_MID, test=False):
    """Voltages (Vgs of the NMOS nodes, Vsg of the PMOS diodes) and currents of bias at one corner.

    The steering switches' drops are left out (their Vgs is 0.8 V or more and they pass nA), and so are the
    switches' tunnelling currents. In test mode c3b's units are steered to vdd by their cascode on tm. Each diode's node loses its gates' tunnelling
    current (the tables' ig, all of igs, igd and igb, every element): against an ngspice operating point of the
    notch at mid code this brings g1's tail to within 0.4% at tt (0.583 against 0.584 nA) and 3% at fast_hot
    (0.642 against 0.660 nA; without it the tables gave 0.595 and 0.694 nA): a diode's igd returns to its own
    node and a stack's inner elements' to its inner nodes, so ig overstates the loss, most at fast_hot."""
    ip, vdd = c.iptat, c.vdd
    unit_in, k_in = NUNIT.units(IN_UNITS), cascode(IN_UNITS, IN_UNITS)
    # the gates on each diode's node, its own among them: their tunnelling current is taken off what feeds it
    # The NMOS copies' Vds is taken as ni's: their cascodes' gate ibias sits one unit's and one cascode's Vgs up.
    v_copy = diode(unit_in, c, ip)
    on_ni = [(unit_in, None), (NUNIT.units(2 * IN_UNITS), v_copy)]            # xin; xcr, xcb
    on_dref = [(TRIM_UNIT.units(TRIM_REF), None),                                # the diode and every trim unit
               (TRIM_UNIT.units(TRIM_FIXED + sum(TRIM_BITS)), vdd / 2)]
    on_nt = [(NUNIT.units(NT_UNITS), None), (NUNIT.units(NT_UNITS + sum(G3_UNITS)), v_copy)]  # xnt; xcp, xc3a, xc3b
    on_vbp = [(TAIL.units(VBP_UNITS + 2), None)]                                 # the diode, g1's and g2's tails
    on_vbp3 = [(TAIL_D.units(VBP3_UNITS + 1), None)]                             # the diode, g3's tail
    on_vbpb = [(BUF_UNIT.units(VBPB_UNITS + BUF_TAIL_UNITS + BUF_LOAD_UNITS), None)]  # the diode, buf's tail and load
    p = {}
    p["v_ni"], p["i_ni"] = diode_loaded(unit_in, c, ip, on_ni)
    p["v_ibias"] = p["v_ni"] + diode(k_in, c, p["i_ni"], p["v_ni"])  # the cascodes' gates on ibias left out (11 um2)
    ref = TRIM_UNIT.units(TRIM_REF)
    p["i_ref"], p["v_cr"] = cascoded_copy(c, unit_in, p["v_ni"], k_in, p["v_ibias"],
                                          lambda i: vdd - diode_loaded(ref, c, i, on_dref)[0], p["i_ni"])
    p["v_ref"], p["i_ref_ch"] = diode_loaded(ref, c, p["i_ref"], on_dref)
    on = TRIM_FIXED + code
    off = sum(TRIM_BITS) - code
    i_t = p["i_ref_ch"] * on / TRIM_REF
    for _ in range(ITER):  # the on units at v_ref into nt's diode
        p["v_nt"], p["i_nt"] = diode_loaded(NUNIT.units(NT_UNITS), c, i_t, on_nt)
        i_t = current(TRIM_UNIT.units(on), c, p["v_ref"], vdd - p["v_nt"])
    p["i_t"] = i_t
    i_off = p["i_ref_ch"] * off / TRIM_REF
    for _ in range(ITER):  # the off bits' units into their dumps (source at d, gate and drain at 0: a diode)
        p["v_dump"] = diode(DUMP.units(4), c, i_off) if off else 0.0  # four dumps in parallel, one a bit that is off
        i_off = current(TRIM_UNIT.units(off), c, p["v_ref"], vdd - p["v_dump"]) if off else 0.0
    p["i_off"] = i_off
    nt = NUNIT.units(NT_UNITS)
    vbp = TAIL.units(VBP_UNITS)
    p["i_vbp"], p["v_cp"] = cascoded_copy(c, nt, p["v_nt"], cascode(NT_UNITS), p["v_ibias"],
                                          lambda i: vdd - diode_loaded(vbp, c, i, on_vbp)[0], p["i_nt"])
    p["v_bp"], p["i_vbp_ch"] = diode_loaded(vbp, c, p["i_vbp"], on_vbp)
    # g3's branch: c3a (always on) into vbp3; c3b into vbp3 (normal) or to vdd through its cascode on tm (test)
    vbp3 = TAIL_D.units(VBP3_UNITS)
    a, b = NUNIT.units(G3_UNITS[0]), NUNIT.units(G3_UNITS[1])
    i_a = p["i_nt"] * G3_UNITS[0] / NT_UNITS
    i_b = p["i_nt"] * G3_UNITS[1] / NT_UNITS
    for _ in range(ITER):
        p["v_bp3"], p["i_vbp3_ch"] = diode_loaded(vbp3, c, i_a + (0 if test else i_b), on_vbp3)
        i_a, p["v_c3a"] = cascoded_copy(c, a, p["v_nt"], cascode(G3_UNITS[0]), p["v_ibias"],
                                        lambda i: vdd - p["v_bp3"], i_a)
        gs = vdd if test else vdd - p["v_bp3"]  # the steered cascode's drain: vdd in test mode, vbp3 in normal mode
        v_gate = vdd if test else p["v_ibias"]  # test: the cascode on tm, its gate at vdd
        i_b, p["v_c3b"] = cascoded_copy(c, b, p["v_nt"], cascode(G3_UNITS[1]), v_gate, lambda i: gs, i_b)
    p.update(i_c3a=i_a, i_c3b=i_b, i_vbp3=i_a + (0 if test else i_b))
    buf = BUF_UNIT.units(VBPB_UNITS)
    p["i_b"], p["v_cb"] = cascoded_copy(c, unit_in, p["v_ni"], k_in, p["v_ibias"],
                                        lambda i: vdd - diode_loaded(buf, c, i, on_vbpb)[0], p["i_ni"])
    p["v_bpb"] = diode_loaded(buf, c, p["i_b"], on_vbpb)[0]
    # from vdd: the trim reference, every trim unit (on into nt, off into the dumps), vbp's, g3's and vbpb's branches;
    # iptat itself comes from the pin
    p["supply"] = p["i_ref"] + i_t + i_off + p["i_vbp"] + i_a + i_b + p["i_b"]
    p["vds"] = {  # Vds of the copies and their cascodes, the trim units, the diodes' least
        "xcr": p["v_cr"], "xkr": vdd - p["v_ref"] - p["v_cr"], "xcb": p["v_cb"], "xkb": vdd - p["v_bpb"] - p["v_cb"],
        "xcp": p["v_cp"], "xkp": vdd - p["v_bp"] - p["v_cp"], "xc3a": p["v_c3a"], "xk3a": vdd - p["v_bp3"] - p["v_c3a"],
        "xc3b": p["v_c3b"], "xk3b": gs - p["v_c3b"], "trim": vdd - p["v_nt"], "xnt": p["v_nt"], "xin": p["v_ni"]}
    return p


def bias_sigmas(c, p):
    """sigma(dI/I) of every copy of bias at its operating point, and the pole frequency's and Q's at mid code."""
    n_in = slope(op(NUNIT.units(IN_UNITS), c, c.iptat, p["v_ni"]), c)
    n_nt = slope(op(NUNIT.units(NT_UNITS), c, p["i_t"], p["v_nt"]), c)
    n_trim = slope(op(TRIM_UNIT.units(TRIM_REF), c, p["i_ref"], p["v_ref"]), c)
    n_tail = slope(op(TAIL.units(VBP_UNITS), c, p["i_vbp"], p["v_bp"]), c)
    n_tail_d = slope(op(TAIL_D.units(VBP3_UNITS), c, p["i_vbp3"], p["v_bp3"]), c)
    n_buf = slope(op(BUF_UNIT.units(VBPB_UNITS), c, p["i_b"], p["v_bpb"]), c)
    on = TRIM_FIXED + CODE_MID
    s = {"input copy (xcr, 4 units : 4)": sigma_copy(NUNIT.units(IN_UNITS), NUNIT.units(IN_UNITS), n_in, c),
         "vbpb copy (xcb, 4 : 4)": sigma_copy(NUNIT.units(IN_UNITS), NUNIT.units(IN_UNITS), n_in, c),
         "DAC at mid code (64 : 64)": sigma_copy(TRIM_UNIT.units(TRIM_REF), TRIM_UNIT.units(on), n_trim, c),
         "I_t copy (xcp, 9 : 9)": sigma_copy(NUNIT.units(NT_UNITS), NUNIT.units(NT_UNITS), n_nt, c),
         "g3 branch (8 : 9)": sigma_copy(NUNIT.units(NT_UNITS), NUNIT.units(sum(G3_UNITS)), n_nt, c),
         "ota tail (1 : 34)": sigma_copy(TAIL.units(VBP_UNITS), TAIL, n_tail, c),
         "ota_d tail (1 : 68)": sigma_copy(TAIL_D.units(VBP3_UNITS), TAIL_D, n_tail_d, c),
         "buf tail (2 : 2)": sigma_copy(BUF_UNIT.units(VBPB_UNITS), BUF_UNIT.units(BUF_TAIL_UNITS), n_buf, c)}
    unit = sigma_current(TRIM_UNIT, n_trim, c)
    s_vbp_diode = sigma_current(TAIL.units(VBP_UNITS), n_tail, c)
    s_tail = sigma_current(TAIL, n_tail, c)
    # w0 = sqrt(g1 g2 / (C1 C2)): the chain to vbp's diode moves both tails; each tail's own draw moves w0 by half
    chain = [s["input copy (xcr, 4 units : 4)"], s["DAC at mid code (64 : 64)"], s["I_t copy (xcp, 9 : 9)"],
             s_vbp_diode]
    # Each OTA's own mirror: at DC its output current is zero, so a mirror ratio error eps unbalances the pair to
    # I2 = (1 + eps) I1, and gm = I_tail (1 + eps) / ((2 + eps) n U_T), eps / 2 high (docs/failures.md, entry 13)
    i_side, i_side_d = p["i_vbp"] / VBP_UNITS / 2, p["i_vbp3"] / VBP3_UNITS / 2
    s["ota mirror (gm: half of it)"] = mirror_eps(MIRROR, c, i_side)
    s["ota_d mirror (gm: half of it)"] = mirror_eps(MIRROR_D, c, i_side_d)
    s_gm, s_gm_d = s["ota mirror (gm: half of it)"] / 2, s["ota_d mirror (gm: half of it)"] / 2
    pole = math.sqrt(sum(x ** 2 for x in chain) + 2 * (s_tail / 2) ** 2 + 2 * (s_gm / 2) ** 2)
    # Q = sqrt(g1 g2 C2 / C1) / g3: the input copy and the DAC cancel; g3's chain against g1's and g2's remains
    s_vbp3_diode = sigma_current(TAIL_D.units(VBP3_UNITS), n_tail_d, c)
    s_tail_d = sigma_current(TAIL_D, n_tail_d, c)
    g3_branch = math.hypot(sigma_current(NUNIT.units(sum(G3_UNITS)), n_nt, c),
                           sigma_current(NUNIT.units(NT_UNITS), n_nt, c))
    q = math.sqrt(s["I_t copy (xcp, 9 : 9)"] ** 2 + s_vbp_diode ** 2 + 2 * (s_tail / 2) ** 2 + g3_branch ** 2
                  + s_vbp3_diode ** 2 + s_tail_d ** 2 + 2 * (s_gm / 2) ** 2 + s_gm_d ** 2)
    dnl = unit * math.sqrt(sum(TRIM_BITS)) / TRIM_REF  # bit 4's 16 units against the 15 below it, over iptat
    return {"copies": s, "pole": pole, "q": q, "dnl": dnl, "unit": unit, "tail_width": sigma_width(TAIL),
            "tail_d_width": sigma_width(TAIL_D)}


# --- the 5T OTA (cells/ota.sp, ota_d.sp)
# The mirror node d1's wiring, estimated until the hv cells are extracted: the pair's drain column, as on the drawn
# ota_d with the stack mirror (4.8 fF extracted, layout/draw.py), plus the mirror's own runs of d1 at the capacitance
# of a 0.26 um Metal1 line from the kit's Magic extraction figures ($PDK_ROOT/ihp-sg13g2/libs.tech/magic/
# ihp-sg13g2-extract.tech: 35.0 aF/um2 of area and 39.6 aF/um an edge to the substrate).
PAIR_COLUMN = 4.8e-15                        # F
M1_PER_UM = 35.0e-18 * 0.26 + 2 * 39.6e-18   # F/um, 88 aF/um
WIRE = PAIR_COLUMN + 40 * M1_PER_UM          # ota: d1 to both devices' gates and the diode's drains across the
                                             # common-centroid quad of two fingers a side (about 40 um), 8.3 fF
WIRE_D = PAIR_COLUMN + 8 * M1_PER_UM         # ota_d: d1 across two single devices side by side (about 8 um), 5.5 fF

# The mirrors' budgets (architecture.md, "Blocks" and "Revision after the drawn core"; design-review.md V2 to V4)
GAIN_MIN = 56.0       # dB, g1's and g2's DC gain at every corner: the test-mode term -0.25 / A1 (F2) and the residue
                      # e = 1 / A1 of lossy integrators (F4)
VOS_MAX = 1.5e-3      # V, ota's sigma(Vos) line (V3: the offset row, 15 mV worst of 30, is what binds)
EPS_MAX = 0.035       # ota's mirror ratio, sigma: eps moves each OTA's Gm by eps / 2, so sigma(f_pole) = eps / 2.83
                      # from g1's and g2's mirrors (V2), inside R1's 1.5 % with the bias chain's share
EPS_D = 0.085         # ota_d's, the revision's figure: g3's Gm moves by eps / 2 and Q with it (R3)
POLE_MIN = 10e3       # Hz, ota's mirror pole (its excess phase in F4's zero-pole split); the revision names slow_cold,
                      # the block table every corner, so every corner is checked
VGS_MAX = 0.5         # V, the mirror diodes' Vgs at slow_cold: xm1's Vsd, tail - d1, keeps its floor at 0.4 V inputs
BRANCH_TEST = 15e-12  # A, ota_d's branch in test mode: 1/8 of its 0.26 nA tail, halved
OFF_SHARE = 0.10      # of BRANCH_TEST: the off current of one mirror device at ff/70 C, Vgs = 0


@dataclass(frozen=True)
class Ota:
    tail: Dev       # the tail unit
    ref: Dev        # its reference diode in bias (tail units)
    mirror: Dev     # each side of the NMOS mirror
    node_budget: float  # F, the mirror node with its wiring (architecture.md, "Blocks")
    wire: float     # F, the mirror node's wiring (estimated above)
    eps_budget: float   # sigma of the mirror's ratio


def otas():
    return {"ota": Ota(TAIL, TAIL.units(VBP_UNITS), MIRROR, 0.15e-12, WIRE, EPS_MAX),
            "ota_d": Ota(TAIL_D, TAIL_D.units(VBP3_UNITS), MIRROR_D, 20e-15, WIRE_D, EPS_D)}


def mirror_eps(mirror, c, i_side):
    """sigma(eps) of a mirror's ratio I_out / I_in at its branch current: the two devices at one Vgs, each its own draw
    (Pelgrom), dVth through the diode's gm/ID (weak inversion: dI/I = gm/ID dVth) and dbeta / beta."""
    return sigma_copy(mirror, mirror, slope(op(mirror, c, i_side, diode(mirror, c, i_side)), c), c)


def area_for_eps(mirror, eps, gm_id):
    """um2 a side for sigma(eps) = eps at gm_id, from the dVth term alone: eps = sqrt(2) A_VT gm_id / sqrt(W L)."""
    return 2 * (A_VT[mirror.kind] * gm_id / eps) ** 2


def pair_point(c, i, mirror, pair=PAIR, well_on_vdd=False):
    """Tail and mirror-diode voltages of a PMOS pair carrying i, both inputs at VCM (each side takes i / 2)."""
    d1, tail = diode(mirror, c, i / 2), VCM + 0.4
    for _ in range(ITER):
        vsb = c.vdd - tail if well_on_vdd else 0.0  # every pair's n-well is on its tail now (R6)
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
    p1, p2 = op(PAIR, c, i / 2, tail - d1), op(PAIR, c, i / 2, tail - VCM)
    m3, m4 = op(mirror, c, i / 2, d1), op(mirror, c, i / 2, VCM)
    gm = p1["gm"]
    # d1: both devices' gates (PSP's cgg with both overlaps, less the diode's own gate-drain overlap, which joins d1
    # to itself), the diode's and xm1's drain junctions, xm1's gate-drain overlap, and the wiring
    c_gates = m3["cg"] - m3["cgdo"] + m4["cg"]
    c_m = c_gates + m3["cjd"] + p1["cjd"] + p1["cgdo"] + ota.wire
    vos = sigma_vos(PAIR, mirror, gm, m3["gm"], i / 2)
    s_th = (p1["sid"] + p2["sid"] + m3["sid"] + m4["sid"]) / gm ** 2  # the mirror's noise refers 1:1 (F9)
    s_fl = (p1["sfl"] + p2["sfl"] + m3["sfl"] + m4["sfl"]) / gm ** 2  # at 1 Hz
    n_tail = slope(op(ota.tail, c, i, vdd - tail), c)
    vds = {"xmt": vdd - tail, "xm1": tail - d1, "xm2": tail - VCM, "xm3": d1, "xm4": VCM}
    return {**pt, "gm": gm, "n": slope(p1, c), "gain_db": 20 * math.log10(p2["gm"] / (p2["gds"] + m4["gds"])),
            "c_m": c_m, "c_gates": c_gates, "f_m": m3["gm"] / (2 * math.pi * c_m), "vos": vos,
            "gm_id_m": m3["gm"] / (i / 2), "eps": sigma_copy(mirror, mirror, slope(m3, c), c),
            "off": current(mirror, c, 0.0, VCM),  # one mirror device at Vgs = 0, its drain at out (VCM)
            "systematic": ota_systematic(c, i, tail, d1, mirror), "noise": band_rms(s_th, s_fl), "s_th": s_th,
            "s_fl": s_fl, "vds": vds, "copy": sigma_copy(ota.tail, ota.ref, n_tail, c)}


def ota_systematic(c, i, tail, d1, mirror):
    """Input offset from the mirror's Vds imbalance: xm4 at VCM copies k times xm3's current (xm3 at d1), so the
    pair must split i as 1 : k; the offset is the difference of the two sides' Vsg at those currents."""
    k = current(mirror, c, d1, VCM) / current(mirror, c, d1, d1)
    i1, i2 = i / (1 + k), k * i / (1 + k)
    return vgs_for(PAIR, c, i2, tail - VCM) - vgs_for(PAIR, c, i1, tail - d1)


def band_rms(s_th, s_fl_1hz, band=BAND):
    """rms of white s_th plus s_fl_1hz / f over the band."""
    return math.sqrt(s_th * (band[1] - band[0]) + s_fl_1hz * math.log(band[1] / band[0]))


def vbp_units(c):
    """vbp's diode count for g: the tail current scales as 1 / count, and g needs I = 2 n U_T g (n at the pair,
    its well on its tail)."""
    f = ota_figures(c, bias_point(c)["v_bp"], otas()["ota"])
    target = tail_for(g_target(), f["n"], ut(c))
    return VBP_UNITS * f["i"] / target, target


def vbp3_units(c):
    """vbp3's diode count for g3 = 4 g / 9: g3 scales as 1 / count, against g1's gm from the same tables."""
    p = bias_point(c)
    g1 = ota_figures(c, p["v_bp"], otas()["ota"])["gm"]
    g3 = ota_figures(c, p["v_bp3"], otas()["ota_d"])["gm"]
    return VBP3_UNITS * g3 / (g1 * g3_target() / g_target())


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
    print("  sizes (W um, L um, x parallel units, elements in series):")
    for name, (w, l, m, series) in chosen()[cell].items():
        name = " ".join(name) if isinstance(name, tuple) else name
        print(f"    {name:18s} W {w:g}  L {l:g}  x{m:g}" + (f"  series {series}" if series > 1 else ""))


def margins(vds, c):
    floor = vds_floor(ut(c))
    return "  ".join(f"{k} {v:.3f} ({v - floor:+.3f})" for k, v in vds.items()), min(vds.values()) - floor


def report_ota(name, points, test_points=None):
    print(f"\n{name}")
    show_sizes(name)
    ota = otas()[name]
    budget_cm, mirror = ota.node_budget, ota.mirror
    print(f"    d1's wiring (estimated, PAIR_COLUMN and M1_PER_UM): {ota.wire * 1e15:.1f} fF")
    for cname, (c, p) in points.items():
        v_bias = p["v_bp"] if name == "ota" else p["v_bp3"]
        f = ota_figures(c, v_bias, ota)
        text, least = margins(f["vds"], c)
        floor = vds_floor(ut(c))
        print(f"  {cname}: I_tail {f['i'] * 1e9:.3f} nA ({f['i'] / 2 * 1e9:.3f} nA a branch)  "
              f"gm {f['gm'] * 1e9:.2f} nS  gm/ID {2 * f['gm'] / f['i']:.1f} /V  n {f['n']:.3f}")
        print(f"      gain {f['gain_db']:.1f} dB (xm2's Vsd {f['vds']['xm2']:.3f} V, floor 4 U_T + 50 mV "
              f"{floor:.3f} V)  sigma(Vos) {f['vos'] * 1e3:.2f} mV  systematic {f['systematic'] * 1e3:+.3f} mV")
        # the mirror: one sg13_hv_nmos a side
        print(f"      mirror: diode Vgs {f['d1']:.3f} V  gm/ID {f['gm_id_m']:.1f} /V  sigma(eps) {f['eps'] * 100:.2f}% "
              f"(Pelgrom, A_VT {A_VT[mirror.kind] * 1e3:g} mV um over {mirror.area:.1f} um2)  "
              f"off {f['off'] * 1e12:.3f} pA at Vgs = 0 ({f['off'] / (f['i'] / 2) * 100:.2f}% of the branch)")
        print(f"      mirror node {f['c_m'] * 1e15:.1f} fF (the hv gates {f['c_gates'] * 1e15:.1f} fF, wiring "
              f"{ota.wire * 1e15:.1f} fF): pole {f['f_m'] / 1e3:.1f} kHz; sigma(eps) {ota.eps_budget * 100:g}% would "
              f"need {area_for_eps(mirror, ota.eps_budget, f['gm_id_m']):.0f} um2 a side here")
        print(f"      noise 0.5-500 Hz {f['noise'] * 1e6:.1f} uV rms (white {math.sqrt(f['s_th']) * 1e9:.0f} nV/rtHz, "
              f"flicker {math.sqrt(f['s_fl']) * 1e6:.2f} uV/rtHz at 1 Hz)  "
              f"tail copy sigma(dI/I) {f['copy'] * 100:.2f}%")
        print(f"      Vds (margin over 4 U_T + 50 mV): {text}")
        if name == "ota":
            a1 = 10 ** (f["gain_db"] / 20)
            print(f"      f0 = g / (2 pi sqrt(C1 C2)) = {f['gm'] / (2 * math.pi * math.sqrt(C1 * C2)):.2f} Hz at mid "
                  f"code; the code for 60 Hz about {(TRIM_FIXED + CODE_MID) * g_target() / f['gm'] - TRIM_FIXED:.1f}")
            # V4: A1 carried into F2's test-mode error and F4's residue e = g_o1 C2 / (g3 C1) = 1 / A1
            print(f"      from g1's gain: test-mode term -0.25 / A1 = {-25 / a1:.3f}% (F2); residue e = 1 / A1 = "
                  f"{1 / a1:.4f} (F4: e <= 0.01); sigma(f_pole) from g1's and g2's mirrors eps / 2.83 = "
                  f"{f['eps'] / (2 * math.sqrt(2)) * 100:.2f}% (R1: 1.5% in all)")
        else:
            g1 = ota_figures(c, p["v_bp"], otas()["ota"])["gm"]
            print(f"      g3 / g1 {f['gm'] / g1:.4f} (4/9 = {4 / 9:.4f}): Q {Q_POLE * (4 / 9) / (f['gm'] / g1):.3f}; "
                  f"sigma(Q) from the mirror eps / 2 = {f['eps'] / 2 * 100:.2f}%")
        if test_points:
            ft = ota_figures(c, test_points[cname]["v_bp3"], ota)
            print(f"      test mode: I_tail {ft['i'] * 1e12:.1f} pA, {ft['i'] / f['i']:.4f} of normal (1/8 = 0.125); "
                  f"gm {ft['gm'] / f['gm']:.4f} of normal; branch {ft['i'] / 2 * 1e12:.1f} pA, a mirror device's off "
                  f"current {f['off'] / BRANCH_TEST * 100:.2f}% of {BRANCH_TEST * 1e12:g} pA; mirror pole "
                  f"{ft['f_m'] / 1e3:.2f} kHz, diode Vgs {ft['d1']:.3f} V, sigma(eps) {ft['eps'] * 100:.2f}%")
        checks = [(f"mirror node <= {budget_cm * 1e15:.0f} fF", f["c_m"] <= budget_cm)]
        if name == "ota":  # g1's gain (V4) at every corner; ota_d's gain sets no line
            checks = [(f"gain >= {GAIN_MIN:g} dB", f["gain_db"] >= GAIN_MIN),
                      (f"sigma(Vos) <= {VOS_MAX * 1e3:g} mV", f["vos"] <= VOS_MAX),
                      (f"sigma(eps) <= {EPS_MAX * 100:g}%", f["eps"] <= EPS_MAX), *checks,
                      (f"mirror pole >= {POLE_MIN / 1e3:g} kHz", f["f_m"] >= POLE_MIN)]
        else:
            checks = [(f"sigma(eps) <= {EPS_D * 100:g}%", f["eps"] <= EPS_D), *checks]
            if cname == "fast_hot":
                checks.append((f"off current <= {OFF_SHARE:.0%} of the test-mode branch",
                               f["off"] <= OFF_SHARE * BRANCH_TEST))
        if cname == "slow_cold":
            checks.append((f"diode Vgs <= {VGS_MAX:g} V", f["d1"] <= VGS_MAX))
        checks.append(("every Vds >= 4 U_T + 50 mV", least >= 0))  # at every corner (V4)
        print("      budget: " + "; ".join(f"{text} {flag(ok)}" for text, ok in checks))


def report_bias(points, tests):
    print("\nbias")
    show_sizes("bias")
    for cname, (c, p) in points.items():
        t = tests[cname]
        print(f"  {cname}: iptat {c.iptat * 1e9:.2f} nA  ref {p['i_ref'] * 1e9:.3f}  I_t {p['i_t'] * 1e9:.3f}  "
              f"vbp {p['i_vbp'] * 1e9:.3f}  vbp3 {p['i_vbp3'] * 1e9:.3f} (test {t['i_vbp3'] * 1e9:.3f})  "
              f"vbpb {p['i_b'] * 1e9:.3f} nA")
        print(f"      unit currents: vbp's diode unit {p['i_vbp_ch'] / VBP_UNITS * 1e9:.3f} nA, vbp3's "
              f"{p['i_vbp3_ch'] / VBP3_UNITS * 1e12:.1f} pA (test {t['i_vbp3_ch'] / VBP3_UNITS * 1e12:.1f} pA, "
              f"{t['i_vbp3_ch'] / p['i_vbp3_ch']:.4f} of normal; 1/8 = 0.125)")
        print(f"      copy gains (of the diodes' channel currents): xcr {p['i_ref'] / p['i_ni']:.4f}  "
              f"DAC {p['i_t'] / p['i_ref_ch']:.4f} "
              f"(counts {(TRIM_FIXED + CODE_MID) / TRIM_REF:.4f})  xcp {p['i_vbp'] / p['i_nt']:.4f}  "
              f"g3 branch {p['i_vbp3'] / p['i_nt']:.4f} (8/9 = {8 / 9:.4f}; test {t['i_vbp3'] / t['i_nt']:.4f}, "
              f"1/9 = {1 / 9:.4f})  xcb {p['i_b'] / p['i_ni']:.4f}")
        print(f"      gate tunnelling takes {1 - p['i_ni'] / c.iptat:.2%} of iptat at ni, {1 - p['i_nt'] / p['i_t']:.2%} "
              f"of I_t at nt, {1 - p['i_ref_ch'] / p['i_ref']:.2%} at dref, {1 - p['i_vbp_ch'] / p['i_vbp']:.2%} at vbp, "
              f"{1 - p['i_vbp3_ch'] / p['i_vbp3']:.2%} at vbp3")
        print(f"      nodes: ibias {p['v_ibias']:.3f}  ni {p['v_ni']:.3f}  dref {c.vdd - p['v_ref']:.3f}  "
              f"nt {p['v_nt']:.3f}  vbp {c.vdd - p['v_bp']:.3f}  vbp3 {c.vdd - p['v_bp3']:.3f} "
              f"(test {c.vdd - t['v_bp3']:.3f})  vbpb {c.vdd - p['v_bpb']:.3f} V")
        text, least = margins(p["vds"], c)
        print(f"      Vds (margin over 4 U_T + 50 mV): {text}")
        s = bias_sigmas(c, p)
        print("      sigma(dI/I): " + "  ".join(f"{k} {v * 100:.2f}%" for k, v in s["copies"].items()))
        print(f"      width error dw / W alone: ota tail unit {s['tail_width'] * 100:.2f}%, ota_d tail unit "
              f"{s['tail_d_width'] * 100:.2f}%; trim unit {s['unit'] * 100:.2f}%, code 15 to 16 step {s['dnl'] * 100:.3f}% "
              f"of I_t")
        print(f"      pole frequency at mid code from the copy chain (xcr, DAC, xcp, vbp's diode, g1's and g2's tails) "
              f"and g1's and g2's mirrors: sigma {s['pole'] * 100:.2f}%;  Q from g3's chain against g1's and g2's: sigma {s['q'] * 100:.2f}%")
        print(f"      supply {p['supply'] * 1e9:.1f} nA normal, {t['supply'] * 1e9:.1f} nA test (iptat itself from the pin)")
        budgeted = {k: v for k, v in s["copies"].items() if not k.startswith(("buf", "ota mirror", "ota_d mirror"))}  # bias's copies only: buf's tail sets no filter figure, the mirrors are the OTAs'
        worst = max(budgeted, key=budgeted.get)
        print(f"      budget: supply <= 40 nA {flag(p['supply'] <= 40e-9)}; copies' sigma(dI/I) <= 0.8% "
              f"{flag(s['copies'][worst] <= 0.008)} (worst {worst} {s['copies'][worst] * 100:.2f}%); "
              f"DNL <= 0.1% {flag(s['dnl'] <= 0.001)}; sigma(f_pole) <= 1.5% at mid code {flag(s['pole'] <= 0.015)}")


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
    """What the budgets imply, from the tables at c, beside the cells' values: (what, derived, chosen, allowed
    distance, how the distance is read: "units", "relative" or "exact")."""
    units, i_target = vbp_units(c)
    stage2 = (BUF_CS.w * BUF_CS.m / (BUF_CS.l * BUF_CS.series)) / (BUF_MIRROR.w / (BUF_MIRROR.l * BUF_MIRROR.series))
    tails = (sum(G3_UNITS) / NT_UNITS / VBP3_UNITS) / (1 / VBP_UNITS)
    return [("C1 / C2 (n1 swings 2/3 of vin; g3 = 4 g / 9)", 2.25, C1 / C2, 0, "exact"),
            (f"vbp's diode units (tail for g with the wells on the tails: 2 n U_T g = {i_target * 1e9:.3f} nA)",
             units, VBP_UNITS, VBP_TOL, "units"),
            ("vbp3's diode units (g3 = 4/9 of g1 from the tables)", vbp3_units(c), VBP3_UNITS, VBP3_TOL, "relative"),
            ("g3's tail over g1's by count: (8/9) / 68 against 1 / 34", 4 / 9, tails, 0, "exact"),
            ("mid code's units over the reference's (I_t = iptat)", 1.0, (TRIM_FIXED + CODE_MID) / TRIM_REF, 0, "exact"),
            ("g3's test-mode part of its branch (1/8, F2)", 0.125, G3_UNITS[0] / sum(G3_UNITS), 0, "exact"),
            ("cascode W of one I_t unit's branch (xk3a), um", CAS_W / NT_UNITS, cascode_w(G3_UNITS[0]), 1e-6, "units"),
            ("buffer tail units over vbpb's (I1 = 2 x vbpb's current, R8)", 2.0, BUF_TAIL_UNITS / VBPB_UNITS, 0, "exact"),
            ("stage-2 W/L over a mirror side's (their currents' ratio, so cc = x)", 2 * BUF_LOAD_UNITS / BUF_TAIL_UNITS,
             stage2, 0, "exact")]


def agrees(derived, value, allowed, how):
    if how == "units":
        return abs(derived - value) <= allowed
    if how == "relative":
        return abs(derived / value - 1) <= allowed
    return math.isclose(derived, value, rel_tol=1e-9)


def main():
    try:
        points = {name: (c, bias_point(c)) for name, c in corners().items()}
        tests = {name: bias_point(c, test=True) for name, c in corners().items()}
    except TablesMissing as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(f"g = 2 pi F0 sqrt(C1 C2) = {g_target() * 1e9:.3f} nS; g3 = 4 g / 9 = {g3_target() * 1e9:.3f} nS; "
          f"C1 {C1 * 1e12:g} pF, C2 {C2 * 1e12:g} pF")
    print("derived at tt -> chosen (allowed distance):")
    wrong = []
    for what, derived, value, allowed, how in derivations(corners()["tt"]):
        ok = agrees(derived, value, allowed, how)
        within = {"units": f"+-{allowed:g}", "relative": f"+-{allowed * 100:g}%", "exact": "exact"}[how]
        print(f"  {what}: {derived:.3f} -> {value:g} ({within}){'' if ok else '  DISAGREES'}")
        if not ok:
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
