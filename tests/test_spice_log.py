"""pytest of how notch.spice.Setting.run reads an ngspice log (tests/cases/spice_log_cases.json), and of
notch.fixture.run's second start: a transient fallback, converged or stopped, is an operating point's failure and
runs the deck once more from ngspice's own start (docs/failures.md, entries 6 and 29). ngspice is not run: its
process is replaced by one that returns the case's log."""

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


def setting(tmp_path):
    return Setting(tmp_path, "* header\n", "* cells\n", "tt", 1.2)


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
