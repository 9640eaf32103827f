* power: vdd x (mean supply current + the PTAT input current), settled transient, mid code, normal mode.
* The PTAT input comes from its own source (vbench), so the supply current holds only the IP's own.
.include ../cells/notch.sp
* vdd and iptat are the corner's, from signoff's header.
vdd    vdd 0 {vdd}
vbench vbench 0 {vdd}           ; feeds the bench's PTAT source only
* vin and vcm each come through 100 kohm, the largest source impedance the port table supports (design-review D6).
vcm    vcms 0 0.4
rvcm vcms vcm 100k
vin    vins 0 0.4
rvin vins vin 100k
iref   vbench ibias {iptat}
vt4    t4  0 {vdd}               ; mid code 16
vt3    t3  0 0
vt2    t2  0 0
vt1    t1  0 0
vt0    t0  0 0
vtm    tm  0 0                   ; normal mode
xdut vin vcm ibias t0 t1 t2 t3 t4 tm out vdd 0 notch
cadc out 0 2p
.include nodeset.sp                  ; the operating point's starting levels (docs/failures.md, entries 6 and 11)
.control
set num_threads=1
save v(out) v(vdd) i(vdd) i(vbench)
tran 1m 300m
meas tran idd_avg avg i(vdd) from=200m to=300m
meas tran iptat_avg avg i(vbench) from=200m to=300m
meas tran vdd_avg avg v(vdd) from=200m to=300m
let idd_na = -1e9 * idd_avg
let p_uw = 1e6 * vdd_avg * (-idd_avg - iptat_avg)
print idd_na p_uw
.endc
