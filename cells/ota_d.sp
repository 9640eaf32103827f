* ota_d: g3, the damping transconductor; reversed at 1/8 bias in test mode through tmsw. Five-transistor OTA in weak inversion: PMOS pair, NMOS mirror, PMOS tail.
* Gm = 4 nS at a 0.25 nA tail (4/9 of g1), 0.5 nS at 31 pA in test mode.
* inp is the input on the mirror's diode side (non-inverting); out sinks/sources Gm (inp - inn).
* Sizes come from sizing/size.py (architecture.md, "Blocks" and "Revision after the drawn core").
.subckt ota_d inp inn out vbp vdd vss
* Tail: one unit of bias's vbp3 diode device (port vbp here, vbp3 at the top), so the copy ratio is set by count.
xmt  tail vbp  vdd  vdd sg13_lv_pmos w=0.3u l=200u ; tail unit, as bias's vbp3 diode units: W/L 1/667 keeps Vsg above 5 U_T at the 31 pA test-mode tail, ff/70 C (F7); 60 um2 and W 0.3 um for a 1.6 % copy
* Input pair: large gate area for offset (2.2 mV um / sqrt(WL) each), long L for gain.
xm1  d1   inp  tail tail sg13_lv_pmos w=2u l=40u ; pair: n-well on the tail (R6); W/L 1/20 keeps weak inversion and a Vsg, the output device's Vsd at 0.4 V, of 0.12 V at ff/70 C at its 0.27 nA tail (make size); 80 um2, sigma dVth 0.25 mV
xm2  out  inn  tail tail sg13_lv_pmos w=2u l=40u ; matched to xm1, drawn as a separate instance (own mismatch draw), same well
* Mirror: one sg13_hv_nmos a side (see ota.sp for why thick oxide). Compact: the mirror node's delay acts as
* -C_m/2 on y in normal mode and +C_m/2 in test mode (design-review F2), so C_m is kept small (architecture.md:
* 20 fF with its wiring). The price is a larger offset, which only moves n1 and which the tester's kick null
* cancels (notch/tester.py).
xm3  d1   d1   vss  vss sg13_hv_nmos w=1.2u l=4.8u ; diode: 5.8 um2, sigma(eps) about 8.5 % (16 % with the 48-element stack); node about 18 fF with wiring; off current at ff/70 C under 10 % of the 15 pA test-mode branch
xm4  out  d1   vss  vss sg13_hv_nmos w=1.2u l=4.8u ; output: matched to xm3, its own instance
.ends ota_d
