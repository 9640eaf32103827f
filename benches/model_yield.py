"""Command bench model_yield: 500 mismatch samples of the Verilog-A model, each trimmed as trim_ac trims the
transistors, and the share whose trimmed 60 Hz attenuation is 20 dB or more (the locked stretch row
model_yield_500), at the bench's corner.

The model's parameters at every code come from block runs made here (notch.model.at_codes), and the blocks'
mismatch sigmas from mismatch runs of the blocks alone made here (notch.model.sigmas, at mid code 16). Each sample
draws, with a fixed seed: g1's and g2's Gm and Vos (ota's sigmas, independently), g3's (ota_d's), the bias's tail
current errors for g1 and g2 together and for g3 (their covariance), and C1 and C2. A sample keeps its draws at
every code; each code's nominal Gm and go come from that code's tail currents.

All 32 codes of all samples run in one AC analysis of the model (16000 instances). Each code's pole frequency comes
from a fit of the biquad (notch.acfit), the codes from notch.trim.Sweep.codes() (the pole offset by the worst
test-mode error, 0.5 %, either way), and the attenuation is the gain at 1 mHz less the gain at 60 Hz; the worse of
the two codes counts. Prints yield_pct, the worst sample's attenuation and codes, the spread of codes, the spread of
attenuations, sigma(f_pole) at mid code, Q's range at the trimmed codes, the sigmas and the nominal parameters;
writes model_yield_samples.csv (sample, code_high, code_low, atten_db) for the plots.

The 16000 instances share the bench's ideal vin and vcm. model_match and model_thd feed each instance through its
own 100 kohm (design-review D6; notch.model.Params.instance, source_r); here the 32000 resistors and nodes took the
one AC run from 18 s to 2 min at slow_cold (docs/failures.md, entry 45). vin's 100 kohm into an instance's 16 pF is
a pole at 100 kHz, common to the whole response; vcm's carries C1's return current, R g1 = 9e-4 of g1's signal. The
yield with the resistors has not been run; model_match holds the model with them against the transistors."""

import sys
from dataclasses import replace

import numpy as np

from notch import acfit, model
from notch.spice import Setting
from notch.trim import TARGET_HZ, Sweep

SAMPLES = 500
SEED = 500
LIMIT_DB = 20.0


def draw(rng, p, s):
    """One sample's factors (each a function of the code's Params)."""
    b1, b3 = rng.multivariate_normal([0.0, 0.0], s.bias)
    z = rng.standard_normal(7)
    k1, k2 = (1 + b1) * (1 + s.gm1 * z[0]), (1 + b1) * (1 + s.gm1 * z[1])
    k3 = (1 + b3) * (1 + s.gm3 * z[2])
    v1, v2, v3 = s.vos1 * z[3], s.vos1 * z[4], s.vos3 * z[5]
    c1, c2 = 1 + s.c1 * z[6], 1 + s.c2 * rng.standard_normal()

    def at(q, name, nodes):
        return q.instance(name, nodes, g1=replace(q.g1.scaled(k1), vos=q.g1.vos + v1),
                          g2=replace(q.g1.scaled(k2), vos=q.g1.vos + v2),
                          g3=replace(q.g3.scaled(k3), vos=q.g3.vos + v3), c1=q.c1 * c1, c2=q.c2 * c2)
    return at


def main():
    setting = Setting.from_environment()
    params, tails = model.at_codes(setting, range(32))
    codes = sorted(params)
    s = model.sigmas(setting, params[16], tails)
    rng = np.random.default_rng(SEED)
    samples = [draw(rng, params[16], s) for _ in range(SAMPLES)]
    lines, index = [], 0
    for k, at in enumerate(samples):
        for c in codes:
            lines.append(at(params[c], f"s{k}c{c}", f"vin vcm tm o{index}"))
            index += 1
    f, h, h0 = model.model_ac(setting, "yield", lines, index)
    i60 = int(np.argmin(np.abs(f - TARGET_HZ)))
    rows, mid_poles, qs = [], [], []
    for k in range(SAMPLES):
        base = k * len(codes)
        poles = {c: acfit.fit(f, h[base + j]) for j, c in enumerate(codes)}
        mid_poles.append(poles[16].f_pole)
        high, low = Sweep(poles).codes()
        atten = {c: 20 * np.log10(abs(h0[base + codes.index(c)]) / abs(h[base + codes.index(c), i60]))
                 for c in (high, low)}
        worst = min(atten, key=atten.get)
        qs.append(poles[worst].q)
        rows.append((k + 1, high, low, atten[worst]))
    atten = np.array([r[3] for r in rows])
    worst = rows[int(np.argmin(atten))]
    all_codes = [c for r in rows for c in r[1:3]]
    with open(setting.folder / "model_yield_samples.csv", "w") as out:
        out.write("sample,code_high,code_low,atten_db\n")
        out.writelines(f"{k},{hi},{lo},{a:.5g}\n" for k, hi, lo, a in rows)
    print(f"samples = {SAMPLES}")
    print(f"yield_pct = {100 * np.mean(atten >= LIMIT_DB):.4g}")
    print(f"worst_atten_db = {worst[3]:.5g}")
    print(f"worst_sample = {worst[0]}")
    print(f"worst_codes = {worst[1]} {worst[2]}" if worst[1] != worst[2] else f"worst_code = {worst[1]}")
    print(f"median_atten_db = {np.median(atten):.5g}")
    print(f"atten_p1_db = {np.percentile(atten, 1):.5g}")
    print(f"code_min = {min(all_codes)}")
    print(f"code_max = {max(all_codes)}")
    print(f"code_sd = {np.std([r[1] for r in rows]):.4g}")
    print(f"code_margin = {min(min(c, 31 - c) for c in all_codes)}")
    print(f"f_pole_mid_mean_hz = {np.mean(mid_poles):.6g}")
    print(f"sigma_f_pole_mid_pct = {100 * np.std(mid_poles) / np.mean(mid_poles):.4g}")
    print(f"q_min = {min(qs):.4g}")
    print(f"q_max = {max(qs):.4g}")
    print(s.printout(), end="")
    print(params[16].printout(), end="")


if __name__ == "__main__":
    sys.exit(main())
