"""Command bench adc_load: the IP driving the ADC's switched 2 pF input against the same IP into a fixed 2 pF
(design-review R8). Two runs of notch.fixture's circuit, identical but for the load on out:
- fixed: out into 2 pF, the reference;
- switched: the ADC's input, 2 pF reset to vss and connected to out through 1 kohm for a 50 us acquisition
  window once every 1 ms. Window k (k = 1, 2, ...): reset opens at k ms - 20 us, acquisition from k ms to
  k ms + 50 us, reset closes again at k ms + 70 us. The sample is the capacitor's voltage at the window's end.
Mid code 16, normal mode, vin = vcm + a 10 Hz sine of 50 mV pk-pk (the port's full signal). Both runs are
deterministic and share every element but the load, so the fixed run is the switched run's reference.
(One deck with both instances found no operating point at slow_cold, docs/failures.md, entry 21.)

Prints err_uv: the signed worst of sample - fixed output at the ends of 11 windows, 5 ms apart, over the half
period of the 10 Hz signal from its trough (11.05 ms) to its peak (61.05 ms), so the samples span the output's
whole range and its steepest rise; the sine's phase puts the trough there. Ten windows come first: node y's
share of the error, the load's charge kicked into the loop, reached its level within 5 windows when every window
from the first was read (tt, docs/review.md, "adc_load from a settled start (D8)"). Also err_y_uv, node y's part of the
worst window; each window's error; op_retries. 1 LSB of 12 bits over 1.2 V is 293 uV."""

from notch.fixture import FIXED_LOAD, TRAN_OPTIONS, run, start
from notch.spice import Setting

WINDOW = 50e-6                         # s: the ADC's acquisition window (benches/acq_window.py runs shorter ones)


def ends(window=WINDOW):
    """The read windows' ends (s): 11 windows starting 11 ms to 61 ms, 5 ms apart, each ending `window` later."""
    return [11e-3 + k * 5e-3 + window for k in range(11)]


ENDS = ends()                          # 11.05 to 61.05 ms
PHASE = -90 - 360 * 10 * ENDS[0]       # degrees at t = 0, so that the sine's trough falls at the first read window
VIN = f"sin({{vcm}} 0.025 10 0 0 {PHASE:.6g})"   # 50 mV pk-pk at 10 Hz about vcm
T_STOP = 62e-3                         # s: just past the last read window


def adc(window=WINDOW):
    """The ADC's input with an acquisition window of `window` (s): reset opens 20 us before the window and closes
    20 us after it."""
    on, off = f"{1e6 * window:g}u", f"{1e6 * (window + 40e-6):g}u"
    return f"""\
cadc  sadc 0 2p                  ; sampling capacitor
sacq  out sadc acq 0 swacq       ; acquisition switch: 1 kohm on
srst  sadc 0 rst 0 swrst         ; reset switch to vss
vacq  acq 0 pulse(0 1 1m 10n 10n {on} 1m)            ; on for the window from 1 ms, every 1 ms
vrst  rst 0 pulse(1 0 {{1m - 20u}} 10n 10n {off} 1m)    ; off from 20 us before to 20 us after each window
.model swacq sw vt=0.5 vh=0.1 ron=1k roff=1e15
.model swrst sw vt=0.5 vh=0.1 ron=1k roff=1e15
"""


ADC = adc()


def levels(setting, name, node, load=FIXED_LOAD, at=ENDS):
    """node's and y's voltages at the times `at` (s; default the read windows' ends), from one transient to T_STOP."""
    control = TRAN_OPTIONS + start(setting.vdd, save=f"{node} v(xdut.y)") + f"tran 1u {T_STOP:.6g} 0 20u\n"
    for k, t in enumerate(at):
        control += f"meas tran v{k} find {node} at={t:.9g}\nmeas tran y{k} find v(xdut.y) at={t:.9g}\n"
    values = run(setting, name, VIN, control + ".endc", load=load)
    missing = [key for k in range(len(at)) for key in (f"v{k}", f"y{k}") if key not in values]
    if missing:
        raise RuntimeError(f"{name}: the measures {', '.join(missing)} found nothing")
    return [values[f"v{k}"] for k in range(len(at))], [values[f"y{k}"] for k in range(len(at))]


def main():
    setting = Setting.from_environment()
    fixed, y_fixed = levels(setting, "adc_fixed", "v(out)")
    sampled, y_sampled = levels(setting, "adc_switched", "v(sadc)", ADC)
    errors = [(1e6 * (s - f), 1e6 * (ys - yf)) for s, f, ys, yf in zip(sampled, fixed, y_sampled, y_fixed)]
    for t, (e, ey) in zip(ENDS, errors):
        print(f"window ending at {1e3 * t:.2f} ms: sample - fixed output {e:+.2f} uV, of which node y {ey:+.2f} uV")
    worst, worst_y = max(errors, key=lambda pair: abs(pair[0]))
    print(f"err_uv = {worst:.4g}")
    print(f"err_y_uv = {worst_y:.4g}")
    print(f"op_retries = {setting.op_retries}")


if __name__ == "__main__":
    main()
