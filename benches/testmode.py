"""Command bench testmode: the code from the AC pole frequency (notch.trim, nearest 60 Hz); the tester's
kick null (notch.tester.null_kick: vin's DC set so that raising tm alone leaves out under 5 mV pk-pk, or
the kick nulled under 0.1 mV);
then a transient from the settled normal-mode state in which tm rises and vin steps by 1 mV at the same
instant (design-review F3), counted by the tester's counter (notch.tester.count_frequency): five periods
from the first swing above 5 mV pk-pk. The transient runs to notch.fixture.T_FIRST, and again to T_END and then to
T_LONG when the count does not complete by then (a slow start after a well-nulled kick); the same deck but for its
end, so the count of a record that completes is the same in each.

    python3 benches/testmode.py [--vin-offset V]   vin starts V above vcm (default 0; the port allows 20 mV)

Prints f_err_pct (counted against the AC pole frequency, %), vpp_end_mv (swing over the last counted
period), both frequencies compared (F2), g3's tail current in normal and test mode with their ratio (F7),
and the null: vin - vcm at the count, the swing with tm alone before the null (kick_unnulled_pp_mv) and
after it (kick_pp_mv), the entries it took, the counted run's end (t_end_ms), and op_retries (design-review R7)."""

import argparse

from notch.fixture import T_END, T_FIRST, T_LONG, T_SWITCH, run_testmode
from notch.spice import Setting
from notch.tester import TesterError, count_frequency, null_kick
from notch.trim import sweep


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vin-offset", type=float, default=0.0, help="vin - vcm before the null (V)")
    start = parser.parse_args().vin_offset
    setting = Setting.from_environment()
    found = sweep(setting)
    code = found.nearest(1.0)
    f_pole = found.poles[code].f_pole
    null = null_kick(lambda dc: run_testmode(setting, code, start + dc, 0.0, T_SWITCH + 4 / 60)[:3])
    for t_end in (T_FIRST, T_END, T_LONG):
        t, v, v_settled, values = run_testmode(setting, code, start + null.vin_dc, t_end=t_end)
        try:
            count = count_frequency(t, v, v_settled)
            break
        except TesterError:
            if t_end == T_LONG:
                raise
    i3n, i3t = abs(values["i3_normal"]), abs(values["i3_test"])
    print(f"code = {code}")
    print(f"f_pole_hz = {f_pole:.6g}")
    print(f"f_test_hz = {count.f_hz:.6g}")
    print(f"t_count_start_ms = {1e3 * (count.t_start - T_SWITCH):.4g}")
    print(f"i3_normal_pa = {1e12 * i3n:.4g}")
    print(f"i3_test_pa = {1e12 * i3t:.4g}")
    print(f"i3_ratio = {i3t / i3n:.4g}")
    print(f"vin_start_mv = {1e3 * start:.4g}")
    print(f"vin_null_mv = {1e3 * (start + null.vin_dc):.4g}")
    print(f"kick_unnulled_pp_mv = {1e3 * null.tried[0.0][1]:.4g}")
    print(f"kick_pp_mv = {1e3 * null.swing_pp:.4g}")
    print(f"null_entries = {len(null.tried)}")
    print(f"t_end_ms = {1e3 * t_end:.4g}")
    print(f"vpp_end_mv = {1e3 * count.vpp_end:.4g}")
    print(f"f_err_pct = {100 * (count.f_hz - f_pole) / f_pole:.4g}")
    print(f"op_retries = {setting.op_retries}")


if __name__ == "__main__":
    main()
