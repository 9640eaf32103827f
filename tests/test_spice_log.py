"""pytest of how notch.spice.Setting.run reads an ngspice log (tests/cases/spice_log_cases.json), and of
notch.fixture.run's second start: a transient fallback, converged or stopped, is an operating point's failure and
runs the deck once more from ngspice's own start (docs/failures.md, entries 6 and 29); before both, the start from
the folder's settled levels (notch.fixture.warm_start, entry 45). ngspice is not run: its process is replaced by one
that returns the case's log."""

import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from notch import fixture, spice
from notch.spice import OperatingPointError, Setting, SpiceError

CASES = json.loads((Path(__file__).parent / "cases" / "spice_log_cases.json").read_text())["cases"]
BY_NAME = {case["name"]: case for case in CASES}


def replay(monkeypatch, *cases):
    """ngspice's process, returning these cases' logs in turn; the decks it was given are listed."""
    decks, logs = [], iter(cases)

    def fake(argv, cwd, **_):
        case = next(logs)
        decks.append(Path(cwd, argv[-1]).read_text())
        return SimpleNamespace(returncode=case["returncode"], stdout=case["log"], stderr="")

    monkeypatch.setattr(spice.subprocess, "run", fake)
    return decks


def setting(tmp_path, warm=""):
    """A setting whose folder's settled levels are known (warm; "" when none were found), so that fixture.run
    does not look for them first."""
    return Setting(tmp_path, "* header\n", "* cells\n", "tt", 1.2, warm=warm)


WARM = ".nodeset v(xdut.n1)=0.4012\n"


def test_warm_start_first(tmp_path, monkeypatch):
    decks = replay(monkeypatch, BY_NAME["converged"])
    one = setting(tmp_path, WARM)
    fixture.run(one, "trim_code10", "dc {vcm} ac 1", ".control\n.endc")
    assert "v(xdut.n1)=0.4012" in decks[0] and "xbias.ni" not in decks[0] and one.op_retries == 0


def test_warm_start_then_nodeset(tmp_path, monkeypatch):
    decks = replay(monkeypatch, BY_NAME["fallback_stopped"], BY_NAME["converged"])
    one = setting(tmp_path, WARM)
    values = fixture.run(one, "trim_code10", "dc {vcm} ac 1", ".control\n.endc")
    assert values["f_notch_hz"] == pytest.approx(68.234) and one.op_retries == 1
    assert "xbias.ni" in decks[1] and "v(xdut.n1)=0.4012" not in decks[1]


def raw(path, names, values):
    header = (f"Title: t\nPlotname: Operating Point\nFlags: real\nNo. Variables: {len(names)}\nNo. Points: 1\n"
              "Variables:\n" + "".join(f"\t{k}\t{n}\tvoltage\n" for k, n in enumerate(names)) + "Binary:\n")
    path.write_bytes(header.encode() + __import__("numpy").array(values, dtype="<f8").tobytes())


def test_warm_start_levels(tmp_path, monkeypatch):
    """warm_start's nodeset holds the IP's nodes (xdut.*, out, ibias) from the operating point's rawfile, and no
    source's node, no PSP inner node (#)."""
    names = ["v(vdd)", "v(xdut.n1)", "v(xdut.y)", "v(out)", "v(ibias)", "v(n.xdut.xg1.x3.nsg13_lv_pmos#gp)",
             "i(vdd)"]
    logs = iter([BY_NAME["converged"]])

    def fake(argv, cwd, **_):
        raw(Path(cwd, "warm_op.raw"), names, [1.2, 0.4012, 0.3998, 0.4003, 0.61, 0.5, -3e-7])
        case = next(logs)
        return SimpleNamespace(returncode=case["returncode"], stdout=case["log"], stderr="")

    monkeypatch.setattr(spice.subprocess, "run", fake)
    one = Setting(tmp_path, "* header\n", "* cells\n", "tt", 1.2)
    text = fixture.warm_start(one)
    assert text.startswith(".nodeset") and "v(xdut.n1)=0.4012" in text and "v(out)=0.4003" in text
    assert "v(ibias)=0.61" in text and "vdd" not in text and "#" not in text and one.op_retries == 0


def test_warm_start_none(tmp_path, monkeypatch):
    """Where both of its starts fall back, warm_start gives "" and fixture.run starts from the nodeset."""
    replay(monkeypatch, BY_NAME["fallback_stopped"], BY_NAME["fallback_stopped"])
    one = Setting(tmp_path, "* header\n", "* cells\n", "tt", 1.2)
    assert fixture.warm_start(one) == "" and one.op_retries == 2


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_log_read(case, tmp_path, monkeypatch):
    replay(monkeypatch, case)
    if case["kind"] == "values":
        assert setting(tmp_path).run("deck", "* body") == pytest.approx(case["values"])
        return
    with pytest.raises(SpiceError, match=case["match"]) as caught:
        setting(tmp_path).run("deck", "* body")
    assert isinstance(caught.value, OperatingPointError) == (case["kind"] == "OperatingPointError")


@pytest.mark.parametrize("first", ["fallback_stopped", "fallback_converged"])
def test_second_start(first, tmp_path, monkeypatch):
    decks = replay(monkeypatch, BY_NAME[first], BY_NAME["converged"])
    one = setting(tmp_path)
    values = fixture.run(one, "trim_code10", "dc {vcm} ac 1", ".control\n.endc")
    assert values["f_notch_hz"] == pytest.approx(68.234)
    assert one.op_retries == 1
    assert ".nodeset" in decks[0] and ".nodeset" not in decks[1]


def test_second_failure_stands(tmp_path, monkeypatch):
    replay(monkeypatch, BY_NAME["fallback_stopped"], BY_NAME["fallback_stopped"])
    with pytest.raises(OperatingPointError):
        fixture.run(setting(tmp_path), "trim_code10", "dc {vcm} ac 1", ".control\n.endc")


def test_deck_error_not_retried(tmp_path, monkeypatch):
    decks = replay(monkeypatch, BY_NAME["missing_vector"])
    with pytest.raises(SpiceError, match="no such vector"):
        fixture.run(setting(tmp_path), "deck", "dc {vcm} ac 1", ".control\n.endc")
    assert len(decks) == 1
