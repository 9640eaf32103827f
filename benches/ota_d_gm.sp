* ota_d_gm: the ota_d cell (g3) alone, its transconductance at a 0.26 nA tail (signoff/ota_d.toml).
* vbp comes from a PMOS diode of one tail unit (W 0.3 L 200, the device of xmt) fed 0.26 nA by an ideal source,
* so the tail copies about 0.26 nA, near g3's tail in normal mode. Inputs sit at vcm, 0.4 V; out is held at
* 0.4 V by a voltage source, so its current is the short-circuit output current: Gm = i(vo) for a 1 V
* differential AC input (half on each input, in opposite phase), at 1 Hz, far below every pole of the cell.
vdd  vdd 0 {vdd}
xd   vbp vbp vdd vdd sg13_lv_pmos w=0.3u l=200u  ; bias diode: one tail unit, so xmt copies its current 1:1
ib   vbp 0 0.26n
vip  inp 0 dc 0.4 ac 0.5
vim  inn 0 dc 0.4 ac 0.5 180
vo   out 0 0.4
xdut inp inn out vbp vdd 0 ota_d
.control
set num_threads=1
ac lin 1 1 1
* current into vo's + node from the cell: positive when out sources current for inp above inn
let gm_ns = 1e9 * real(i(vo))
print gm_ns
.endc
.end
