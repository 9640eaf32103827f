"""Command bench tails: the bias chain's ratios at the OTAs' tails (design-review R1, R3, F7; architecture.md,
"Blocks", bias). Operating points of the whole IP (notch.fixture) at codes 15, 16 and 17, normal mode, vin at
vcm. Prints g1's tail unit at code 16 (i_tail_pa) and the steps 15 -> 16 (the trim DAC's major carry: the 15
units of bits 0 to 3 off, bit 4's 16 on; its DNL budget is 0.1 % of I_t) and 16 -> 17, and g3's tail over g1's
tail unit at code 16 (g3_ratio; by count, 4/9 for Q = 1.5). Test mode's 1/8 (F7) is the testmode bench's, from
its transient: test mode's operating point was not found here at tt and slow_cold (docs/failures.md, entry 11).
The tail devices are found by their nets in the netlist in use (notch.fixture.tail_probe), schematic or
extracted."""

from notch.fixture import run, set_code, start, tail_probe

PRECISE = ".option abstol=1e-14\n"
from notch.spice import Setting


def main():
    setting = Setting.from_environment()
    tail1, tail3 = tail_probe(setting, "xg1", "ota"), tail_probe(setting, "xg3", "ota_d")
    # The steps are ratios of currents near 0.6 nA to 1e-4: ngspice's default tolerances (reltol 1e-4, abstol
    # 1 pA) let the same operating point land 2e-4 apart from two starting points (docs/failures.md, entry 46)
    control = PRECISE + start(setting.vdd, save="all")
    for k, code in enumerate((15, 16, 17), start=1):
        control += set_code(code, setting.vdd) + "op\n"
        control += f"let i1_{code} = abs({tail1})\nlet i3_{code} = abs({tail3})\n"
    # each op is its own plot (op1 to op3): the figures name them
    control += "let i_tail_pa = 1e12 * op2.i1_16\n"
    control += "let step_15_16_pct = 100 * (op2.i1_16 / op1.i1_15 - 1)\n"
    control += "let step_16_17_pct = 100 * (op3.i1_17 / op2.i1_16 - 1)\n"
    control += "let g3_ratio = op2.i3_16 / op2.i1_16\n"
    control += "print i_tail_pa step_15_16_pct step_16_17_pct g3_ratio\n.endc"
    values = run(setting, "tails", "dc {vcm}", control)
    for key in ("i_tail_pa", "step_15_16_pct", "step_16_17_pct", "g3_ratio"):
        if key not in values:
            raise RuntimeError(f"tails: {key} was not printed")
        print(f"{key} = {values[key]:.6g}")
    print(f"op_retries = {setting.op_retries}")


if __name__ == "__main__":
    main()
