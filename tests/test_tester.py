"""pytest of the tester's trim procedure (notch/tester.py) on the synthetic cases in tests/cases/."""

import json
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from notch import tester
from notch.tester import count_frequency, trim_search

CASES = Path(__file__).parent / "cases"
TARGET_HZ = 60.0
START_PP = 5e-3
PERIODS = 5


def load(name):
    data = json.loads((CASES / name).read_text())
    return [{**data["defaults"], **case} for case in data["cases"]]


COUNTER = load("counter_cases.json")
SEARCH = load("search_cases.json")
COUNTS = [c for c in COUNTER if "error_match" not in c]
BAD_RECORDS = [c for c in COUNTER if "error_match" in c]
LAWS = [c for c in SEARCH if "expect_code" in c]
BAD_LAWS = [c for c in SEARCH if "error_match" in c]


def ids(cases):
    return [c["name"] for c in cases]


# --- synthetic test-mode records -----------------------------------------------------------------

def clean(case, t):
    """The noise-free record: settled level + centre + a growing sine."""
    sigma = case["f_hz"] * np.log(case["growth_per_period"])
    phase = np.deg2rad(case["phase_deg"])
    return (case["v_settled"] + 1e-3 * case["centre_mv"]
            + 1e-3 * case["a0_mv"] * np.exp(sigma * t) * np.sin(2 * np.pi * case["f_hz"] * t + phase))


def record(case):
    """(t, v) of a case: its time base (uniform or jittered), the clean record plus seeded white noise."""
    rng = np.random.default_rng(case["seed"])
    n = int(round(case["duration_s"] * case["fs_hz"]))
    step = np.full(n - 1, 1 / case["fs_hz"])
    if case["time_jitter"] > 0:
        step *= 1 + case["time_jitter"] * rng.uniform(-1, 1, n - 1)
    t = np.concatenate(([0.0], np.cumsum(step)))
    v = clean(case, t) + 1e-6 * case["noise_uv"] * rng.standard_normal(n)
    fault = case.get("time_fault")
    if fault == "swap":
        t[[1000, 1001]] = t[[1001, 1000]]
    elif fault == "repeat":
        t[1001] = t[1000]
    elif fault == "nan":
        t[1000] = np.nan
    elif fault == "drop_last":
        t = t[:-1]
    return t, v


def count(case, t, v):
    extra = {"smooth_s": case["smooth_s"]} if "smooth_s" in case else {}
    return count_frequency(t, v, case["v_settled"], **extra)


# --- the counter ---------------------------------------------------------------------------------

@pytest.mark.parametrize("case", COUNTS, ids=ids(COUNTS))
def test_counter_finds_frequency(case):
    res = count(case, *record(case))
    f = case["f_hz"]
    assert res.f_hz == pytest.approx(f, rel=case["f_tol_rel"])
    assert res.f_hz == pytest.approx((res.f_rise_hz + res.f_fall_hz) / 2)


@pytest.mark.parametrize("case", COUNTS, ids=ids(COUNTS))
def test_counter_window_and_end_swing(case):
    res = count(case, *record(case))
    f = case["f_hz"]
    # five periods on each edge, the edges about half a period apart: the window spans 5 to 5.5 periods
    assert PERIODS / f * 0.995 < res.t_end - res.t_start < (PERIODS + 0.6) / f
    # the window opens just after the first swing over 5 mV pk-pk, not on noise and not late
    sigma = f * np.log(case["growth_per_period"])
    swing_at_start = 2e-3 * case["a0_mv"] * np.exp(sigma * res.t_start)
    assert 0.8 * START_PP < swing_at_start < 2.0 * START_PP
    # vpp_end against the noise-free output over the last counted period
    tt = np.linspace(res.t_end - 1 / res.f_hz, res.t_end, 20001)
    assert res.vpp_end == pytest.approx(np.ptp(clean(case, tt)), rel=case["vpp_tol_rel"])


@pytest.mark.parametrize("case", [c for c in COUNTS if c["centre_mv"] != 1.0 and c["noise_uv"] == 0],
                         ids=lambda c: c["name"])
def test_counter_rise_fall_average_cancels_off_centre_drift(case):
    """Off the centre, a growing swing drifts each edge's crossings; the mean of the two cancels it."""
    res = count(case, *record(case))
    f = case["f_hz"]
    err = abs(res.f_hz / f - 1)
    assert abs(res.f_rise_hz / f - 1) > 5 * err
    assert abs(res.f_fall_hz / f - 1) > 5 * err
    assert (res.f_rise_hz - f) * (res.f_fall_hz - f) < 0


@pytest.mark.parametrize("case", BAD_RECORDS, ids=ids(BAD_RECORDS))
def test_counter_refuses(case):
    t, v = record(case)
    with pytest.raises(tester.TesterError, match=case["error_match"]):
        count(case, t, v)


def test_counter_refuses_nonfinite_output():
    case = COUNTS[0]
    t, v = record(case)
    v[123] = np.inf
    with pytest.raises(tester.TesterError, match="non-finite output at sample 123"):
        count(case, t, v)


def test_tester_error_is_value_error():
    assert issubclass(tester.TesterError, ValueError)


# --- the trim search -----------------------------------------------------------------------------

def law(case):
    """f(code) of a search case."""
    def f(code):
        w = sum(wi for i, wi in enumerate(case["weights"]) if code >> i & 1)
        return TARGET_HZ * ((case["base"] + w) / (case["base"] + case["c0"])) ** case["exponent"]
    return f


def counted(case, calls):
    """measure(code) on the law, recording each call and raising where the case says it fails."""
    f = law(case)

    def measure(code):
        calls[code] += 1
        if code in case["fails_at"]:
            raise tester.TesterError("the oscillation never started (synthetic)")
        return f(code)
    return measure


@pytest.mark.parametrize("case", LAWS, ids=ids(LAWS))
def test_search_finds_nearest_code(case):
    calls = Counter()
    res = trim_search(counted(case, calls))
    f = law(case)
    brute = int(np.argmin([abs(f(c) - TARGET_HZ) for c in range(32)]))
    assert brute == case["expect_code"]
    assert res.code == brute
    assert res.f_hz == f(res.code)
    assert res.measured == {c: f(c) for c in calls}
    assert max(calls.values()) == 1          # one transient per code
    assert len(calls) <= 5 + 2               # five bits, the neighbour, at most one end
    if 1 < res.code < 30:                    # the ends are measured only when the search ends there
        assert 0 not in calls and 31 not in calls


@pytest.mark.parametrize("case", BAD_LAWS, ids=ids(BAD_LAWS))
def test_search_refuses(case):
    calls = Counter()
    with pytest.raises(tester.TesterError, match=case["error_match"]):
        trim_search(counted(case, calls))
    assert max(calls.values()) == 1


def test_search_refuses_nonpositive_frequency():
    with pytest.raises(tester.TesterError, match="code 16: counted frequency nan Hz"):
        trim_search(lambda code: float("nan"))


def test_search_names_code_on_other_errors():
    def measure(code):
        raise RuntimeError("the simulation stopped")
    with pytest.raises(RuntimeError, match="the simulation stopped") as info:
        trim_search(measure)
    assert "while the trim search measured code 16" in info.value.__notes__


@pytest.mark.parametrize("c0, seed", [(9.3, 11), (23.2, 12)])
def test_search_on_counted_records(c0, seed):
    """The whole procedure: each code's frequency counted from a noisy growing record."""
    base = {**load("counter_cases.json")[0], "noise_uv": 200.0, "duration_s": 0.3}
    f = law({"base": 48.0, "weights": [1, 2, 4, 8, 16], "exponent": 1.0, "c0": c0})
    calls = Counter()

    def measure(code):
        calls[code] += 1
        case = {**base, "f_hz": f(code), "seed": seed * 100 + code}
        return count(case, *record(case)).f_hz

    res = trim_search(measure)
    assert res.code == round(c0)
    assert max(calls.values()) == 1
    for code, f_counted in res.measured.items():
        assert f_counted == pytest.approx(f(code), rel=2e-3)


# --- the kick null (tests/cases/null_cases.json) ---------------------------------------------------

NULLS = load("null_cases.json")


def entry(case, vin_dc):
    """(t, v, v_settled) of one synthetic entry with tm alone at vin's DC offset vin_dc."""
    rng = np.random.default_rng(case["seed"])
    t = np.arange(int(round(case["duration_s"] * case["fs_hz"]))) / case["fs_hz"]
    k = case["gain_per_v"] * (vin_dc - 1e-3 * case["vin_null_mv"]) + 1e-3 * case["inject_mv"]
    sigma = case["f_hz"] * np.log(case["growth_per_period"])
    wt = 2 * np.pi * case["f_hz"] * t
    v = case["v_settled"] + np.exp(sigma * t) * (k * np.sin(wt) + 1e-3 * case["cos_mv"] * np.cos(wt))
    return t, v + 1e-6 * case["noise_uv"] * rng.standard_normal(t.size), case["v_settled"]


@pytest.mark.parametrize("case", [c for c in NULLS if "expect_under_mv" in c], ids=ids([c for c in NULLS if "expect_under_mv" in c]))
def test_null_kick_reaches_a_still_output(case):
    found = tester.null_kick(lambda dc: entry(case, dc))
    assert found.swing_pp < 1e-3 * case["expect_under_mv"]
    assert len(found.tried) <= 5


STAYS = [c for c in NULLS if "expect_kick_under_mv" in c]


@pytest.mark.parametrize("case", STAYS, ids=ids(STAYS))
def test_null_kick_stops_at_a_nulled_kick(case):
    found = tester.null_kick(lambda dc: entry(case, dc))
    k, swing = found.tried[found.vin_dc]
    assert abs(k) < 1e-3 * case["expect_kick_under_mv"]
    assert swing == found.swing_pp and swing > 5e-3
    assert len(found.tried) <= 5


@pytest.mark.parametrize("case", [c for c in NULLS if "error_match" in c], ids=ids([c for c in NULLS if "error_match" in c]))
def test_null_kick_refuses(case):
    with pytest.raises(tester.TesterError, match=case["error_match"]):
        tester.null_kick(lambda dc: entry(case, dc))
