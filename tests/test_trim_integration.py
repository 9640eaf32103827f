"""The tester's trim procedure on the transistor netlist at the typical corner (one integration run).

The procedure (notch.tester.trim_procedure: the kick null at mid code, then the binary search on frequencies
counted in test-mode transients) must find a code within one step of the code that the AC pole-frequency
search (notch.trim, as trim_ac runs it) finds at tt. One AC sweep and about eight transients: a few minutes
on one core."""

from notch.fixture import T_END, T_SWITCH, run_testmode
from notch.spice import Setting
from notch.tester import trim_procedure
from notch.trim import sweep


def test_tester_code_agrees_with_ac_pole_code_at_tt(tmp_path):
    setting = Setting.from_environment("tt", folder=tmp_path / "tt")
    ac_code = sweep(setting).nearest(1.0)

    def enter(code, vin_dc, step):
        # the kick null's entries (no step) need only their first three periods
        return run_testmode(setting, code, vin_dc, step, T_END if step else T_SWITCH + 4 / 60)[:3]

    found, null = trim_procedure(enter)
    print(f"null: vin - vcm {null.vin_dc * 1e3:+.3f} mV, swing {null.swing_pp * 1e3:.3f} mV pk-pk; tester code "
          f"{found.code} at {found.f_hz:.4f} Hz (counted: {found.measured}); AC pole code {ac_code}")
    assert abs(found.code - ac_code) <= 1
