* offset: v(out) - v(vin) at DC, mid code 16, normal mode, settled in a transient; prints vos_mv.
.include ../cells/notch.sp
* vdd and iptat are the corner's, from signoff's header.
vdd  vdd 0 {vdd}
* vin and vcm each come through 100 kohm, the largest source impedance the port table supports (design-review D6).
vcm  vcms 0 0.4
rvcm vcms vcm 100k
vin  vins 0 0.4
rvin vins vin 100k
iref vdd ibias {iptat}          ; the bench's PTAT bias, sourced into ibias
vt4  t4  0 {vdd}                 ; mid code 16 = 10000
vt3  t3  0 0
vt2  t2  0 0
vt1  t1  0 0
vt0  t0  0 0
vtm  tm  0 0                     ; normal mode
xdut vin vcm ibias t0 t1 t2 t3 t4 tm out vdd 0 notch
cadc out 0 2p                    ; the ADC input
.include nodeset.sp                  ; the operating point's starting levels (docs/failures.md, entries 6 and 11)
.option cshunt=1e-15                 ; 1 fF on every node, as the other transients (docs/failures.md, entries 21 and 25)
.control
set num_threads=1
save v(out) v(vin)
tran 1m 300m
meas tran vout_avg avg v(out) from=250m to=300m
meas tran vin_avg avg v(vin) from=250m to=300m
meas tran vout_pp pp v(out) from=250m to=300m
let vos_mv = 1000 * (vout_avg - vin_avg)
let settled_pp_mv = 1000 * vout_pp
print vos_mv settled_pp_mv
.endc
