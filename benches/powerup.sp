* powerup: the IP comes up from zero with its supply (architecture.md, "Benches": recorded, not a row).
* No block is self-biased: all bias comes from ibias, so there is no second stable state to rule out;
* the run shows it. vdd, the PTAT input and t4 ramp from 0 in 1 ms from the operating point at zero
* supply; mid code, normal mode. Prints out's level at 150 ms against vin (vout_err_mv: the part's offset
* at that corner) and the time after which out stays within 1 mV of its final level (the tails bench
* gives the tail currents: a deck can't name an extracted cell's devices). abstol 1e-14 A: with the default 1 pA the step stalled during the ramp at slow_cold, as at
* the test-mode edge (docs/failures.md, entries 7 and 10). cshunt 1 fF from every node to ground: without it
* the step stalled at slow_cold 0.2 ms after the ramp, where the OTAs' mirror stacks turn on (entries 12, 21).
.include ../cells/notch.sp
* vdd and iptat are the corner's, from signoff's header.
vdd  vdd 0 pwl(0 0 1m {vdd})
* vin and vcm each come through 100 kohm, the largest source impedance the port table supports (design-review D6).
vcm  vcms 0 0.4
rvcm vcms vcm 100k
vin  vins 0 0.4
rvin vins vin 100k
iref vdd ibias pwl(0 0 1m {iptat})
vt4  t4  0 pwl(0 0 1m {vdd})     ; mid code 16: the pin follows the supply
vt3  t3  0 0
vt2  t2  0 0
vt1  t1  0 0
vt0  t0  0 0
vtm  tm  0 0                     ; normal mode
xdut vin vcm ibias t0 t1 t2 t3 t4 tm out vdd 0 notch
cadc out 0 2p
.option abstol=1e-14 cshunt=1e-15
.control
set num_threads=1
save v(out)
tran 100u 150m
meas tran vout_end avg v(out) from=140m to=150m
let err = abs(v(out) - vout_end)
meas tran t_last_out when err=1m fall=last
let vout_err_mv = 1e3 * (vout_end - 0.4)
let t_settle_ms = 1e3 * t_last_out
print vout_err_mv t_settle_ms
.endc
