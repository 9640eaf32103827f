* headroom: the least Vds margin of the OTAs' devices (design-review F10, architecture.md "Headroom"),
* settled transient, mid code 16, normal mode, vin = vcm = 0.4 V. Recorded, not a row.
* Margin of a device = |Vds| - (4 U_T + 50 mV), U_T at the corner's temperature. A mirror stack counts as
* one device (its elements share the stack's Vds). Devices: g1, g2 (ota), g3 (ota_d), the buffer's first
* stage: tail, both pair devices, mirror diode and mirror output. Prints each block's least margin and
* vds_margin_mv, the least of all (post: benches/headroom.py).
.include ../cells/notch.sp
* vdd and iptat are the corner's, from signoff's header.
vdd  vdd 0 {vdd}
* vin and vcm each come through 100 kohm, the largest source impedance the port table supports (design-review D6).
vcm  vcms 0 0.4
rvcm vcms vcm 100k
vin  vins 0 0.4
rvin vins vin 100k
iref vdd ibias {iptat}
vt4  t4  0 {vdd}                 ; mid code 16
vt3  t3  0 0
vt2  t2  0 0
vt1  t1  0 0
vt0  t0  0 0
vtm  tm  0 0                     ; normal mode
xdut vin vcm ibias t0 t1 t2 t3 t4 tm out vdd 0 notch
cadc out 0 2p
.include nodeset.sp                  ; the operating point's starting levels (docs/failures.md, entries 6 and 11)
bfl  floor 0 v = 4 * 8.617333e-5 * (temper + 273.15) + 0.05   ; 4 U_T + 50 mV
.control
set num_threads=1
save v(vdd) v(floor) v(xdut.y) v(xdut.n1) v(out) v(xdut.xg1.tail) v(xdut.xg1.d1) v(xdut.xg2.tail) v(xdut.xg2.d1) v(xdut.xg3.tail) v(xdut.xg3.d1) v(xdut.xbuf.tail) v(xdut.xbuf.x) v(xdut.cc)
tran 1m 200m
meas tran vdd_v avg v(vdd) from=150m to=200m
meas tran floor_v avg v(floor) from=150m to=200m
meas tran g1_tail avg v(xdut.xg1.tail) from=150m to=200m
meas tran g1_d1 avg v(xdut.xg1.d1) from=150m to=200m
meas tran g1_out avg v(xdut.n1) from=150m to=200m
meas tran g2_tail avg v(xdut.xg2.tail) from=150m to=200m
meas tran g2_d1 avg v(xdut.xg2.d1) from=150m to=200m
meas tran g2_out avg v(xdut.y) from=150m to=200m
meas tran g3_tail avg v(xdut.xg3.tail) from=150m to=200m
meas tran g3_d1 avg v(xdut.xg3.d1) from=150m to=200m
meas tran g3_out avg v(xdut.y) from=150m to=200m
meas tran buf_tail avg v(xdut.xbuf.tail) from=150m to=200m
meas tran buf_d1 avg v(xdut.xbuf.x) from=150m to=200m
meas tran buf_out avg v(xdut.cc) from=150m to=200m
.endc
