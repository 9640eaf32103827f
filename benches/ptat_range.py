"""Command bench ptat_range (recorded, no row; make ptat): the PTAT input's error that the trim absorbs.

At its corner the bench scales the PTAT input, the corner's {iptat}, by a factor k and finds the two codes a tester
could choose as trim_ac does (notch.trim.sweep: bisection on the fitted pole frequency, each code in its own ngspice
run with notch.fixture.run's second start, and the picks' neighbours on both sides). k steps down from 1 and, in
turn, up from 1 in steps of STEP, at most STEPS a side, until a code the trim picks reaches an end of the range (code
0 or 31). The search takes -1 and 32 as the range's ends, so where 60 Hz / (1 +- 0.005) lies outside code 0's to
code 31's pole frequency it picks code 0 or 31 too: a pick inside 1..30, with the pole frequency rising over the
codes evaluated (the search refuses it otherwise), has 60 Hz inside the range.

The 32-code run of notch.trim.sweep_all was this bench's first search: at slow_cold, k = 0.98, its operating point
failed at code 0 from both starts and the bench stopped (docs/review.md, "PTAT input range and ADC acquisition
window (records)"); the search evaluates only the codes about its picks.

The scaled input is set in the deck: a line `.param iptat=k iptat_corner` after signoff's header (ngspice takes the
last .param, as notch.acpoint.at does), with iptat_corner the corner's own value ($SIGNOFF_IPTAT under signoff, the
locked corner's outside it). Each factor's source value is read back from an operating point of the same deck
(@iref[dc]), and a run whose value is not k iptat_corner stops the bench. Each factor runs in its own folder,
k0.98/ and so on, beside the first.

Prints one comment line a factor (its codes and their pole frequencies, the codes evaluated), then k_low and k_high,
the last factors on each side whose two codes both lie in 1..30; the codes there (code_high_*, code_low_*: f_pole x
(1 + 0.005) and x (1 - 0.005) nearest 60 Hz); k_low_stop and k_high_stop, the factors where a code reached 0 or 31,
and their codes; op_retries. A side that does not run out within STEPS steps prints its reached flag as 0 and the
bench exits non-zero after printing."""

import dataclasses
import os
import shutil
import sys

from notch.fixture import run, start
from notch.spice import Setting, corners
from notch.trim import TOP, sweep

STEP = 0.02    # the factor's step: about one code (a code moves the tails by 1.3 to 2.1 %)
STEPS = 25     # steps a side at most: k from 0.50 to 1.50, past the range's +-25 % about mid code at any corner


def base_iptat(setting):
    """The corner's PTAT input (A), as signoff gives it to the header, or the locked corner's outside signoff."""
    if "SIGNOFF_DIR" in os.environ:
        if "SIGNOFF_IPTAT" not in os.environ:
            raise RuntimeError("signoff set no SIGNOFF_IPTAT: the corner's PTAT input is unknown")
        return float(os.environ["SIGNOFF_IPTAT"])
    return corners()[setting.corner].iptat


def scaled(setting, k, iptat):
    """A copy of setting whose decks run with the PTAT input at k iptat, in a folder of its own."""
    folder = setting.folder / f"k{k:.2f}"
    folder.mkdir(exist_ok=True)
    if (setting.folder / ".spiceinit").exists():   # outside signoff the start-up file is the folder's
        shutil.copy(setting.folder / ".spiceinit", folder / ".spiceinit")
    return dataclasses.replace(setting, folder=folder, header=setting.header + f".param iptat={k * iptat:.6g}\n",
                               op_retries=0)


def read_back(setting, k, iptat):
    """The PTAT source's value in an operating point of setting's deck; stops the bench unless it is k iptat."""
    control = start(setting.vdd) + "op\nlet iptat_na = 1e9 * @iref[dc]\nprint iptat_na\n.endc"
    values = run(setting, "iptat_read", "dc {vcm}", control)
    if "iptat_na" not in values:
        raise RuntimeError(f"k = {k:.2f}: the operating point printed no iptat_na")
    if abs(1e-9 * values["iptat_na"] - k * iptat) > 1e-4 * k * iptat:
        raise RuntimeError(f"k = {k:.2f}: the PTAT source ran at {values['iptat_na']:.5g} nA, not {1e9 * k * iptat:.5g} nA")
    return 1e-9 * values["iptat_na"]


def trimmed(setting, k, iptat):
    """(codes (high, low), inside): the two codes at factor k; inside is True when both lie in 1..TOP - 1."""
    at_k = scaled(setting, k, iptat)
    read_back(at_k, k, iptat)
    found = sweep(at_k)
    setting.op_retries += at_k.op_retries
    codes = found.codes()
    inside = all(0 < c < TOP for c in codes)
    poles = ", ".join(f"code {c} {found.poles[c].f_pole:.3f} Hz" for c in dict.fromkeys(codes))
    print(f"# k {k:.2f}: iptat {1e9 * k * iptat:.4f} nA, codes {codes[0]} / {codes[1]} ({poles}), codes evaluated "
          f"{' '.join(map(str, found.poles))}, op_retries {at_k.op_retries}", flush=True)
    return codes, inside


def side(setting, iptat, sign, codes_at_1):
    """Step k from 1 by sign STEP; returns (last k inside, its codes, k where the range ran out or None, its codes)."""
    last, last_codes = 1.0, codes_at_1
    for step in range(1, STEPS + 1):
        k = round(1 + sign * step * STEP, 4)
        codes, inside = trimmed(setting, k, iptat)
        if not inside:
            return last, last_codes, k, codes
        last, last_codes = k, codes
    return last, last_codes, None, None


def main():
    setting = Setting.from_environment()
    iptat = base_iptat(setting)
    print(f"# corner {setting.corner}: iptat {1e9 * iptat:.4f} nA, vdd {setting.vdd} V", flush=True)
    codes, inside = trimmed(setting, 1.0, iptat)
    if not inside:
        raise RuntimeError(f"at the corner's own PTAT input the codes {codes} are not inside the range")
    print(f"code_high_at_1 = {codes[0]}")
    print(f"code_low_at_1 = {codes[1]}")
    sides = {name: side(setting, iptat, sign, codes) for name, sign in (("low", -1), ("high", +1))}
    for name, (last, codes, stop, stop_codes) in sides.items():
        print(f"k_{name} = {last:.4g}")
        print(f"k_{name}_pct = {100 * (last - 1):.4g}")
        print(f"code_high_at_k_{name} = {codes[0]}")
        print(f"code_low_at_k_{name} = {codes[1]}")
        print(f"k_{name}_reached = {int(stop is not None)}")
        if stop is not None:
            print(f"k_{name}_stop = {stop:.4g}")
            print(f"code_high_at_k_{name}_stop = {stop_codes[0]}")
            print(f"code_low_at_k_{name}_stop = {stop_codes[1]}")
    print(f"op_retries = {setting.op_retries}")
    missing = [name for name, (_, _, stop, _) in sides.items() if stop is None]
    if missing:
        print(f"ptat_range: the range did not run out within {STEPS} steps of {STEP} on the {' and '.join(missing)} "
              f"side", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
