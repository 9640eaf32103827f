"""Command bench trim_check (no row): the bisection search of notch.trim.sweep() against the 32-code sweep,
notch.trim.sweep_all(), on the same sample (the same seed, the same mismatch draw).

Prints both searches' codes (high and low: f_pole x (1 + 0.005) and x (1 - 0.005) nearest 60 Hz), agree = 1
when both pairs are the same and 0 otherwise, how many codes the search evaluated, and the largest difference
between a code's fitted pole frequency in its own run (the search) and in the 32-code run, over the codes of
the search that the 32-code run gave from its own operating point (codes it ran again on their own are left
out; compared says how many were compared), and op_retries. It also prints the 32-code run's pole frequency and
Q at mid code 16 (f_pole_mid_hz, q_mid): the untrimmed spread over samples (design-review R1, R3), which the
search alone does not give, since it need not evaluate code 16."""

from notch.spice import Setting
from notch.trim import sweep, sweep_all


def main():
    setting = Setting.from_environment()
    full = sweep_all(setting)
    found = sweep(setting)
    both = [c for c in found.poles if c not in full.rerun]
    for code, biquad in found.poles.items():
        print(f"# code {code:2d}: f_pole {biquad.f_pole:.6f} Hz alone, {full.poles[code].f_pole:.6f} Hz in the 32-code run")
    print(f"code_high_all = {full.codes()[0]}")
    print(f"code_low_all = {full.codes()[1]}")
    print(f"code_high_search = {found.codes()[0]}")
    print(f"code_low_search = {found.codes()[1]}")
    print(f"evaluated = {len(found.poles)}")
    print(f"rerun_in_sweep_all = {len(full.rerun)}")
    print(f"compared = {len(both)}")
    if both:
        diff = max(abs(found.poles[c].f_pole / full.poles[c].f_pole - 1) for c in both)
        print(f"pole_diff_ppm = {1e6 * diff:.4g}")
    print(f"f_pole_mid_hz = {full.poles[16].f_pole:.6g}")
    print(f"q_mid = {full.poles[16].q:.5g}")
    print(f"agree = {int(found.codes() == full.codes())}")
    print(f"op_retries = {setting.op_retries}")


if __name__ == "__main__":
    main()
