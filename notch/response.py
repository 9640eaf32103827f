"""The main job: the filter at the typical corner. Finds the trimmed code from the AC pole frequencies
(notch.trim's search), then the response from 1 Hz to 1 kHz at mid code 16 and at the trimmed code,
prints their figures and plots both (build/response_tt.png unless another path is given).

    python3 -m notch.response [PNG]
"""

import sys
from pathlib import Path

import numpy as np

from notch import acfit
from notch.fixture import run, start
from notch.spice import ROOT, Setting, read_ac
from notch.trim import sweep


def response(setting, code):
    """(f, H) from 1 Hz to 1 kHz with extra points around 60 Hz, and the DC gain in dB, at one code."""
    control = start(setting.vdd, code) + "ac dec 4 0.001 0.01\nlet gdc = vdb(out)[0]\nprint gdc\n"
    control += f"ac dec 200 1 1000\nwrdata wide_code{code}.txt v(out)\nac lin 2001 30 120\nwrdata band_code{code}.txt v(out)\n.endc"
    gdc = run(setting, f"response_code{code}", "dc {vcm} ac 1", control)["gdc"]
    f1, h1 = read_ac(setting.folder / f"wide_code{code}.txt")
    f2, h2 = read_ac(setting.folder / f"band_code{code}.txt")
    f = np.concatenate([f1, f2])
    order = np.argsort(f)
    return f[order], np.concatenate([h1, h2])[order], gdc


def main(png=None):
    png = Path(png or ROOT / "build/response_tt.png")
    setting = Setting.from_environment("tt", folder=ROOT / "build/runs/response_tt")
    found = sweep(setting)
    trimmed = found.nearest(1.0)
    curves = {}
    for label, code in (("mid code 16", 16), (f"trimmed, code {trimmed}", trimmed)):
        f, h, gdc = response(setting, code)
        f_min, g_min = acfit.minimum(*[a[(f >= 30) & (f <= 120)] for a in (f, h)])
        biquad = acfit.fit(f, h)  # mid code 16 need not be among the codes that the search evaluated
        print(f"{label}: f_pole {biquad.f_pole:.3f} Hz, Q {biquad.q:.3f}, "
              f"notch {f_min:.3f} Hz, depth {gdc - g_min:.2f} dB, at 60 Hz {gdc - acfit.gain_db(f, h, 60.0):.2f} dB, "
              f"at 20 Hz {acfit.gain_db(f, h, 20.0) - gdc:+.3f} dB, at 200 Hz {acfit.gain_db(f, h, 200.0) - gdc:+.3f} dB")
        curves[label] = (f, 20 * np.log10(np.abs(h)))

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for label, (f, g) in curves.items():
        ax.semilogx(f, g, label=label)
    ax.axvline(60, color="grey", lw=0.6, ls=":")
    ax.axhline(-20, color="grey", lw=0.6, ls="--")
    ax.set(xlabel="frequency (Hz)", ylabel="gain vin to out (dB)", ylim=(-60, 3),
           title="daymark-notch, transistors at tt (python3 -m notch.response)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(loc="lower left", fontsize=8)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)
    print(f"plot: {png}")


if __name__ == "__main__":
    main(*sys.argv[1:])
