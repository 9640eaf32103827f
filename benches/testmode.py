"""Command bench testmode: the code from the AC pole frequency (notch.trim, nearest 60 Hz), then a transient
from the settled normal-mode state in which tm rises and vin steps by 1 mV at the same instant (design-review
F3); the tester's counter (notch.tester) counts five periods from the first swing above 5 mV pk-pk.

Prints f_err_pct (counted against the AC pole frequency, %), vpp_end_mv (swing over the last counted
period), both frequencies compared (F2), and g3's tail current in normal and test mode with their ratio (F7)."""

from notch.fixture import T_SWITCH, run_testmode
from notch.spice import Setting
from notch.tester import count_frequency
from notch.trim import sweep


def main():
    setting = Setting.from_environment()
    found = sweep(setting)
    code = found.nearest(1.0)
    f_pole = found.poles[code].f_pole
    t, v, v_settled, values = run_testmode(setting, code)
    count = count_frequency(t, v, v_settled)
    i3n, i3t = abs(values["i3_normal"]), abs(values["i3_test"])
    print(f"code = {code}")
    print(f"f_pole_hz = {f_pole:.6g}")
    print(f"f_test_hz = {count.f_hz:.6g}")
    print(f"t_count_start_ms = {1e3 * (count.t_start - T_SWITCH):.4g}")
    print(f"i3_normal_pa = {1e12 * i3n:.4g}")
    print(f"i3_test_pa = {1e12 * i3t:.4g}")
    print(f"i3_ratio = {i3t / i3n:.4g}")
    print(f"vpp_end_mv = {1e3 * count.vpp_end:.4g}")
    print(f"f_err_pct = {100 * (count.f_hz - f_pole) / f_pole:.4g}")


if __name__ == "__main__":
    main()
