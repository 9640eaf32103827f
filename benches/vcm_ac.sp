* vcm_ac: a signal common to vin and vcm (60 Hz ripple on the front end's ground) reaches out at 0 dB,
* since C1 returns to vcm (design-review F5). Recorded, not a row: prints the gain's least and greatest
* value over 0.5 to 500 Hz, mid code, normal mode.
.include ../cells/notch.sp
* vdd and iptat are the corner's, from signoff's header.
vdd  vdd 0 {vdd}
vc   vc  0 dc 0.4 ac 1           ; one source for both: vin and vcm move together
rvcm vc vcm 100k              ; vin and vcm each through 100 kohm, the largest source impedance the port table
rvin vc vin 100k              ; supports (design-review D6), from the common source
iref vdd ibias {iptat}
vt4  t4  0 {vdd}                 ; mid code 16
vt3  t3  0 0
vt2  t2  0 0
vt1  t1  0 0
vt0  t0  0 0
vtm  tm  0 0
xdut vin vcm ibias t0 t1 t2 t3 t4 tm out vdd 0 notch
cadc out 0 2p
.include nodeset.sp                  ; the operating point's starting levels (docs/failures.md, entries 6 and 11)
.control
set num_threads=1
save v(out)
ac dec 50 0.5 500
meas ac gcm_min_db min vdb(out)
meas ac gcm_max_db max vdb(out)
.endc
