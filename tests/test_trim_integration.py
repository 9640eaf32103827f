"""The tester's trim procedure on the transistor netlist at the typical corner (issue: one integration run).

The procedure (notch.tester.trim_search, counting test-mode transients with notch.tester.count_frequency)
must find a code within one step of the code that the AC pole-frequency search (notch.trim, as trim_ac runs
it) finds at tt. About six transients and one AC sweep: a few minutes on one core."""

from notch.fixture import run_testmode
from notch.spice import Setting
from notch.tester import count_frequency, trim_search
from notch.trim import sweep


def test_tester_code_agrees_with_ac_pole_code_at_tt(tmp_path):
    setting = Setting.from_environment("tt", folder=tmp_path / "tt")
    ac_code = sweep(setting).nearest(1.0)

    def measure(code):
        t, v, v_settled, _ = run_testmode(setting, code)
        return count_frequency(t, v, v_settled).f_hz

    found = trim_search(measure)
    print(f"tester code {found.code} at {found.f_hz:.4f} Hz (counted: {found.measured}); AC pole code {ac_code}")
    assert abs(found.code - ac_code) <= 1
