"""Command bench tone: a 60 Hz tone at the trimmed code, in a transient (a review case of the plan: "A
60 Hz tone at the rated input moves the notch off 60 Hz"; design-review F8, D1).

The codes come from the AC pole frequency as in trim_ac (notch.trim: nearest 60 Hz for f_pole (1 +- 0.5%)).
At each of the two codes, vin carries 60 Hz at 50 mV pk-pk about vcm; the 60 Hz part of v(out) is taken by a
least-squares fit over the last two whole periods of a 120 ms run. The tone's start excites the poles, whose
envelope decays with 2Q / w0, 8 ms at Q 1.5 and 11 ms at Q 2: from 87 ms on it is under 4e-4 of the input, a few
hundredths of a dB on a 20 dB residual. The 5 and 20 mV records, 30 to 45 dB down, keep a 300 ms run and a
six-period fit. The nominal tt run's 300 ms record gave the same gain to 0.004 dB for a
two-period fit ending at 0.12 s as for the six periods ending at 0.3 s (docs/review.md, "The sampled tone and
count rows (D1, D2)"). Prints atten_50mv_db, the worse code's gain at DC minus its gain at 60 Hz for the tone; in a
nominal run also, recorded at that code, the same for 5 and 20 mV pk-pk (F8; a mismatch sample skips them, the
row judges 50 mV); and op_retries (design-review R7)."""

import numpy as np

from notch.fixture import run, start
from notch.spice import Setting
from notch.trim import sweep

F_TONE = 60.0
RUN = {50e-3: (0.12, 2), 5e-3: (0.3, 6), 20e-3: (0.3, 6)}  # tone (V pk-pk): run's end (s), whole periods fitted
# The transient's largest step, 20 us: within 0.03 dB of 10 us at tt; 50 and 100 us ran 2.6 and 5.6 times faster but
# moved the 50 mV attenuation by -0.21 and -0.16 dB and the 20 mV record by +0.6 dB (docs/failures.md, entry 45).
TMAX = "20u"


def tone_gain_db(setting, code, vpp):
    """Gain at DC and the tone's gain at 60 Hz (dB) at one code for a vpp (V pk-pk) tone."""
    control = start(setting.vdd, code, "v(out) v(vin)") + "ac dec 4 0.001 0.01\nlet gdc = vdb(out)[0]\nprint gdc\n"
    name = f"tone_code{code}_{1e3 * vpp:.0f}mv"
    t_end, periods = RUN[vpp]
    control += f"tran 20u {t_end} 0 {TMAX}\nlinearize v(out) v(vin)\nwrdata {name}.txt v(out) v(vin)\n.endc"
    vin = f"dc {{vcm}} ac 1 sin({{vcm}} {vpp / 2:.6g} {F_TONE})"
    gdc = run(setting, name, vin, control)["gdc"]
    data = np.loadtxt(setting.folder / f"{name}.txt")
    t, out, vin = data[:, 0], data[:, 1], data[:, 3]
    keep = t >= t_end - periods / F_TONE - 1e-9
    if keep.sum() < 100:
        raise RuntimeError(f"{name}: only {keep.sum()} samples in the last {periods} periods")
    return gdc, 20 * np.log10(amplitude(t[keep], out[keep]) / amplitude(t[keep], vin[keep]))


def amplitude(t, v):
    """Amplitude of the 60 Hz part of v(t): least-squares fit of offset, drift, cosine and sine (a plain
    Fourier sum would take a share of the 0.4 V level for the window's extra end sample)."""
    w = 2 * np.pi * F_TONE * t
    basis = np.column_stack([np.ones_like(t), t - t.mean(), np.cos(w), np.sin(w)])
    coef = np.linalg.lstsq(basis, v, rcond=None)[0]
    return float(np.hypot(coef[2], coef[3]))


def main():
    setting = Setting.from_environment()
    found = sweep(setting)
    results = []
    for code in dict.fromkeys(found.codes()):
        gdc, g60 = tone_gain_db(setting, code, 50e-3)
        results.append((gdc - g60, code))
    atten, code = min(results)
    print(f"code_worst = {code}")
    for vpp in () if setting.sampled else (5e-3, 20e-3):
        gdc, g60 = tone_gain_db(setting, code, vpp)
        print(f"atten_{1e3 * vpp:.0f}mv_db = {gdc - g60:.5g}")
    print(f"atten_50mv_db = {atten:.5g}")
    print(f"op_retries = {setting.op_retries}")


if __name__ == "__main__":
    main()
