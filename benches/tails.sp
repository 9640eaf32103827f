* tails: the bias chain's ratios at the OTAs' tails (design-review R1, R3, F7; architecture.md, "Blocks", bias).
* Operating points of the whole IP at codes 15, 16 and 17, normal mode, vin at vcm. Prints g1's tail at code 16 and the steps 15 -> 16 (the trim DAC's
* major carry: the 15 units of bits 0 to 3 off, bit 4's 16 on; its DNL budget is 0.1 % of I_t) and 16 -> 17,
* and g3's tail over g1's at code 16 (4/9 by count: g3 = 4 g / 9 for Q = 1.5). Test mode's 1/8 (F7) is the
* testmode bench's, from its transient: test mode's operating point was not found here at tt and slow_cold
* (docs/failures.md, entry 11).
.include ../cells/notch.sp
* vdd and iptat are the corner's, from signoff's header.
vdd  vdd 0 {vdd}
vcm  vcm 0 0.4
iref vdd ibias {iptat}
* The pins follow vdd through unity-gain sources whose gains (0 or 1) the control section alters.
et4  t4  0 vdd 0 0               ; code 15 = 01111 first
et3  t3  0 vdd 0 1
et2  t2  0 vdd 0 1
et1  t1  0 vdd 0 1
et0  t0  0 vdd 0 1
vtm  tm  0 0                     ; normal mode: test mode's ratio is the testmode bench's (F7)
vin  vin 0 0.4
xdut vin vcm ibias t0 t1 t2 t3 t4 tm out vdd 0 notch
cadc out 0 2p
.include nodeset.sp                  ; the operating point's starting levels (docs/failures.md, entries 6 and 11)
.control
set num_threads=1
op
let i15 = abs(@n.xdut.xg1.xmt.nsg13_lv_pmos[ids])
alter et4 gain=1
alter et3 gain=0
alter et2 gain=0
alter et1 gain=0
alter et0 gain=0
op
let i16 = abs(@n.xdut.xg1.xmt.nsg13_lv_pmos[ids])
let i3_16 = abs(@n.xdut.xg3.xmt.nsg13_lv_pmos[ids])
alter et0 gain=1
op
let i17 = abs(@n.xdut.xg1.xmt.nsg13_lv_pmos[ids])
* each op is its own plot (op1 to op3): the figures name them
let i_tail_pa = 1e12 * op2.i16
let step_15_16_pct = 100 * (op2.i16 / op1.i15 - 1)
let step_16_17_pct = 100 * (i17 / op2.i16 - 1)
let g3_ratio = op2.i3_16 / op2.i16
print i_tail_pa step_15_16_pct step_16_17_pct g3_ratio
.endc
