"""Command bench model_thd: the Verilog-A model's THD for 50 mV pk-pk at 10 Hz (the locked stretch row
thd_10hz_50mvpp), at the bench's corner and at the code that the model's own trim finds there.

The model's parameters at every code come from block runs made here (notch.model.at_codes); each code's pole
frequency from a fit of the model's AC response (notch.acfit), and the code is the one whose pole lies nearest
60 Hz (notch.trim.Sweep.nearest). Then a transient of the model with vin = vcm + 25 mV sin(2 pi 10 Hz t): settled
for 0.3 s (the biquad's envelope decays with Q / (pi f0), about 8 ms), then 0.5 s, five periods, resampled
uniformly; each harmonic's amplitude is the projection of out onto its sine and cosine over the whole periods.
THD = sqrt(sum of harmonics 2 to 10 squared) / fundamental."""

import sys

import numpy as np

from notch import acfit, model
from notch.fixture import SOURCE_R
from notch.spice import Setting, SpiceError
from notch.trim import Sweep

AMPLITUDE = 0.025  # V: 50 mV pk-pk
F_TONE = 10.0
T_SETTLE, T_END = 0.3, 0.8
HARMONICS = range(2, 11)


def main():
    setting = Setting.from_environment()
    params, _ = model.at_codes(setting, range(32))
    codes = sorted(params)
    lines = [params[c].instance(f"c{c}", f"vin vcm tm o{k}", source_r=SOURCE_R) for k, c in enumerate(codes)]
    f, h, _ = model.model_ac(setting, "thd_codes", lines, len(codes), low=False)
    code = Sweep({c: acfit.fit(f, h[k]) for k, c in enumerate(codes)}).nearest(1.0)
    p = params[code]
    # tight tolerances: the harmonics sit far below the fundamental
    deck = ".option reltol=1e-7 abstol=1e-18 vntol=1e-10\n" + model.MODEL_CARD
    deck += f"vcm vcm 0 {model.VCM}\nvin vin 0 sin({model.VCM} {AMPLITUDE} {F_TONE})\nvtm tm 0 0\n"
    deck += p.instance("t", "vin vcm tm out", source_r=SOURCE_R) + "cadc out 0 2p\n"
    deck += f".control\nset num_threads=1\ntran 20u {T_END} 0 20u\nlinearize v(out)\n"
    deck += f"wrdata thd_tran.txt v(out)\n.endc\n"
    setting.run("thd_tran", deck)
    data = np.loadtxt(setting.folder / "thd_tran.txt")
    t, v = data[:, 0], data[:, 1]
    keep = t >= T_SETTLE
    t, v = t[keep], v[keep] - v[keep].mean()
    periods = int(round((t[-1] - t[0]) * F_TONE))
    if periods < 4:
        raise SpiceError(f"the transient holds {periods} whole periods after settling, not 4 or more")
    keep = t <= t[0] + periods / F_TONE
    t, v = t[keep], v[keep]

    def amplitude(k):
        w = 2 * np.pi * k * F_TONE
        return 2 * np.hypot(np.mean(v * np.sin(w * t)), np.mean(v * np.cos(w * t)))

    fundamental = amplitude(1)
    harmonics = [amplitude(k) for k in HARMONICS]
    thd = np.sqrt(np.sum(np.square(harmonics))) / fundamental
    print(f"code = {code}")
    print(f"f_pole_model_hz = {acfit.fit(f, h[codes.index(code)]).f_pole:.6g}")
    print(f"fundamental_mv = {1e3 * fundamental:.6g}")
    for k, a in zip(HARMONICS, harmonics):
        print(f"# harmonic {k}: {1e6 * a:.4g} uV")
    print(f"thd_pct = {100 * thd:.4g}")
    print(f"thd_db = {20 * np.log10(thd):.4g}")
    print(p.printout(), end="")


if __name__ == "__main__":
    sys.exit(main())
