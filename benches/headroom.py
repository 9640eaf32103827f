"""post of bench headroom: each OTA's least Vds margin from the node voltages that the deck measured.

Margin = |Vds| - (4 U_T + 50 mV) (architecture.md, "Blocks", ota; design-review F10). For each block:
tail Vsd = vdd - tail, pair Vsd = tail - d1 and tail - out, mirror diode Vds = d1, mirror output Vds = out."""

import os
import re
from pathlib import Path

log = (Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log").read_text()
v = {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", log)}
least = {}
for block in ("g1", "g2", "g3", "buf"):
    tail, d1, out = v[f"{block}_tail"], v[f"{block}_d1"], v[f"{block}_out"]
    vds = {"tail": v["vdd_v"] - tail, "pair_d1": tail - d1, "pair_out": tail - out, "mirror_d1": d1, "mirror_out": out}
    name, worst = min(vds.items(), key=lambda kv: kv[1])
    least[block] = 1e3 * (worst - v["floor_v"])
    print(f"# {block}: least Vds {1e3 * worst:.1f} mV ({name}); " + ", ".join(f"{k} {1e3 * x:.0f}" for k, x in vds.items()))
for block, margin in least.items():
    print(f"{block}_margin_mv = {margin:.4g}")
print(f"vds_margin_mv = {min(least.values()):.4g}")
