"""Command bench testmode_exit: test mode left as well as entered (issue 6, item 8).

At the trimmed code (notch.trim: nearest 60 Hz, Sweep.nearest(1.0)), with vin at vcm and no kick null: settled
normal mode, then tm rises through the tester's driver (1 Mohm into 20 pF, notch.fixture.circuit) together
with the 1 mV input step, and the tester's counter (notch.tester.count_frequency) counts five periods. A second
transient of the same deck then lowers tm's source over a 10 us ramp (notch.fixture.FALL), through the same
driver, T_STOP after the count's window ends (the last crossing it counted, from the first transient: the tester
stops its counter, then lowers tm), and runs on for T_BACK until the filter is back in normal mode; the count is
made again on that record and must end before tm falls, and its frequency's difference from the first count is
printed (f_test_diff_ppm: the two records differ only by the step control's points, since the second run's source
has the fall's breakpoints; at fast_hot the second window ended 0.29 ms later, docs/failures.md, entry 21).

The level the filter returns to is v_back = v_settled + 1 mV: v_settled is the normal-mode output averaged
over the 5 ms before tm rises, and 1 mV is the input step times the filter's DC gain, 0 dB by construction
(H(0) = w0^2 / w0^2 = 1; g1's finite gain, 56 dB in its budget, takes about 0.16% of the step, 1.6 uV).

Prints back_ms (from the start of tm's fall until out stays within 1 mV of v_back to the run's end; not
printed if out is not back by then), back_err_mv (|out - v_back| averaged over the run's last 5 ms),
swing_tm_high_mv (out's peak-to-peak from tm's rise to the end of tm's fall ramp), the count's frequency and
window, g3's tail current in normal mode, test mode and after the exit (i3_back_pa), and op_retries."""

import numpy as np

from notch.fixture import FALL, T_END, T_SWITCH, run_testmode
from notch.spice import Setting
from notch.tester import count_frequency
from notch.trim import sweep

STEP = 1e-3     # V: the input step, held after the exit
T_STOP = 1e-3   # s: from the count's last crossing to the start of tm's fall (the tester stops its counter)
T_BACK = 0.2    # s: run on after tm's fall; the normal-mode biquad's envelope decays in 2 Q / w0, about 8 ms
BAND = 1e-3     # V: out is back when it stays within this of v_back
TAIL = 5e-3     # s: back_err_mv averages the run's last 5 ms


def main():
    setting = Setting.from_environment()
    found = sweep(setting)
    code = found.nearest(1.0)
    t, v, v_settled, _ = run_testmode(setting, code, 0.0, STEP, T_END)
    first = count_frequency(t, v, v_settled)
    t_fall = first.t_end + T_STOP
    t, v, v_settled, values = run_testmode(setting, code, 0.0, STEP, t_fall + T_BACK, t_fall=t_fall)
    count = count_frequency(t, v, v_settled)
    if count.t_end >= t_fall:
        raise SystemExit(f"the count's window ends at {count.t_end:.6f} s in the run with the exit, after tm's "
                         f"fall at {t_fall:.6f} s ({first.t_end:.6f} s in the run without it)")
    v_back = v_settled + STEP
    after = t >= t_fall
    out_of_band = np.flatnonzero(after & (np.abs(v - v_back) > BAND))
    last = out_of_band[-1] if out_of_band.size else np.flatnonzero(after)[0]
    high = (t >= T_SWITCH) & (t <= t_fall + FALL)
    tail = t >= t[-1] - TAIL
    print(f"code = {code}")
    print(f"f_test_hz = {count.f_hz:.6g}")
    print(f"t_count_start_ms = {1e3 * (count.t_start - T_SWITCH):.4g}")
    print(f"tm_fall_ms = {1e3 * (t_fall - T_SWITCH):.4g}")
    print(f"f_test_diff_ppm = {1e6 * (count.f_hz / first.f_hz - 1):.3g}")
    print(f"v_back_mv = {1e3 * v_back:.5g}")
    print(f"i3_normal_pa = {1e12 * abs(values['i3_normal']):.4g}")
    print(f"i3_test_pa = {1e12 * abs(values['i3_test']):.4g}")
    print(f"i3_back_pa = {1e12 * abs(values['i3_back']):.4g}")
    print(f"swing_tm_high_mv = {1e3 * np.ptp(v[high]):.4g}")
    if last + 1 < t.size:
        print(f"back_ms = {1e3 * (t[last + 1] - t_fall):.4g}")
    else:
        print(f"# out is not back within {1e3 * BAND:g} mV of v_back by the run's end, {1e3 * T_BACK:g} ms after tm's fall")
    print(f"back_err_mv = {1e3 * np.mean(np.abs(v[tail] - v_back)):.4g}")
    print(f"op_retries = {setting.op_retries}")


if __name__ == "__main__":
    main()
