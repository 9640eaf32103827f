"""post of bench notch_ac: the notch's centre and depth from the response that the deck wrote."""

import os
from pathlib import Path

from notch import acfit
from notch.spice import read_ac

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
f, h = read_ac(folder / "notch_ac_band.txt")
gdc = float([line.split("=")[1] for line in (folder / "run.log").read_text().splitlines() if line.strip().startswith("gdc")][-1])
f_notch, g_min = acfit.minimum(f, h)
print(f"f_notch_hz = {f_notch:.6g}")
print(f"depth_db = {gdc - g_min:.6g}")
