"""The signoff benches' trim: the code from the AC pole frequency (architecture.md, "Trim and test mode").

Each code's pole frequency comes from a fit of the biquad to the complex response around 60 Hz (notch.acfit).
The tester would count the test-mode frequency, which may be off by up to 0.5% (the specification's test-mode
error), so the code is chosen for f_pole (1 + 0.005) and for f_pole (1 - 0.005), and a bench reports the worse
of the two.

sweep() finds those two codes by bisection on the fitted pole frequency, which rises with code (I_t = iptat
(48 + code)/64): one AC analysis a code, each code in its own ngspice run, about seven codes in all. It then
evaluates the neighbours on both sides of each pick, so that a pick is the code nearest its target among all
32 codes whenever the pole frequency rises with code, and it refuses (NotMonotonic) a pole frequency that does
not rise strictly over the codes it evaluated. A step between codes that it did not evaluate is not seen:
sweep_all() evaluates all 32 codes in one ngspice run, and benches/trim_check.py compares the two searches.
"""

from dataclasses import dataclass, field

from notch import acfit
from notch.fixture import circuit, run, set_code, start
from notch.spice import OperatingPointError, read_ac

TARGET_HZ = 60.0
TEST_ERROR = 0.005
TOP = 31


class NotMonotonic(ValueError):
    """The fitted pole frequency does not rise strictly with code over the codes evaluated."""


@dataclass
class Sweep:
    poles: dict  # code -> acfit.Biquad, in rising code order
    rerun: tuple = field(default=())  # sweep_all: codes run on their own after the one run's fallback

    def nearest(self, scale):
        """The code whose pole frequency, seen scaled by (1 + error), lies nearest the target (a tie: the lower
        code)."""
        return min(self.poles, key=lambda code: abs(self.poles[code].f_pole * scale - TARGET_HZ))

    def codes(self):
        """The two codes a tester could choose: (with the test-mode error high, with it low)."""
        return self.nearest(1 + TEST_ERROR), self.nearest(1 - TEST_ERROR)


def check_rising(poles):
    """Raise NotMonotonic unless f_pole rises strictly with code over the codes in poles."""
    codes = sorted(poles)
    for lo, hi in zip(codes, codes[1:]):
        if poles[hi].f_pole <= poles[lo].f_pole:
            raise NotMonotonic(f"the fitted pole frequency does not rise with code: code {lo} gives "
                               f"{poles[lo].f_pole:.4f} Hz, code {hi} gives {poles[hi].f_pole:.4f} Hz")


def search(pole, top=TOP):
    """The codes that Sweep.codes() picks, by bisection on pole(code) (an object with f_pole, such as
    acfit.Biquad), each code evaluated at most once.

    For each scale s of codes() in turn, the target is TARGET_HZ / s: bisection over the bracket that the codes
    already evaluated leave (-1 and top + 1 stand for the ends) until two neighbouring codes bracket it, f(lo) <=
    target < f(lo + 1); the pick is the nearer of the two, and its neighbours on both sides are evaluated too.
    Every evaluation checks the rise over all codes evaluated (NotMonotonic). Returns a Sweep of the codes
    evaluated, in rising code order, so that nearest() breaks a tie as it does over all codes."""
    poles = {}

    def f(code):
        if code not in poles:
            poles[code] = pole(code)
            check_rising(poles)
        return poles[code].f_pole

    for scale in (1 + TEST_ERROR, 1 - TEST_ERROR):
        target = TARGET_HZ / scale
        lo = max((c for c in poles if poles[c].f_pole <= target), default=-1)
        hi = min((c for c in poles if poles[c].f_pole > target), default=top + 1)
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if f(mid) <= target:
                lo = mid
            else:
                hi = mid
        pick = Sweep({c: poles[c] for c in (lo, hi) if 0 <= c <= top}).nearest(scale)
        for code in (pick - 1, pick + 1):
            if 0 <= code <= top:
                f(code)
    return Sweep(dict(sorted(poles.items())))


def ac_control(vdd, code, name, points):
    return start(vdd, code) + f"ac lin {points} 30 120\nwrdata {name}.txt v(out)\n.endc"


def fit_file(setting, name, code):
    f, h = read_ac(setting.folder / f"{name}.txt")
    try:
        return acfit.fit(f, h)
    except ValueError as err:
        raise ValueError(f"code {code}: {err}") from err


def sweep(setting, points=451):
    """The two codes of Sweep.codes() by search(): each code's AC analysis in its own ngspice run
    (notch.fixture.run, with its second start where the operating point falls back)."""
    def pole(code):
        name = f"trim_code{code}"
        run(setting, name, "dc {vcm} ac 1", ac_control(setting.vdd, code, name, points))
        return fit_file(setting, name, code)
    return search(pole)


GMIN_START = "Starting dynamic gmin stepping"
FELL_BACK = "Transient op started"


def sweep_all(setting, codes=range(TOP + 1), points=451):
    """All codes in one ngspice run (the pins' sources are altered, and a mismatch sample keeps its draw); the
    fitted biquad of each. Where that run's operating point falls back at some code, that code runs on its own
    (notch.fixture.run, counted in setting.op_retries, listed in Sweep.rerun). The failing code is read off the
    log, where each code's operating point opens with one note of dynamic gmin stepping; when the count of
    those notes is not the count of codes, every code runs on its own."""
    codes = list(codes)
    control = start(setting.vdd) + "".join(
        set_code(code, setting.vdd) + f"ac lin {points} 30 120\nwrdata trim_all_code{code}.txt v(out)\n"
        for code in codes)
    rerun = []
    try:
        setting.run("trim_all", circuit(vin="dc {vcm} ac 1") + control + ".endc")
    except OperatingPointError:
        parts = (setting.folder / "trim_all.log").read_text().split(GMIN_START)[1:]
        if len(parts) == len(codes):
            rerun = [code for code, part in zip(codes, parts) if FELL_BACK in part]
        else:
            rerun = codes
    for code in rerun:
        setting.op_retries += 1
        name = f"trim_all_code{code}"
        run(setting, name, "dc {vcm} ac 1", ac_control(setting.vdd, code, name, points))
    return Sweep({code: fit_file(setting, f"trim_all_code{code}", code) for code in codes}, tuple(rerun))
