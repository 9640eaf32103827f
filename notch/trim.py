"""The signoff benches' trim: the code from the AC pole frequency (architecture.md, "Trim and test mode").

All 32 codes are swept in one ngspice run (the pins' sources are altered, and a mismatch sample keeps its
draw); each code's pole frequency comes from a fit of the biquad to the complex response around 60 Hz. The tester would count
the test-mode frequency, which may be off by up to 0.5% (the specification's test-mode error), so the code is
chosen for f_pole (1 + 0.005) and for f_pole (1 - 0.005), and a bench reports the worse of the two.
"""

from dataclasses import dataclass

from notch import acfit
from notch.fixture import circuit, run, set_code, start
from notch.spice import OperatingPointError, read_ac

TARGET_HZ = 60.0
TEST_ERROR = 0.005


@dataclass
class Sweep:
    poles: dict  # code -> acfit.Biquad

    def nearest(self, scale):
        """The code whose pole frequency, seen scaled by (1 + error), lies nearest the target."""
        return min(self.poles, key=lambda code: abs(self.poles[code].f_pole * scale - TARGET_HZ))

    def codes(self):
        """The two codes a tester could choose: (with the test-mode error high, with it low)."""
        return self.nearest(1 + TEST_ERROR), self.nearest(1 - TEST_ERROR)


def sweep(setting, codes=range(32), points=451):
    """One ngspice run over the codes; the fitted biquad of each. Where that run's operating point falls
    back at some code, each code runs on its own (fixture.run), so the failing code is known and gets
    its second start."""
    control = start(setting.vdd) + "".join(
        set_code(code, setting.vdd) + f"ac lin {points} 30 120\nwrdata trim_code{code}.txt v(out)\n" for code in codes)
    try:
        setting.run("trim_sweep", circuit(vin="dc {vcm} ac 1") + control + ".endc")
    except OperatingPointError:
        for code in codes:
            one = start(setting.vdd, code) + f"ac lin {points} 30 120\nwrdata trim_code{code}.txt v(out)\n.endc"
            run(setting, f"trim_code{code}", "dc {vcm} ac 1", one)
    poles = {}
    for code in codes:
        f, h = read_ac(setting.folder / f"trim_code{code}.txt")
        poles[code] = acfit.fit(f, h)
    return Sweep(poles)
