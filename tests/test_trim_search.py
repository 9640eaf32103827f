"""pytest of the AC trim search (notch.trim.search) on synthetic pole-frequency tables from tests/cases/: the
codes it picks are those that Sweep.codes() picks over all 32 codes, and a table whose pole frequency does not
rise with code is refused where the search sees it."""

import json
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from notch.acfit import Biquad
from notch.trim import NotMonotonic, Sweep, search

CASES = Path(__file__).parent / "cases"
DATA = json.loads((CASES / "trim_table_cases.json").read_text())
ALL = [{**DATA["defaults"], **case} for case in DATA["cases"]]
GOOD = [c for c in ALL if "expect_codes" in c]
BAD = [c for c in ALL if "error_match" in c]


def table(case):
    """The case's 32 pole frequencies (Hz)."""
    code = np.arange(32)
    if "c0" in case:
        f = 60.0 * ((case["base"] + code) / (case["base"] + case["c0"])) ** case["exponent"]
    else:
        f = case["f0"] + case["step"] * code
    f = [float(x) for x in f]
    for key, value in case["set"].items():
        f[int(key)] = value
    return f


def biquads(f):
    return {code: Biquad(x, 1.5, x, 0.0) for code, x in enumerate(f)}


def counted(f, calls):
    def pole(code):
        calls[code] += 1
        return Biquad(f[code], 1.5, f[code], 0.0)
    return pole


@pytest.mark.parametrize("case", GOOD, ids=[c["name"] for c in GOOD])
def test_search_picks_the_codes_of_all_32(case):
    f, calls = table(case), Counter()
    found = search(counted(f, calls))
    full = Sweep(biquads(f))
    assert full.codes() == tuple(case["expect_codes"])
    assert found.codes() == full.codes()
    assert found.nearest(1.0) == full.nearest(1.0)
    if "expect_nearest_1" in case:
        assert full.nearest(1.0) == case["expect_nearest_1"]
    assert max(calls.values()) == 1                       # each code evaluated once
    assert len(calls) <= case["max_evaluated"]
    assert list(found.poles) == sorted(calls)             # the codes evaluated, in rising order
    for pick in found.codes():                            # both neighbours of each pick, within 0..31
        assert {c for c in (pick - 1, pick + 1) if 0 <= c <= 31} <= set(found.poles)


@pytest.mark.parametrize("case", BAD, ids=[c["name"] for c in BAD])
def test_search_refuses_a_pole_that_does_not_rise(case):
    f, calls = table(case), Counter()
    assert Sweep(biquads(f)).codes()  # the 32-code sweep alone would pick a code without a word
    with pytest.raises(NotMonotonic, match=case["error_match"]):
        search(counted(f, calls))
    assert max(calls.values()) == 1


def test_search_agrees_on_random_rising_tables():
    """2000 seeded tables: a start of 35 to 62 Hz and steps of 0.3 to 1.5 Hz (1% of 60 Hz is 0.6 Hz)."""
    rng = np.random.default_rng(20261225)
    most = 0
    for _ in range(2000):
        f = [float(x) for x in rng.uniform(35, 62) + np.concatenate(([0.0], np.cumsum(rng.uniform(0.3, 1.5, 31))))]
        calls = Counter()
        found = search(counted(f, calls))
        assert found.codes() == Sweep(biquads(f)).codes()
        most = max(most, len(calls))
    assert most <= 10


def test_search_passes_on_a_fit_error():
    def pole(code):
        raise ValueError(f"code {code}: the response is not a notch biquad near 60 Hz")
    with pytest.raises(ValueError, match="code 15: the response is not a notch biquad"):
        search(pole)
