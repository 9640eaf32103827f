"""Command bench trim_pvt: trimmed once, then across supply and temperature (design-review R2).

The code is found at 1.2 V, 27 C and 20 nA as a tester would find it (notch.trim: the two codes nearest 60 Hz
for f_pole (1 +- 0.5%)). With the code held, the response is run at 1.08 V and 1.32 V (27 C), and at 0 C and
70 C (1.2 V), the PTAT input following the temperature (iptat = 20 nA (T + 273.15) / 300.15). The supply,
temperature and PTAT input are set after signoff's header (notch.acpoint.at) and read back from each run's
operating point; a run whose condition did not take effect stops the bench. The process and the models
are the header's: the row runs at tt; at another corner the same points run on that corner's process.

Prints, for the worse of the two codes (the lower least attenuation): at each point the 60 Hz attenuation
(gain at DC minus gain at 60 Hz, as trim_ac), the notch's shift against the trim point in % (the |H|
minimum's frequency, shift_min, and the fitted pole, shift_pole), and atten_min_db, the least of the four
points' attenuations."""

import sys

from notch import acpoint
from notch.spice import Setting
from notch.trim import sweep

TRIM = (1.2, 27.0)   # V, C: where the tester trims
POINTS = (("1v08", 1.08, 27.0), ("1v32", 1.32, 27.0), ("0c", 1.2, 0.0), ("70c", 1.2, 70.0))


def checked(resp, vdd, temp, name):
    """resp, once its run is shown to have used the supply, temperature and PTAT input asked for."""
    want = acpoint.iptat(temp)
    if abs(resp.vdd - vdd) > 1e-6 or abs(resp.temp - temp) > 1e-6 or abs(resp.iptat - want) > 1e-3 * want:
        raise RuntimeError(f"{name}: ran at {resp.vdd} V, {resp.temp} C, {resp.iptat:.4g} A, not {vdd} V, {temp} C, {want:.4g} A")
    return resp


def main():
    setting = Setting.from_environment()
    trim_at = acpoint.at(setting, *TRIM)
    found = sweep(trim_at)
    runs = {}
    for code in dict.fromkeys(found.codes()):
        name = f"pvt_code{code}_trim"
        ref = checked(acpoint.response(trim_at, code, name), *TRIM, name)
        points = {}
        for label, vdd, temp in POINTS:
            name = f"pvt_code{code}_{label}"
            points[label] = checked(acpoint.response(acpoint.at(setting, vdd, temp), code, name), vdd, temp, name)
        runs[code] = (ref, points)
    code = min(runs, key=lambda c: min(r.atten_60() for r in runs[c][1].values()))
    ref, points = runs[code]
    f_min0, f_pole0 = ref.minimum()[0], ref.biquad().f_pole
    high, low = found.codes()
    print(f"code_high = {high}")
    print(f"code_low = {low}")
    print(f"code_worst = {code}")
    for label, resp in (("trim", ref), *points.items()):
        f_min, q = resp.minimum()[0], resp.biquad()
        print(f"# {label}: ran at {resp.vdd:.4g} V, {resp.temp:.4g} C, iptat {1e9 * resp.iptat:.5g} nA; "
              f"f_min {f_min:.4f} Hz, f_pole {q.f_pole:.4f} Hz, Q {q.q:.4f}, at 60 Hz {resp.atten_60():.3f} dB")
    print(f"atten_trim_db = {ref.atten_60():.5g}")
    for label, resp in points.items():
        print(f"atten_{label}_db = {resp.atten_60():.5g}")
        print(f"shift_min_{label}_pct = {100 * (resp.minimum()[0] / f_min0 - 1):.4g}")
        print(f"shift_pole_{label}_pct = {100 * (resp.biquad().f_pole / f_pole0 - 1):.4g}")
    print(f"atten_min_db = {min(r.atten_60() for r in points.values()):.5g}")


if __name__ == "__main__":
    sys.exit(main())
