"""The model benches' parameter extraction (notch.model): the parts that need no simulator."""

from pathlib import Path

import numpy as np
import pytest

from notch import model
from notch.spice import ROOT, Setting, SpiceError

CASES = Path(__file__).parent / "cases"


def test_capacitors_of_the_ip():
    groups = model.capacitors()
    assert len(model.cap_group(groups, "n1", "vcm")) == 9   # C1: 9 units of 4 pF
    assert len(model.cap_group(groups, "vin", "y")) == 4    # C2: 4 units, in either order of nets
    assert len(model.cap_group(groups, "cc", "out")) == 1   # the buffer's Miller capacitor


def test_capacitors_plain_and_missing():
    groups = model.capacitors(CASES / "model_caps.sp")
    assert [name for name, _ in model.cap_group(groups, "y", "vcm")] == ["cwy"]
    assert model.cap_lines(model.cap_group(groups, "y", "vcm"), "k", "p") == "ckwy p 0 80f\n"
    with pytest.raises(SpiceError, match="no capacitor between n1 and vcm"):
        model.cap_group(groups, "n1", "vcm")
    with pytest.raises(SpiceError, match="no subcircuit notch"):
        model.capacitors(CASES / "model_header.txt")


def test_mismatch_header():
    setting = Setting(Path("."), (CASES / "model_header.txt").read_text(), "", "slow_cold", 1.08)
    text = model.mismatch_header(setting, seed=11)
    assert "cornerMOSlv.lib mos_ss_mismatch" in text and "cornerCAP.lib cap_wcs_mismatch" in text
    assert "cornerDIO.lib dio_ss\n" in text            # no mismatch twin: left as it is
    assert "seed=11 " in text and "seed=1 " not in text
    with pytest.raises(SpiceError, match="no library section"):
        model.mismatch_header(Setting(Path("."), ".temp 27\n", "", "tt", 1.2))


def test_tanh_fit_recovers_the_tanh():
    vd = np.round(np.arange(-0.3, 0.3001, 0.01), 6)
    gm, vl, vos = 9e-9, 0.065, 1.5e-3
    fit = model.tanh_fit(vd, gm * vl * np.tanh((vd - vos) / vl))
    assert fit[0] == pytest.approx(gm, rel=2e-3)
    assert fit[1] == pytest.approx(vl, rel=2e-3)
    assert fit[2] == pytest.approx(vos, abs=2e-5)


def test_tanh_fit_narrow_and_refusals():
    vd = np.round(np.arange(-0.03, 0.0301, 0.01), 6)
    gm, vl, vos = model.tanh_fit(vd, 4e-9 * 0.065 * np.tanh((vd + 2e-3) / 0.065))
    assert vl is None and vos == pytest.approx(-2e-3, abs=2e-5) and gm == pytest.approx(4e-9, rel=2e-3)
    with pytest.raises(SpiceError, match="does not rise"):
        model.tanh_fit(vd, -vd * 1e-9 + 1e-12)
    with pytest.raises(SpiceError, match="within 30 mV"):
        model.tanh_fit(np.array([-0.3, -0.1, 0.0, 0.1, 0.3]), np.arange(5.0))


def test_read_raw(tmp_path):
    names = ["frequency", "v(o0)", "v(o1)"]
    values = np.array([[[10, 0], [1, 0.5], [2, -1]], [[20, 0], [3, 0], [4, 0.25]]], dtype="<f8")
    header = ("Title: t\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 3\nNo. Points: 2\nVariables:\n"
              + "".join(f"\t{k}\t{n}\tvoltage\n" for k, n in enumerate(names)) + "Binary:\n")
    (tmp_path / "r.raw").write_bytes(header.encode() + values.tobytes())
    got_names, got = model.read_raw(tmp_path / "r.raw")
    assert got_names == names and got[1, 2] == 4 + 0.25j and got[0, 1] == 1 + 0.5j
    (tmp_path / "short.raw").write_bytes(header.encode() + values.tobytes()[:-8])
    with pytest.raises(SpiceError, match="not 2 points"):
        model.read_raw(tmp_path / "short.raw")
    with pytest.raises(SpiceError, match="was not written"):
        model.read_raw(tmp_path / "none.raw")


def test_instance_line():
    ota = model.Ota(9e-9, 0.065, 1e-4, 9e-12)
    p = model.Params(g1=ota, g3=model.Ota(4e-9, 0.064, 0, 4e-12), g3t=model.Ota(5e-10, 0.065, 0, 1e-12), c1=36e-12,
                     c2=16e-12, cpy=1.8e-13, cpn1=1e-13, vosb=0, fb=7.8e4, vbp=0.95, vbp3=0.84, vbp3t=0.92,
                     vbpb=0.95, go_n1=2e-11)
    line = p.instance("a", "vin vcm tm o0", g2=ota.scaled(1.1), c2=17e-12)
    tokens = line.split()
    assert tokens[:6] == ["na", "vin", "vcm", "tm", "o0", "notchm"] and len(tokens) == 6 + 22
    values = dict(t.split("=") for t in tokens[6:])
    assert float(values["gm2"]) == pytest.approx(9.9e-9) and float(values["go2"]) == pytest.approx(9.9e-12)
    assert float(values["go1"]) == pytest.approx(2e-11) and float(values["c2"]) == pytest.approx(17e-12)
    assert "gm1_ns = 9" in p.printout()


def test_model_source_is_continuous_time():
    """known-traps.md, "ngspice": OpenVAF compiles cross, timer, transition, idtmod and absdelay, and they are wrong."""
    text = (ROOT / "model/notch.va").read_text()
    code = "\n".join(line.split("//")[0] for line in text.splitlines())
    for word in ("cross", "timer", "transition", "idtmod", "absdelay", "@"):
        assert word not in code


def test_instance_with_its_own_source_impedance():
    ota = model.Ota(9e-9, 0.065, 1e-4, 9e-12)
    p = model.Params(g1=ota, g3=model.Ota(4e-9, 0.064, 0, 4e-12), g3t=model.Ota(5e-10, 0.065, 0, 1e-12), c1=36e-12,
                     c2=16e-12, cpy=1.8e-13, cpn1=1e-13, vosb=0, fb=7.8e4, vbp=0.95, vbp3=0.84, vbp3t=0.92,
                     vbpb=0.95, go_n1=2e-11)
    lines = p.instance("a", "vin vcm tm o0", source_r="100k").splitlines()
    assert lines[0].split() == ["rsia", "vin", "sia", "100k"] and lines[1].split() == ["rsca", "vcm", "sca", "100k"]
    assert lines[2].split()[:6] == ["na", "sia", "sca", "tm", "o0", "notchm"]
