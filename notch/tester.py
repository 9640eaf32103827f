"""The production tester's trim procedure for daymark-notch.

Test mode (architecture.md, "Trim and test mode"; design-review.md, F3): the tester settles the filter
in normal mode and reads the output there (v_settled); then it raises tm and steps vin by 1 mV at the
same instant. The biquad, now negatively damped, oscillates at its pole frequency with a swing that
grows about 1.3 times a period, centred near v_settled + 1 mV.

count_frequency() counts that oscillation: five periods from the first swing above 5 mV pk-pk, on
crossings of v_settled + 1 mV, rising and falling edges counted apart and averaged. Right after each count's
window ends (and after each entry of the kick null), the tester lowers tm through the same driver and the
filter returns to normal mode, so every entry starts from a settled normal mode and the part leaves the tester
in normal mode (benches/testmode_exit.py simulates the exit: how long the output takes to come back and how far
from its normal-mode level it ends).
trim_search() picks the 5-bit code (t4 = MSB, I_t = iptat (48 + code)/64, so the frequency rises with
code) whose counted frequency is nearest 60 Hz: a binary search from the MSB, then the nearer of the
final code and its upper neighbour.

null_kick() first sets vin's DC so that raising tm alone leaves the output still: an offset of g3, or
vin away from vcm, moves the biquad's equilibrium when g3 reverses, and that kick would start the
oscillation at a large swing (a review case of the plan: "Reversing g3 kicks the oscillator"). The trim
procedure, trim_procedure(), nulls the kick once at mid code and then searches.

All refuse, with a TesterError naming what was seen, what they cannot judge: an oscillation that never
starts, a count that never completes, an invalid time base, a target outside the trim range, or a
frequency that is not monotonic in code.
"""

from __future__ import annotations

from collections.abc import Callable
from dataclasses import dataclass

import numpy as np


class TesterError(ValueError):
    """The tester refuses the part or the record; the message says what was seen."""


@dataclass(frozen=True)
class Count:
    """One test-mode count.

    f_hz is the mean of f_rise_hz and f_fall_hz, the counts on rising and on falling crossings.
    t_start, t_end: first and last crossing of the window (s, on the record's time base).
    vpp_end: the output's peak-to-peak over the last counted period, [t_end - 1/f_hz, t_end], on the
    averaged record (V).
    """

    f_hz: float
    f_rise_hz: float
    f_fall_hz: float
    t_start: float
    t_end: float
    vpp_end: float


@dataclass(frozen=True)
class Trim:
    """The trim search's result: the chosen code, its counted frequency, and every code it counted."""

    code: int
    f_hz: float
    measured: dict[int, float]


def _record(t, v, v_settled) -> tuple[np.ndarray, np.ndarray]:
    """The record as float arrays; refuses an invalid time base or non-finite values."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise TesterError(f"invalid record: time base of shape {t.shape}, output of shape {v.shape}")
    if t.size < 3:
        raise TesterError(f"invalid record: {t.size} samples")
    if not np.all(np.isfinite(t)):
        i = int(np.flatnonzero(~np.isfinite(t))[0])
        raise TesterError(f"invalid time base: non-finite time at sample {i}")
    step = np.diff(t)
    if np.any(step <= 0):
        i = int(np.flatnonzero(step <= 0)[0])
        raise TesterError(f"invalid time base: not strictly increasing at sample {i + 1} "
                          f"(t = {t[i]:.9g} s, then {t[i + 1]:.9g} s)")
    if not np.all(np.isfinite(v)):
        i = int(np.flatnonzero(~np.isfinite(v))[0])
        raise TesterError(f"invalid record: non-finite output at sample {i}")
    if not np.isfinite(v_settled):
        raise TesterError(f"invalid settled level: {v_settled!r}")
    return t, v


def _boxcar(t: np.ndarray, v: np.ndarray, width: float) -> np.ndarray:
    """Mean of v over [t - width/2, t + width/2] (cut at the record's ends), any time base.

    The tester's input filter: a centred average moves no crossing of a sine, and over 0.5 ms it
    attenuates 60 Hz by 0.15% while it averages about 10 samples' white noise at 20 kHz.
    """
    if width <= 0:
        return v
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    lo = np.maximum(t - width / 2, t[0])
    hi = np.minimum(t + width / 2, t[-1])
    return (np.interp(hi, t, area) - np.interp(lo, t, area)) / (hi - lo)


def _turning_points(v: np.ndarray, hyst: float) -> list[int]:
    """Indices of the local extrema that the output leaves by more than hyst (noise makes none)."""
    turns: list[int] = []
    i_max = i_min = 0
    trend = 0  # +1 after a minimum (looking for a maximum), -1 after a maximum, 0 before either
    for i, x in enumerate(v):
        if x > v[i_max]:
            i_max = i
        if x < v[i_min]:
            i_min = i
        if trend >= 0 and x < v[i_max] - hyst:
            if trend > 0 or i_max > 0:  # the record's first sample is no extremum
                turns.append(i_max)
            trend, i_min = -1, i
        elif trend <= 0 and x > v[i_min] + hyst:
            if trend < 0 or i_min > 0:
                turns.append(i_min)
            trend, i_max = 1, i
    return turns


def _crossings(t: np.ndarray, v: np.ndarray, level: float, hyst: float) -> tuple[np.ndarray, np.ndarray]:
    """Times of rising and of falling crossings of level.

    A crossing counts when the output goes from beyond level -/+ hyst to beyond level +/- hyst (a
    comparator with hysteresis); its time is the last crossing of level itself before that, linearly
    interpolated between the two samples around it.
    """
    above = v >= level
    up = np.flatnonzero(~above[:-1] & above[1:])
    down = np.flatnonzero(above[:-1] & ~above[1:])

    def at(j: int) -> float:
        return t[j] + (level - v[j]) * (t[j + 1] - t[j]) / (v[j + 1] - v[j])

    rise, fall = [], []
    state = 0
    for i, x in enumerate(v):
        if x > level + hyst:
            if state < 0:
                rise.append(at(up[np.searchsorted(up, i) - 1]))
            state = 1
        elif x < level - hyst:
            if state > 0:
                fall.append(at(down[np.searchsorted(down, i) - 1]))
            state = -1
    return np.array(rise), np.array(fall)


def count_frequency(t, v, v_settled: float, start_pp: float = 5e-3, periods: int = 5,
                    offset: float = 1e-3, *, hysteresis: float = 0.5e-3,
                    smooth_s: float = 0.5e-3) -> Count:
    """Count the test-mode oscillation's frequency.

    t, v: the output sampled from the instant tm rises together with the 1 mV input step (any strictly
    increasing time base, s and V). v_settled: the settled normal-mode output just before the step.

    The rules:
    - the record is first averaged over smooth_s (0.5 ms, the tester's input filter; 0 counts the raw
      samples);
    - the oscillation starts at the first swing above start_pp (5 mV pk-pk): the difference between
      consecutive local extrema, an extremum being one that the output leaves by more than hysteresis
      (0.5 mV, eight times the averaged noise of 0.2 mV rms at 20 kHz);
      the start is the time of that swing's second extremum;
    - threshold = v_settled + offset (1 mV, the step, so the oscillation's centre when the DC gain is 1);
      crossings of it are taken with the hysteresis above and interpolated linearly between samples;
    - from the start, `periods` (5) full periods are counted on rising crossings and on falling
      crossings apart, f = periods / (last - first crossing) for each, and f_hz is their mean, which
      cancels to first order the drift of the crossings of a growing swing not centred on the threshold;
    - vpp_end is the peak-to-peak over the last counted period, [t_end - 1/f_hz, t_end].

    Raises TesterError for an invalid record or time base, an oscillation that never starts (the
    message gives the largest swing seen) and a count that never completes (it gives the crossings found).
    """
    t, v = _record(t, v, v_settled)
    if periods < 1:
        raise TesterError(f"periods must be at least 1, not {periods}")
    v = _boxcar(t, v, smooth_s)

    turns = _turning_points(v, hysteresis)
    swings = np.abs(np.diff(v[turns])) if len(turns) > 1 else np.zeros(0)
    big = np.flatnonzero(swings > start_pp)
    if big.size == 0:
        largest = swings.max() if swings.size else 0.0
        raise TesterError(
            f"the oscillation never started: no swing above {start_pp * 1e3:g} mV pk-pk from "
            f"{t[0]:.4g} s to {t[-1]:.4g} s; the largest swing between consecutive extrema was "
            f"{largest * 1e3:.3g} mV pk-pk ({len(turns)} extrema)")
    t_go = t[turns[big[0] + 1]]

    level = v_settled + offset
    rise, fall = _crossings(t, v, level, hysteresis)
    rise, fall = rise[rise > t_go], fall[fall > t_go]
    need = periods + 1
    if rise.size < need or fall.size < need:
        raise TesterError(
            f"the count did not complete: {periods} periods need {need} rising and {need} falling "
            f"crossings of {level:.6g} V after the start at {t_go:.4g} s; found {rise.size} rising and "
            f"{fall.size} falling before the record ends at {t[-1]:.4g} s")

    f_rise = periods / (rise[periods] - rise[0])
    f_fall = periods / (fall[periods] - fall[0])
    f_hz = (f_rise + f_fall) / 2
    t_start = min(rise[0], fall[0])
    t_end = max(rise[periods], fall[periods])
    last = v[(t >= t_end - 1 / f_hz) & (t <= t_end)]
    return Count(f_hz=float(f_hz), f_rise_hz=float(f_rise), f_fall_hz=float(f_fall),
                 t_start=float(t_start), t_end=float(t_end), vpp_end=float(np.ptp(last)))


def trim_search(measure: Callable[[int], float], target_hz: float = 60.0, bits: int = 5) -> Trim:
    """Pick the trim code whose counted test-mode frequency is nearest target_hz.

    measure(code) returns the counted frequency at that code (one test-mode transient, so each code is
    measured at most once; it may raise TesterError). The frequency rises with code.

    The rules:
    - binary search from the MSB: set the bit, measure, clear it again if the frequency is above target;
    - then the nearer to target of the final code and its upper neighbour (measured if it was not; at
      the top code there is none; a tie keeps the lower code);
    - refuse a target outside the trim range: code 0 above target or the top code below target (the
      ends are measured only when the search ends there);
    - refuse a frequency that is not strictly increasing in code, checked on every pair of measured codes
      (a step between codes that were not measured is not seen);
    - an error of measure is passed on with the code added to its message.
    """
    if bits < 1:
        raise TesterError(f"bits must be at least 1, not {bits}")
    top = (1 << bits) - 1
    measured: dict[int, float] = {}

    def f(code: int) -> float:
        if code in measured:
            return measured[code]
        try:
            value = float(measure(code))
        except TesterError as err:
            raise TesterError(f"code {code}: {err}") from err
        except Exception as err:
            err.add_note(f"while the trim search measured code {code}")
            raise
        if not (np.isfinite(value) and value > 0):
            raise TesterError(f"code {code}: counted frequency {value!r} Hz is not a positive number")
        for other, f_other in measured.items():
            if (code - other) * (value - f_other) <= 0:
                lo, hi = sorted((code, other))
                f_lo, f_hi = (value, f_other) if lo == code else (f_other, value)
                raise TesterError(f"frequency not monotonic in code: code {lo} gives {f_lo:.4f} Hz, "
                                  f"code {hi} gives {f_hi:.4f} Hz (it must rise with code)")
        measured[code] = value
        return value

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if f(trial) <= target_hz:
            code = trial

    if code == 0 and f(0) > target_hz:
        raise TesterError(f"target {target_hz:g} Hz below the trim range: code 0 gives {f(0):.4f} Hz")
    if code == top and f(top) < target_hz:
        raise TesterError(f"target {target_hz:g} Hz above the trim range: code {top} gives {f(top):.4f} Hz")
    if code < top and abs(f(code + 1) - target_hz) < abs(f(code) - target_hz):
        code += 1
    return Trim(code=code, f_hz=measured[code], measured=dict(measured))


@dataclass(frozen=True)
class Null:
    """The kick null's result: vin's DC offset (V, from where vin started) at which raising tm alone leaves
    the output swinging under the limit or the kick nulled, that swing, and every offset tried with its
    (kick, swing)."""

    vin_dc: float
    swing_pp: float
    tried: dict[float, tuple[float, float]]


def kick(t, v, v_settled: float, f_nominal: float = 60.0, smooth_s: float = 0.5e-3) -> tuple[float, float]:
    """(signed kick, swing) of a test-mode entry with tm alone, no input step.

    At DC, g1's integrator holds y at vin in both modes, so raising tm moves the equilibrium of n1 only;
    y then starts from v_settled on a growing sine, v - v_settled ~ k exp(sigma t) sin(w t), with k linear
    in vin's DC. k is the sine's amplitude fitted (with a cosine and an offset) over the first nominal
    period; swing is the peak-to-peak of the averaged record over the first three periods."""
    t, v = _record(t, v, v_settled)
    v = _boxcar(t, v, smooth_s)
    first = t <= t[0] + 1 / f_nominal
    window = t <= t[0] + 3 / f_nominal
    if t[-1] < t[0] + 3 / f_nominal or first.sum() < 8:
        raise TesterError(f"the record ({t[0]:.4g} s to {t[-1]:.4g} s, {t.size} samples) is shorter than the "
                          f"kick window of three periods at {f_nominal:g} Hz")
    w = 2 * np.pi * f_nominal * (t[first] - t[0])
    basis = np.column_stack([np.sin(w), np.cos(w), np.ones_like(w)])
    coef = np.linalg.lstsq(basis, v[first] - v_settled, rcond=None)[0]
    return float(coef[0]), float(np.ptp(v[window]))


def null_kick(enter: Callable[[float], tuple], probe: float = 5e-3, limit_pp: float = 5e-3,
              kick_tol: float = 0.1e-3, tries: int = 5) -> Null:
    """Find vin's DC offset at which raising tm alone leaves the output still: under limit_pp (5 mV pk-pk),
    or with the kick nulled to under kick_tol (0.1 mV).

    enter(vin_dc) makes one test-mode entry with tm alone, vin held at its start + vin_dc, and returns
    (t, v, v_settled) from the instant tm rises. The kick is linear in vin_dc: the first entry is at 0,
    the second `probe` (5 mV) against the kick's sign, then secant steps to the kick's zero, at most
    `tries` entries in all (a count, not a time).

    Once the kick is nulled, what is left of the swing is the part of the entry that vin's DC barely moves:
    in tt sample 2 of testmode_vin20 (extracted cells), the fitted cosine stayed at -1.1 to -1.9 mV while
    the kick went from +23 mV to 0 over 26 mV of vin's DC, and the swing stopped at 5.03 mV pk-pk. The null
    stops there and returns that swing; the test-mode rows judge the count that follows it. Raises
    TesterError listing every offset tried if neither is reached, or if the kick does not move with vin's
    DC."""
    tried: dict[float, tuple[float, float]] = {}
    points = []
    offset = 0.0
    for n in range(tries):
        k, swing = kick(*enter(offset))
        tried[offset] = (k, swing)
        if swing < limit_pp or abs(k) < kick_tol:
            return Null(vin_dc=offset, swing_pp=swing, tried=dict(tried))
        points.append((offset, k))
        if len(points) == 1:
            offset = offset - np.sign(k) * probe
            continue
        (x0, k0), (x1, k1) = points[-2], points[-1]
        if k1 == k0:
            raise TesterError(f"the kick does not move with vin's DC: {k0 * 1e3:.3g} mV at both "
                              f"{x0 * 1e3:.3g} mV and {x1 * 1e3:.3g} mV")
        offset = x1 - k1 * (x1 - x0) / (k1 - k0)
    seen = ", ".join(f"{x * 1e3:+.3f} mV: kick {k * 1e3:+.3f} mV, swing {s * 1e3:.3f} mV pk-pk"
                     for x, (k, s) in tried.items())
    raise TesterError(f"the kick was neither nulled under {kick_tol * 1e3:g} mV nor the swing under "
                      f"{limit_pp * 1e3:g} mV pk-pk in {tries} entries ({seen})")


def trim_procedure(enter: Callable[[int, float, float], tuple], target_hz: float = 60.0,
                   step: float = 1e-3, mid_code: int = 16) -> tuple[Trim, Null]:
    """The tester's whole trim: the kick null at mid code, then the binary search on counted frequencies.

    enter(code, vin_dc, step) makes one test-mode entry at a code (tm rises and vin steps by `step` at the
    same instant, from vin's start + vin_dc) and returns (t, v, v_settled) from that instant. On the tester the
    record runs on through tm's fall right after the count's window (the kick null's entries: after their
    three periods); the count and the kick read only their windows before it. A record that ends before tm's
    fall, as the simulated entries of benches/testmode.py and tests/test_trim_integration.py do, gives the
    same count: benches/testmode_exit.py counts one entry both ways and prints the difference."""
    null = null_kick(lambda dc: enter(mid_code, dc, 0.0))
    found = trim_search(lambda code: count_frequency(*enter(code, null.vin_dc, step)).f_hz, target_hz)
    return found, null
