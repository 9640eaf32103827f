"""Command bench testmode: the code from the AC pole frequency (notch.trim, nearest 60 Hz), then a transient
from the settled normal-mode state in which tm rises and vin steps by 1 mV at the same instant (design-review
F3); the tester's counter (notch.tester) counts five periods from the first swing above 5 mV pk-pk.

Prints f_err_pct (counted against the AC pole frequency, %), vpp_end_mv (swing over the last counted
period), both frequencies compared (F2), and g3's tail current in normal and test mode with their ratio (F7)."""

import numpy as np

from notch.fixture import circuit, set_code
from notch.spice import Setting
from notch.tester import count_frequency
from notch.trim import sweep

T_SWITCH = 0.02   # s: settled normal mode before tm rises
T_END = 0.32      # s: room for about 15 periods after the switch
TAIL3 = "@n.xdut.xg3.xmt.nsg13_lv_pmos[ids]"


def main():
    setting = Setting.from_environment()
    found = sweep(setting)
    code = found.nearest(1.0)
    f_pole = found.poles[code].f_pole
    edge = f"{T_SWITCH} {T_SWITCH + 10e-6}"
    body = circuit(vin=f"pwl(0 {{vcm}} {edge.split()[0]} {{vcm}} {edge.split()[1]} {{vcm+1m}})",
                   tm=f"pwl(0 0 {edge.split()[0]} 0 {edge.split()[1]} {{vdd}})")
    body += ".control\nset num_threads=1\n" + set_code(code) + "reset\n"
    body += f"save v(out) {TAIL3}\ntran 20u {T_END} 0 50u\n"
    body += f"meas tran v_settled avg v(out) from={T_SWITCH - 5e-3} to={T_SWITCH}\n"
    body += f"meas tran i3_normal avg {TAIL3} from={T_SWITCH - 5e-3} to={T_SWITCH}\n"
    body += f"meas tran i3_test avg {TAIL3} from={T_SWITCH + 10e-3} to={T_SWITCH + 20e-3}\n"
    body += "wrdata testmode_out.txt v(out)\n.endc"
    values = setting.run(f"testmode_code{code}", body)
    data = np.loadtxt(setting.folder / "testmode_out.txt")
    after = data[:, 0] >= T_SWITCH
    count = count_frequency(data[after, 0], data[after, 1], values["v_settled"])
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
