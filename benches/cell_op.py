"""Command bench cell_op: the OTA cells' operating points alone (issue "Thick-oxide mirrors", item 1's gate;
architecture.md, "Revision after the drawn core": each converges alone first, at every corner, with the real
bias, from the nodeset and from ngspice's own start).

Each deck holds the bias cell (at mid code, from the corner's iptat) and one OTA as a unity-gain follower, its
non-inverting input at vcm (0.4 V) and its output on its inverting input: ota on vbp; ota_d on vbp3 in normal
mode (tm low) and in test mode (tm high, its tail at 1/8). Each deck's operating point is sought twice: from the
nodeset (the bias chain's levels of benches/nodeset.sp, the OTA's tail at 0.6 V, its mirror node at 0.4 V, out at
vcm; in test mode vbp3 at vdd - 0.3 V and the mirror node at 0.3 V, its levels at the 1/8 tail, and the tail
left free: at 0.6 V the search failed at slow_cold) and from ngspice's
own start (no nodeset). The test-mode decks carry the options of every test-mode run (notch.fixture.TRAN_OPTIONS:
abstol 5e-14 A for the 30 pA branches, cshunt 1 fF): the IP is in test mode only in transients, which use them.
Test mode's starts are a record that no row judges (signoff/notch.toml): alone at its 31 pA tail, ota_d's search
converges from one start or the other depending on the netlist (schematic or extracted) and the options
(docs/failures.md, entry 38), and the IP enters test mode only in a transient from normal mode. A start that falls back to a transient operating point, or
fails, prints 0; one that converges prints 1 with the mirror's diode voltage (Vgs of the sg13_hv_nmos diode) and
the output. The bench exits non-zero only when ngspice itself fails otherwise (an error that is not the search's).
"""

from notch.fixture import TRAN_OPTIONS, pins
from notch.spice import OperatingPointError, Setting

VCM = 0.4

# (name, cell, bias port it takes, tm)
CASES = (("ota", "ota", "vbp", 0), ("ota_d", "ota_d", "vbp3", 0), ("ota_d_tm", "ota_d", "vbp3", 1))


def deck(cell, port, tm, vdd, nodeset):
    body = f"""\
vdd   vdd 0 {{vdd}}
vcm   vcm 0 {VCM}
iref  vdd ibias {{iptat}}
{pins(vdd, 16)}vtm   tm 0 {tm * vdd:.6g}
xbias ibias t0 t1 t2 t3 t4 tm vbp vbp3 vbpb vdd 0 bias
xdut  vcm out out {port} vdd 0 {cell}
cb    vbpb 0 1p
"""
    if nodeset:
        # test mode's levels: vbp3 and the mirror's diode sit lower at g3's 1/8 tail
        d1, vbp3, tail = (0.3, 0.3, "") if tm else (0.4, 0.5, " v(xdut.tail)=0.6")
        body += (f".nodeset v(out)={VCM}{tail} v(xdut.d1)={d1} v(ibias)=0.6 v(xbias.ni)=0.3 "
                 f"v(xbias.nt)=0.25 v(vbp)={{vdd-0.35}} v(vbp3)={{vdd-{vbp3}}} v(vbpb)={{vdd-0.35}} "
                 f"v(xbias.dref)={{vdd-0.35}}\n")
    if tm:
        body += TRAN_OPTIONS
    return body + ".control\nset num_threads=1\nop\nlet vgs_mirror = v(xdut.d1)\nlet vout = v(out)\nprint vgs_mirror vout\n.endc\n"


def main():
    setting = Setting.from_environment()
    for name, cell, port, tm in CASES:
        for start, nodeset in (("nodeset", True), ("own", False)):
            try:
                values = setting.run(f"cell_op_{name}_{start}", deck(cell, port, tm, setting.vdd, nodeset))
            except OperatingPointError as error:
                print(f"# {name} from {start}: {error}")
                print(f"{name}_op_{start} = 0")
                continue
            for key in ("vgs_mirror", "vout"):
                if key not in values:
                    raise RuntimeError(f"cell_op: {key} was not printed for {name} from {start}")
            print(f"{name}_op_{start} = 1")
            print(f"{name}_vgs_mirror_{start} = {values['vgs_mirror']:.6g}")
            print(f"{name}_out_{start} = {values['vout']:.6g}")


if __name__ == "__main__":
    main()
