"""Command bench noise: the code from the AC pole frequency (notch.trim), then .noise at out from 0.5 to 500 Hz
for each code a tester could choose, each code's output noise density (V/sqrt(Hz): columns f, onoise_spectrum)
written to noise_codeN_onoise.txt for the plots (notch/plots.py); prints the worse as vn_out_uvrms, and the
largest contributors by block (design-review F9) as the share of each block in the sum of squares of ngspice's
per-device integrated noise, and op_retries (design-review R7)."""

import collections
import re

from notch.fixture import run, start
from notch.spice import Setting
from notch.trim import sweep

BLOCK = re.compile(r"^onoise_total_[nr]\.xdut\.(\w+)\.\S+? = (\S+)$")
PART = re.compile(r"_(flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|rjund|rjuns|rsource|rwell|1overf|thermal) =")


def main():
    setting = Setting.from_environment()
    worst = None
    for code in dict.fromkeys(sweep(setting).codes()):
        control = start(setting.vdd, code, "all")
        control += "noise v(out) vin dec 50 0.5 500 1\n"
        control += f"setplot noise1\nwrdata noise_code{code}_onoise.txt onoise_spectrum\n"
        control += "setplot noise2\nlet vn_uvrms = 1e6 * onoise_total\nprint vn_uvrms\nprint all\n.endc"
        values = run(setting, f"noise_code{code}", "dc {vcm} ac 1", control)
        vn = values["vn_uvrms"]
        if worst is None or vn > worst[0]:
            worst = (vn, code)
    vn, code = worst
    shares = collections.defaultdict(float)
    for line in (setting.folder / f"noise_code{code}.log").read_text().splitlines():
        if (match := BLOCK.match(line)) and not PART.search(line):
            shares[match[1]] += float(match[2]) ** 2
    total = sum(shares.values())
    if not total:
        raise SystemExit("the .noise run printed no per-device noise")
    print(f"noise_code = {code}")
    for block, share in sorted(shares.items(), key=lambda item: -item[1])[:4]:
        print(f"share_{block}_pct = {100 * share / total:.3g}")
    print(f"vn_out_uvrms = {vn:.5g}")
    print(f"op_retries = {setting.op_retries}")


if __name__ == "__main__":
    main()
