* powerup: the IP comes up from zero with its supply (architecture.md, "Benches": recorded, not a row).
* No block is self-biased: all bias comes from ibias, so there is no second stable state to rule out;
* the run shows it. vdd and the PTAT input ramp from 0 in 1 ms with every node at 0 V (uic); mid code,
* normal mode. Prints out's level at 300 ms against vin, the time after which out stays within 5 mV of
* it, and g1's tail current at the end.
.include ../cells/notch.sp
* vdd and iptat are the corner's, from signoff's header.
vdd  vdd 0 pwl(0 0 1m {vdd})
vcm  vcm 0 0.4
vin  vin 0 0.4
iref vdd ibias pwl(0 0 1m {iptat})
vt4  t4  0 pwl(0 0 1m {vdd})     ; mid code 16: the pin follows the supply
vt3  t3  0 0
vt2  t2  0 0
vt1  t1  0 0
vt0  t0  0 0
vtm  tm  0 0                     ; normal mode
xdut vin vcm ibias t0 t1 t2 t3 t4 tm out vdd 0 notch
cadc out 0 2p
.control
set num_threads=1
save v(out) @n.xdut.xg1.xmt.nsg13_lv_pmos[ids]
tran 100u 300m 0 200u uic
meas tran vout_end avg v(out) from=290m to=300m
let err = abs(v(out) - 0.4)
meas tran t_last_out when err=5m fall=last
let vout_err_mv = 1e3 * (vout_end - 0.4)
let t_settle_ms = 1e3 * t_last_out
meas tran itail_g1 avg @n.xdut.xg1.xmt.nsg13_lv_pmos[ids] from=290m to=300m
let itail_g1_pa = 1e12 * abs(itail_g1)
print vout_err_mv t_settle_ms itail_g1_pa
.endc
