"""Command bench acq_window (recorded, no row; make acquisition): the shortest ADC acquisition window that the
buffer settles to 1 LSB of 12 bits over 1.2 V (293 uV).

adc_load's bench (benches/adc_load.py: its signal, load, read windows and levels(), imported) at shorter windows:
the IP at mid code 16, normal mode, vin = vcm + a 10 Hz sine of 50 mV pk-pk, out into the ADC's 2 pF, reset to vss
and connected through 1 kohm for a window of W once every 1 ms (reset opens 20 us before the window and closes
20 us after it), against the same IP into a fixed 2 pF. One ngspice run of the fixed load, read at every window's
end, and one run of the switched load for each W of WINDOWS; each reads the 11 windows starting 11 ms to 61 ms, 5 ms
apart, after 10 windows. The 50 us run is adc_load's own deck, and gives its figure again.

Prints, for each W, the signed worst of sample - fixed output over its 11 windows (err_WWus_uv) and node y's part of
that window; shortest_window_us, the shortest W run whose error and every longer W's lie within 293 uV; op_retries.
A W outside 293 uV is printed like the others; the bench exits non-zero only when a simulation fails."""

from benches.adc_load import adc, ends, levels
from notch.spice import Setting

WINDOWS = (50e-6, 40e-6, 30e-6, 25e-6, 20e-6, 15e-6, 10e-6, 5e-6)   # s, longest first
LSB = 1.2 / 4096 * 1e6                                                # uV: 1 LSB of 12 bits over 1.2 V, 293 uV


def main():
    setting = Setting.from_environment()
    times = [t for window in WINDOWS for t in ends(window)]
    fixed, y_fixed = levels(setting, "acq_fixed", "v(out)", at=times)
    worst = {}
    for n, window in enumerate(WINDOWS):
        us = round(1e6 * window)
        reads = slice(n * len(ends()), (n + 1) * len(ends()))
        sampled, y_sampled = levels(setting, f"acq_switched_{us}us", "v(sadc)", adc(window), ends(window))
        errors = [(1e6 * (s - f), 1e6 * (ys - yf))
                  for s, f, ys, yf in zip(sampled, fixed[reads], y_sampled, y_fixed[reads])]
        for t, (e, ey) in zip(ends(window), errors):
            print(f"# {us} us window ending at {1e3 * t:.3f} ms: sample - fixed output {e:+.2f} uV, "
                  f"of which node y {ey:+.2f} uV")
        worst[us] = max(errors, key=lambda pair: abs(pair[0]))
        print(f"err_{us}us_uv = {worst[us][0]:.4g}")
        print(f"err_y_{us}us_uv = {worst[us][1]:.4g}", flush=True)
    within = []
    for us in sorted(worst, reverse=True):
        if abs(worst[us][0]) > LSB:
            break
        within.append(us)
    if within:
        print(f"shortest_window_us = {within[-1]}")
    else:
        print(f"# no window run keeps the sample within {LSB:.0f} uV of the fixed output")
    print(f"op_retries = {setting.op_retries}")


if __name__ == "__main__":
    main()
