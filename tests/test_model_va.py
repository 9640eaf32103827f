"""model/notch.va against its own equations (architecture.md, "The circuit's equations"), run in ngspice with the
compiled model (make model) on parameters from tests/cases/model_params.json, no kit needed:

- normal mode, AC: the notch's minimum at f0 = sqrt(g1 g2 / (C1 (C2 + Cp))) / 2 pi's zero, sqrt(g1 g2 / (C1 C2)),
  and the pole's Q = sqrt(g1 g2 (C2 + Cp) / C1) / g3 (acfit);
- test mode (tm high), transient from a 1 mV step: the swing grows and the zero crossings come at the pole
  frequency that g3's swapped inputs leave, within 1 %.
The tanh's large-signal part is exercised by model_thd (signoff/notch.toml), not here."""

import json
import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from notch import acfit
from notch.spice import MODEL_OSDI

CASES = Path(__file__).parent / "cases"
P = json.loads((CASES / "model_params.json").read_text())


def instance(tm_node="tm"):
    values = " ".join(f"{k}={v}" for k, v in P.items())
    return f"nx vin vcm {tm_node} out notchm {values}\n"


def run(tmp_path, body):
    if not MODEL_OSDI.is_file():
        pytest.fail(f"{MODEL_OSDI} is not built: make model (make test builds it first)")
    deck = tmp_path / "m.sp"
    deck.write_text("* model test\n.model notchm notch_model\nvcm vcm 0 0.4\n" + body + "\n.end\n")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {MODEL_OSDI}\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert done.returncode == 0 and "rror" not in done.stdout + done.stderr, done.stdout + done.stderr
    return done.stdout


def test_normal_mode_is_the_biquad(tmp_path):
    run(tmp_path, "vin vin 0 dc 0.4 ac 1\nvtm tm 0 0\n" + instance() + "cl out 0 2p\n"
        ".control\nac lin 2001 30 120\nwrdata h.txt v(out)\n.endc")
    data = np.loadtxt(tmp_path / "h.txt")
    f, h = data[:, 0], data[:, 1] + 1j * data[:, 2]
    b = acfit.fit(f, h)
    g1, g2, g3, c1, c2, cp = (P[k] for k in ("gm1", "gm2", "gm3", "c1", "c2", "cpy"))
    assert b.f_zero == pytest.approx(math.sqrt(g1 * g2 / (c1 * c2)) / (2 * math.pi), rel=2e-3)
    assert b.f_pole == pytest.approx(math.sqrt(g1 * g2 / (c1 * (c2 + cp))) / (2 * math.pi), rel=2e-3)
    # g3 loads y against C2 + Cp; the output conductances add to the damping, a few per mille here
    assert b.q == pytest.approx(math.sqrt(g1 * g2 * (c2 + cp) / c1) / g3, rel=1e-2)


def test_test_mode_oscillates_at_the_pole(tmp_path):
    run(tmp_path, "vin vin 0 pwl(0 0.4 1m 0.4 1.01m 0.401)\nvtm tm 0 1.2\n" + instance() + "cl out 0 2p\n"
        ".control\ntran 20u 0.3 0 20u\nlinearize v(out)\nwrdata t.txt v(out)\n.endc")
    data = np.loadtxt(tmp_path / "t.txt")
    t, v = data[:, 0], data[:, 1] - 0.401
    keep = t > 0.05
    t, v = t[keep], v[keep]
    up = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    crossings = t[up] - v[up] * (t[up + 1] - t[up]) / (v[up + 1] - v[up])
    f_osc = (len(crossings) - 1) / (crossings[-1] - crossings[0])
    f_pole = math.sqrt(P["gm1"] * P["gm2"] / (P["c1"] * (P["c2"] + P["cpy"]))) / (2 * math.pi)
    assert f_osc == pytest.approx(f_pole, rel=1e-2)
    early, late = np.abs(v[t < 0.1]).max(), np.abs(v[t > 0.25]).max()
    assert late > 3 * early  # negative damping: the swing grows

