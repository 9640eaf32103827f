"""The circuit around the IP that the command benches and the tester share: supplies, the PTAT input,
the trim pins, test mode, vcm, vin and the ADC's 2 pF (architecture.md, "Ports"). vin and vcm each come from
their source through SOURCE_R (100 kohm), the largest source impedance the port table supports (design-review
D6); the sources keep the names vin and vcm, so `alter vin` still sets vin's level."""

from pathlib import Path

from notch.spice import OperatingPointError, SpiceError, read_raw

VCM = 0.4


def bits(code):
    """The trim pins t0..t4 (t4 the MSB) of a code in 0..31, as 0 or 1."""
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} is outside 0..31")
    return [(code >> k) & 1 for k in range(5)]


SOURCE_R = "100k"  # vin's and vcm's source impedance: the largest the port table supports (design-review D6)
FIXED_LOAD = "cadc out 0 2p\n"  # the ADC's input as a fixed 2 pF (architecture.md, "Ports")


def circuit(vin="dc {vcm}", tm="0", nodeset=True, load=FIXED_LOAD):
    """The IP in its bench. Pins t0..t4 start at code 16 (parameters b0..b4); set_code alters their
    sources. tm and vin take source specifications; tm reaches its pin through the tester's driver, 1 Mohm
    into 20 pF (a 20 us time constant: a smooth edge, docs/failures.md, entry 9); vdd and iptat come from
    the corner. With nodeset, the operating point's search starts at the settled levels of n1, y, out and the
    bias chain's nodes (benches/nodeset.sp; docs/failures.md, entries 6 and 11). load: the elements on out
    (default the fixed 2 pF)."""
    return f"""\
.param vcm={VCM} b0=0 b1=0 b2=0 b3=0 b4=1
vdd  vdd 0 {{vdd}}
vcm  vcms 0 {{vcm}}
rvcm vcms vcm {SOURCE_R}
vin  vins 0 {vin}
rvin vins vin {SOURCE_R}
iref vdd ibias {{iptat}}
vt0  t0 0 {{b0*vdd}}
vt1  t1 0 {{b1*vdd}}
vt2  t2 0 {{b2*vdd}}
vt3  t3 0 {{b3*vdd}}
vt4  t4 0 {{b4*vdd}}
vtm  tmd 0 {tm}
rtm  tmd tm 1meg
ctm  tm 0 20p
xdut vin vcm ibias t0 t1 t2 t3 t4 tm out vdd 0 notch
""" + load + (NODESET if nodeset else "")


NODESET = (Path(__file__).resolve().parent.parent / "benches/nodeset.sp").read_text()  # shared with the decks


def run(setting, name, vin, control, tm="0", load=FIXED_LOAD):
    """Run circuit(vin, tm) followed by `control` and return its values. The operating point's search
    starts from the settled levels of the IP's nodes in this folder (warm_start, found once a folder); where
    all of ngspice's methods fail from there, from the nodeset of benches/nodeset.sp; and where they fail from
    that too, the same deck runs once more from ngspice's own start, and a failure there stands
    (docs/failures.md, entry 6). Every start seeks the same operating point; none changes the circuit. Each
    start after the first adds one to setting.op_retries."""
    if setting.warm is None:
        setting.warm = warm_start(setting)
    starts = ([("", setting.warm)] if setting.warm else []) + [("_nodeset", NODESET), ("_nonodeset", "")]
    for k, (suffix, nodeset) in enumerate(starts):
        deck = circuit(vin, tm, nodeset=False, load=load) + nodeset + control
        try:
            return setting.run(name + (suffix if k else ""), deck)
        except OperatingPointError:
            if k == len(starts) - 1:
                raise
            setting.op_retries += 1


WARM_NODES = ("xdut.", "out", "ibias")  # the IP's own nodes and its two pins that no source holds


def warm_start(setting):
    """A nodeset of every node of the IP at its settled levels (mid code, normal mode, vin at vcm), from one
    operating point in setting's folder (warm_op.raw), or "" where that operating point falls back from ngspice's
    own start and from the nodeset of benches/nodeset.sp. ngspice's own start comes first: it converged at every
    corner, where the nodeset fell back at slow_cold at mid code (docs/failures.md, entry 45). From it, the search of a deck at another code, mode or vin takes a few
    Newton steps, where from benches/nodeset.sp it took about 1000 in gmin stepping (5.5 s of a 7.8 s run;
    docs/failures.md, entry 45). The PSP devices' inner nodes (names with #) take no nodeset."""
    control = ".control\nset num_threads=1\nsave all\nop\nwrite warm_op.raw\n.endc\n"
    for name, nodeset in (("warm_op", ""), ("warm_op_nodeset", NODESET)):
        try:
            setting.run(name, circuit(nodeset=False) + nodeset + control)
            break
        except OperatingPointError:
            setting.op_retries += 1
    else:
        return ""
    names, values = read_raw(setting.folder / "warm_op.raw")
    pairs = [(n[2:-1], v) for n, v in zip(names, values[0])
             if n.startswith("v(") and "#" not in n and n[2:-1].startswith(WARM_NODES)]
    if not pairs:
        raise SpiceError(f"{setting.folder / 'warm_op.raw'} holds no node of the IP")
    lines, line = [], ".nodeset"
    for node, value in pairs:
        item = f" v({node})={value:.7g}"
        if len(line) + len(item) > 200:
            lines.append(line)
            line = "+"
        line += item
    return "\n".join(lines + [line]) + "\n"


def pins(vdd, code):
    """The trim pins' sources at a code, for decks that hold the bias without the whole IP (vdd in V)."""
    return "".join(f"vt{k} t{k} 0 {b * vdd:.6g}\n" for k, b in enumerate(bits(code)))


def set_code(code, vdd):
    """Control lines that set a code's pins by altering their sources (vdd in V: the corner's supply); the
    next analysis takes them in. A mismatch sample keeps its draw across the alterations."""
    return "".join(f"alter vt{k} dc={b * vdd:.6g}\n" for k, b in enumerate(bits(code)))


def start(vdd, code=None, save="v(out)"):
    """The control section's start: one thread, the saved vectors, then the pins of `code` if given."""
    lines = f".control\nset num_threads=1\nsave {save}\n"
    return lines + (set_code(code, vdd) if code is not None else "")


T_SWITCH = 0.02   # s: settled normal mode before tm rises
T_END = 0.42      # s: about 24 periods after the switch: a well-nulled start of 0.4 mV pk-pk takes 12 periods to
                  # reach the count's 5 mV, then 6 more (slow_cold sample 16 at 0.32 s: docs/failures.md, entry 24)
T_FIRST = 0.26    # s: the count's first, shorter run (benches/testmode.py): 14 periods after the switch, where an
                  # entry with the kick of tm and the 1 mV step starts counting within about 5 periods (79 ms at tt)
                  # and ends 5 periods later; a count that does not complete in it runs again to T_END
T_LONG = 0.7      # s: the count's last run, where it does not complete by T_END either: fast_hot sample 7 at vin = vcm
                  # started counting at 0.34 s after a well-nulled kick (docs/failures.md, entry 35)
EDGE = 10e-6      # s: the tm ramp and the input step, together; tm then passes the driver in circuit(). 100 us
                  # stalled the step control at ibias in most slow_cold samples with vin 20 mV from vcm; 10 us stalls
                  # too, in other runs (the nominal slow_cold entry): not a fix (docs/failures.md, entry 20)
FALL = 10e-6      # s: tm's fall ramp when the tester leaves test mode, then the same driver (the pin falls with its
                  # 20 us time constant). The step control stalled where the pin passed about 0.45 to 0.55 V with a
                  # 100 us ramp (tt, slow_cold) and a 1 ms ramp (slow_cold); 10 us ran through at both (hand runs,
                  # first steering); with the redesigned bias the slow_cold exit stalls again (entry 20)


def subckt(setting, cell):
    """The text of subcircuit CELL in the netlist in use: setting.netlist's includes, and the files they include in
    turn (signoff's cells file includes the extracted cells' files)."""
    import re

    includes = re.compile(r'^\.include\s+"?([^"\n]+?)"?\s*$', flags=re.M | re.I)
    paths = includes.findall(setting.netlist)
    for path in paths:
        text = Path(path).read_text()
        paths += [str(Path(path).parent / inner) for inner in includes.findall(text)]
        block = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, flags=re.M | re.S | re.I)
        if block:
            return block.group(0)
    raise SpiceError(f"no subcircuit {cell} in the netlist's files")


def tail_device(setting, cell):
    """The tokens of CELL's tail device line (ota or ota_d) in the netlist in use: a PMOS with its gate on vbp between
    vdd and another net (the schematic's tail unit; an extracted cell's devices are renumbered and may have drain
    and source swapped; its dummies have drain and source on one net). The first such device is taken: every tail
    unit is a copy of the same diode."""
    for line in subckt(setting, cell).splitlines():
        tokens = line.split(";")[0].split()
        if len(tokens) > 5 and tokens[0][0] in "xX" and tokens[2] == "vbp" and tokens[5] == "sg13_lv_pmos" \
                and "vdd" in (tokens[1], tokens[3]) and tokens[1] != tokens[3]:
            return tokens
    raise SpiceError(f"no tail device (gate vbp, source vdd) in {cell}")


def tail_probe(setting, instance, cell):
    """The ngspice vector of the tail device's current (tail_device) in xdut.INSTANCE, a CELL: the sign is the
    caller's abs, since an extracted device may have drain and source swapped."""
    return f"@n.xdut.{instance}.{tail_device(setting, cell)[0].lower()}.nsg13_lv_pmos[ids]"


# The transients' options. abstol 5e-14 A: the test-mode branches carry 30 pA, and with the default 1 pA the step
# control stalled at the tm edge (docs/failures.md, entry 7; with cshunt too, at tm's fall, entry 22); at 1e-14 A
# the operating point's search failed in a tt sample (entry 22). cshunt 1 fF from every node to ground, less than the
# wiring of any drawn node: without it the step control stalled where nodes with no capacitance of their own (the
# devices' internal nodes, the mirror stacks' inner nodes) moved fast, at the tm edge, the power-up and the ADC's
# switched load (docs/failures.md, entry 21).
TRAN_OPTIONS = ".option abstol=5e-14 cshunt=1e-15\n"


def run_testmode(setting, code, vin_dc=0.0, step=1e-3, t_end=T_END, t_fall=None):
    """One test-mode entry at a code, as the tester makes it (design-review.md F3): settled normal mode with
    vin at vcm + vin_dc, then tm rises and vin steps by `step` at the same instant (step 0: tm alone, as the
    tester's kick null uses it), simulated to t_end. With t_fall (s), tm's source falls again over FALL from
    t_fall, through the same driver, and vin keeps its step: the tester leaving test mode. Returns (time,
    v(out) after the switch, v_settled, values) with values holding g3's tail current before (i3_normal) and
    after (i3_test) the switch, and with t_fall over the run's last 5 ms (i3_back)."""
    import numpy as np

    t0, t1 = T_SWITCH, T_SWITCH + EDGE
    before, after = f"{{vcm+{vin_dc:.6g}}}", f"{{vcm+{vin_dc + step:.6g}}}"
    vin, tm = f"pwl(0 {before} {t0} {before} {t1} {after})", f"pwl(0 0 {t0} 0 {t1} {{vdd}}"
    tm += f" {t_fall:.9g} {{vdd}} {t_fall + FALL:.9g} 0)" if t_fall is not None else ")"
    tail3 = tail_probe(setting, "xg3", "ota_d")
    control = TRAN_OPTIONS + start(setting.vdd, code, f"v(out) {tail3}")
    control += f"tran 20u {t_end} 0 50u\n"
    control += f"meas tran v_settled avg v(out) from={t0 - 5e-3} to={t0}\n"
    control += f"meas tran i3_normal avg {tail3} from={t0 - 5e-3} to={t0}\n"
    control += f"meas tran i3_test avg {tail3} from={t0 + 10e-3} to={t0 + 20e-3}\n"
    keys = ["v_settled", "i3_normal", "i3_test"]
    name = f"testmode_code{code}_dc{1e6 * vin_dc:.0f}u_step{1e6 * step:.0f}u"
    name += f"_end{1e3 * t_end:.0f}m" if t_end != T_END else ""
    if t_fall is not None:
        control += f"meas tran i3_back avg {tail3} from={t_end - 5e-3} to={t_end}\n"
        keys.append("i3_back")
        name += f"_fall{1e6 * t_fall:.0f}u"
    control += f"wrdata {name}.txt v(out)\n.endc"
    values = run(setting, name, vin, control, tm)
    for key in keys:
        if key not in values:
            raise RuntimeError(f"testmode at code {code}: the measure {key} found nothing")
    data = np.loadtxt(setting.folder / f"{name}.txt")
    keep = data[:, 0] >= T_SWITCH
    return data[keep, 0], data[keep, 1], values["v_settled"], values
