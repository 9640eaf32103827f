"""Command bench vin_offset: the trimmed attenuation with vin's DC off vcm (design-review R4, F8).

The code is found with vin at vcm, as in trim_ac (notch.trim: the two codes nearest 60 Hz for
f_pole (1 +- 0.5%)). With the code held, the response runs with vin's DC at vcm, at vcm + offset and at
vcm - offset (notch.acpoint.response); the corner is the header's.

    python3 benches/vin_offset.py [--offset V]   vin - vcm at the range's ends (default 0.02 V, the port table's limit)

Prints, for the worse of the two codes (the lower of its two offset attenuations): atten_plus_db and
atten_minus_db (gain at DC minus gain at 60 Hz, as trim_ac), atten_min_db (the lesser of the two), and the
fitted pole and Q at each offset against those at vin = vcm, in %."""

import argparse
import sys

from notch import acpoint
from notch.spice import Setting
from notch.trim import sweep


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--offset", type=float, default=0.02, help="vin - vcm at the ends of the range (V)")
    offset = parser.parse_args().offset
    setting = Setting.from_environment()
    found = sweep(setting)
    runs = {}
    for code in dict.fromkeys(found.codes()):
        runs[code] = {label: acpoint.response(setting, code, f"offset_code{code}_{label}", dc)
                      for label, dc in (("zero", 0.0), ("plus", offset), ("minus", -offset))}
    code = min(runs, key=lambda c: min(runs[c]["plus"].atten_60(), runs[c]["minus"].atten_60()))
    resp = runs[code]
    fit = {label: r.biquad() for label, r in resp.items()}
    high, low = found.codes()
    print(f"code_high = {high}")
    print(f"code_low = {low}")
    print(f"code_worst = {code}")
    print(f"offset_mv = {1e3 * offset:.4g}")
    for label, r in resp.items():
        print(f"# vin - vcm {label}: f_pole {fit[label].f_pole:.4f} Hz, Q {fit[label].q:.4f}, "
              f"f_zero {fit[label].f_zero:.4f} Hz, f_min {r.minimum()[0]:.4f} Hz, at 60 Hz {r.atten_60():.3f} dB")
    print(f"atten_zero_db = {resp['zero'].atten_60():.5g}")
    for label in ("plus", "minus"):
        print(f"atten_{label}_db = {resp[label].atten_60():.5g}")
        print(f"f_pole_{label}_pct = {100 * (fit[label].f_pole / fit['zero'].f_pole - 1):.4g}")
        print(f"q_{label}_pct = {100 * (fit[label].q / fit['zero'].q - 1):.4g}")
    print(f"atten_min_db = {min(resp['plus'].atten_60(), resp['minus'].atten_60()):.5g}")


if __name__ == "__main__":
    sys.exit(main())
