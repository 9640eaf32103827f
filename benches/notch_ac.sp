* notch_ac: the filter's response at mid code 16, normal mode; prints f_notch_hz and depth_db (post).
.include ../cells/notch.sp
* vdd and iptat are the corner's, from signoff's header.
vdd  vdd 0 {vdd}
* vin and vcm each come through 100 kohm, the largest source impedance the port table supports (design-review D6).
vcm  vcms 0 0.4
rvcm vcms vcm 100k
vin  vins 0 dc 0.4 ac 1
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
.control
set num_threads=1
save v(out)
ac lin 6001 30 120
wrdata notch_ac_band.txt v(out)
ac dec 4 0.001 0.01
let gdc = vdb(out)[0]
print gdc
.endc
