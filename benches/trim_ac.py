"""Command bench trim_ac: the code from the AC pole frequency, then the trimmed response.

Prints, for the worse of the two codes a tester could choose (notch.trim): atten_60_db (gain at DC minus gain
at 60 Hz), gain_20_rel_db and gain_200_rel_db (relative to DC gain), and beside them the codes, their pole
and zero frequencies, Q and e (design-review F4); code_margin, the two codes' least distance in codes from the
ends of the range 0..31 (design-review R1); op_retries, the runs made again because an operating point fell
back (design-review R7). The codes evaluated by the search (notch.trim.sweep) are printed as comments."""

import sys

from notch import acfit
from notch.fixture import run, start
from notch.spice import Setting, read_ac
from notch.trim import sweep


def main():
    setting = Setting.from_environment()
    found = sweep(setting)
    results = []
    for code in dict.fromkeys(found.codes()):
        control = start(setting.vdd, code) + "ac dec 4 0.001 0.01\nlet gdc = vdb(out)[0]\nprint gdc\n"
        control += f"ac lin 2001 10 250\nwrdata trimmed_code{code}.txt v(out)\n.endc"
        gdc = run(setting, f"trimmed_code{code}", "dc {vcm} ac 1", control)["gdc"]
        f, h = read_ac(setting.folder / f"trimmed_code{code}.txt")
        results.append((gdc - acfit.gain_db(f, h, 60.0), acfit.gain_db(f, h, 20.0) - gdc, acfit.gain_db(f, h, 200.0) - gdc, code))
    for code, biquad in found.poles.items():
        print(f"# code {code:2d}: f_pole {biquad.f_pole:8.4f} Hz  Q {biquad.q:.4f}  f_zero {biquad.f_zero:8.4f} Hz  e {biquad.e:+.5f}")
    atten, g20, g200, code = min(results)
    high, low = found.codes()
    print(f"code_high = {high}")
    print(f"code_low = {low}")
    print(f"code_worst = {code}")
    print(f"code_margin = {min(min(c, 31 - c) for c in (high, low))}")
    print(f"f_pole_hz = {found.poles[code].f_pole:.6g}")
    print(f"f_zero_hz = {found.poles[code].f_zero:.6g}")
    print(f"q = {found.poles[code].q:.5g}")
    print(f"e_pct = {100 * found.poles[code].e:.4g}")
    print(f"atten_60_db = {atten:.5g}")
    print(f"gain_20_rel_db = {max((r[1] for r in results), key=abs):.5g}")
    print(f"gain_200_rel_db = {max((r[2] for r in results), key=abs):.5g}")
    print(f"op_retries = {setting.op_retries}")


if __name__ == "__main__":
    sys.exit(main())
