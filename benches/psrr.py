"""Command bench psrr: supply rejection at the trimmed code (design-review R6).

The code is found as in trim_ac (notch.trim: the two codes nearest 60 Hz for f_pole (1 +- 0.5%)). At each
code, AC from 10 to 250 Hz with a unit AC source on vdd, read at out.

What the ripple reaches: vdd, and the trim pins that are high, since a pin tied high sits on vdd (the
sources of fixture.circuit get the same AC as vdd); the IP's every vdd pin, its n-wells and its bias chain
with them. What it does not reach: vin and vcm (ideal sources at DC: ripple common to both is vcm_ac's
case, design-review F5), the pins at 0 and tm (on vss), and the PTAT input, an ideal current source from
vdd in fixture.circuit, which carries no ripple into ibias (a real PTAT cell's own rejection is not counted).

Prints, for the worse of the two codes (the lower rejection at 60 Hz): psrr_60_db = -(gain from vdd to out
at 60 Hz in dB), psrr_20_db and psrr_200_db beside it, the least rejection over 10 to 250 Hz with its
frequency, and psrr_60_vdd_only_db, the same at 60 Hz with the high pins held still (vdd's own paths)."""

import sys

import numpy as np

from notch.fixture import bits, run, start
from notch.spice import Setting, read_ac
from notch.trim import sweep


def rejection(setting, code):
    """(f, H from vdd and the high pins to out, H from vdd alone to out) at one code."""
    name = f"psrr_code{code}"
    control = start(setting.vdd, code) + "alter vdd acmag=1\n"
    control += f"ac lin 481 10 250\nwrdata {name}_vdd.txt v(out)\n"
    control += "".join(f"alter vt{k} acmag=1\n" for k, b in enumerate(bits(code)) if b)
    control += f"ac lin 481 10 250\nwrdata {name}_pins.txt v(out)\n.endc"
    run(setting, name, "dc {vcm}", control)
    f, h_vdd = read_ac(setting.folder / f"{name}_vdd.txt")
    f2, h_pins = read_ac(setting.folder / f"{name}_pins.txt")
    if len(f2) != len(f) or not np.allclose(f, f2):
        raise RuntimeError(f"{name}: the two sweeps' frequencies differ")
    return f, h_pins, h_vdd


def psrr_db(f, h, at_hz):
    """-(gain in dB) at at_hz, interpolated in dB."""
    return float(-np.interp(at_hz, f, 20 * np.log10(np.abs(h))))


def main():
    setting = Setting.from_environment()
    found = sweep(setting)
    runs = {code: rejection(setting, code) for code in dict.fromkeys(found.codes())}
    code = min(runs, key=lambda c: psrr_db(runs[c][0], runs[c][1], 60.0))
    f, h, h_vdd = runs[code]
    worst = int(np.argmax(np.abs(h)))
    high, low = found.codes()
    print(f"code_high = {high}")
    print(f"code_low = {low}")
    print(f"code_worst = {code}")
    print(f"psrr_20_db = {psrr_db(f, h, 20.0):.5g}")
    print(f"psrr_200_db = {psrr_db(f, h, 200.0):.5g}")
    print(f"psrr_least_db = {-20 * np.log10(abs(h[worst])):.5g}")
    print(f"psrr_least_hz = {f[worst]:.5g}")
    print(f"psrr_60_vdd_only_db = {psrr_db(f, h_vdd, 60.0):.5g}")
    print(f"psrr_60_db = {psrr_db(f, h, 60.0):.5g}")


if __name__ == "__main__":
    sys.exit(main())
