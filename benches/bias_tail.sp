* bias_tail: the bias cell alone, the current of one ota tail unit on vbp (signoff/bias.toml).
* 20 nA into ibias, code 16 on the pins (t4 high, t3..t0 low: I_t = 20 nA), normal mode (tm low). vbp's diode of
* 34 tail units then sets a tail unit at I_t / 34, 0.59 nA; the unit here is one PMOS W 2 L 20 (the device of
* ota's xmt) whose drain a source holds at 0.75 V, so its current is the copy g1's and g2's tails make.
vdd  vdd 0 {vdd}
iref vdd ibias 20n
vt4  t4  0 {vdd}
vt3  t3  0 0
vt2  t2  0 0
vt1  t1  0 0
vt0  t0  0 0
vtm  tm  0 0
xdut ibias t0 t1 t2 t3 t4 tm vbp vbp3 vbpb vdd 0 bias
xt   td vbp vdd vdd sg13_lv_pmos w=2u l=20u  ; one ota tail unit
vd   td 0 0.75
.control
set num_threads=1
op
* current into vd's + node from the tail unit's drain
let i_tail_na = 1e9 * i(vd)
print i_tail_na
.endc
.end
