"""Command bench model_match: the Verilog-A model's notch centre against the transistors', at the bench's corner and
mid code 16 (specification.md: "must match the transistors' notch centre within 2%"; the locked row
model_notch_centre_match).

The model's parameters come from block runs made here, at this corner and code (notch.model.tails for the bias's
levels, notch.model.nominal); the transistors' response is the whole IP's AC at the same code, as benches/notch_ac.sp
makes it. Each notch centre is the frequency of |H|'s minimum (notch.acfit.minimum) over 30 to 120 Hz in 0.015 Hz
steps. Prints
f_notch_err_pct = 100 (f_model / f_transistors - 1), both centres, both fitted biquads, and the model's parameters."""

import sys

from notch import acfit, model
from notch.fixture import SOURCE_R, run, start
from notch.spice import Setting, read_ac

CODE = 16
BAND = "lin 6001 30 120"


def main():
    setting = Setting.from_environment()
    p = model.nominal(setting, model.tails(setting, [CODE]).levels[CODE])
    run(setting, "match_transistors", "dc {vcm} ac 1",
        start(setting.vdd, CODE) + f"ac {BAND}\nwrdata match_transistors.txt v(out)\n.endc")
    f, h = read_ac(setting.folder / "match_transistors.txt")
    fm, hm, _ = model.model_ac(setting, "match_model", [p.instance("m", "vin vcm tm o0", source_r=SOURCE_R)], 1, points=BAND, low=False)
    f_tr, depth_tr = acfit.minimum(f, h)
    f_mod, depth_mod = acfit.minimum(fm, hm[0])
    for name, (ff, hh) in (("transistors", (f, h)), ("model", (fm, hm[0]))):
        b = acfit.fit(ff, hh)
        print(f"# {name}: f_pole {b.f_pole:.4f} Hz  Q {b.q:.4f}  f_zero {b.f_zero:.4f} Hz  e {b.e:+.5f}")
    print(f"code = {CODE}")
    print(f"f_notch_transistors_hz = {f_tr:.6g}")
    print(f"f_notch_model_hz = {f_mod:.6g}")
    print(f"f_notch_err_pct = {100 * (f_mod / f_tr - 1):.4g}")
    print(f"q_transistors = {acfit.fit(f, h).q:.5g}")
    print(f"q_model = {acfit.fit(fm, hm[0]).q:.5g}")
    print(p.printout(), end="")
    print(f"op_retries = {setting.op_retries}")


if __name__ == "__main__":
    sys.exit(main())
