* ota_d: g3, the damping transconductor; reversed at 1/8 bias in test mode through tmsw. Five-transistor OTA in weak inversion: PMOS pair, NMOS mirror, PMOS tail.
* Gm = 4 nS at a 0.25 nA tail (4/9 of g1), 0.5 nS at 31 pA in test mode.
* inp is the input on the mirror's diode side (non-inverting); out sinks/sources Gm (inp - inn).
* Sizes come from sizing/size.py (architecture.md, "Blocks"; docs/failures.md, "NMOS leakage").
.subckt ota_d inp inn out vbp vdd vss
* Tail: one unit of bias's vbp3 diode device (port vbp here, vbp3 at the top), so the copy ratio is set by count.
xmt  tail vbp  vdd  vdd sg13_lv_pmos w=0.3u l=200u ; tail unit, as bias's vbp3 diode units: W/L 1/667 keeps Vsg above 5 U_T at the 31 pA test-mode tail, ff/70 C (F7); 60 um2 and W 0.3 um for a 1.6 % copy
* Input pair: large gate area for offset (2.2 mV um / sqrt(WL) each), long L for gain.
xm1  d1   inp  tail tail sg13_lv_pmos w=2u l=40u ; pair: n-well on the tail (R6); W/L 1/20 keeps weak inversion and a Vsg, the output device's Vsd at 0.4 V, of 0.12 V at ff/70 C at its 0.27 nA tail (make size); 80 um2, sigma dVth 0.25 mV
xm2  out  inn  tail tail sg13_lv_pmos w=2u l=40u ; matched to xm1, drawn as a separate instance (own mismatch draw), same well
* Mirror: two stacks of 48 minimum-length NMOS in series (see ota.sp for why stacks). Compact: the mirror
* node's delay acts as -C_m/2 on y in normal mode and +C_m/2 in test mode (design-review F2), so C_m is kept
* small: 14 um of gate width, about 23 fF (sizing/size.py; budget 20 fF). W/L 0.15/6.2 holds the diode at 0.17 V at ff/70 C (F10). The
* price is a larger offset, which only moves n1 and which the tester's kick null cancels (notch/tester.py).
xm3  d1   d1   vss  nstackd
xm4  out  d1   vss  nstackd
.ends ota_d

* Series stack of 48 NMOS, W 0.15 um, L 0.13 um: one device of W/L 0.15/6.2 with the short device's
* leakage, gate area 0.94 um2. Each device is its own instance.
.subckt nstackd d g s
xa d  g n1 s nstackd8
xb n1 g n2 s nstackd8
xc n2 g n3 s nstackd8
xd n3 g n4 s nstackd8
xe n4 g n5 s nstackd8
xf n5 g s  s nstackd8
.ends nstackd

.subckt nstackd8 d g s b
xm1 d  g n1 b sg13_lv_nmos w=0.15u l=0.13u  ; stack element: minimum L for the highest threshold (least leakage)
xm2 n1 g n2 b sg13_lv_nmos w=0.15u l=0.13u  ; stack element
xm3 n2 g n3 b sg13_lv_nmos w=0.15u l=0.13u  ; stack element
xm4 n3 g n4 b sg13_lv_nmos w=0.15u l=0.13u  ; stack element
xm5 n4 g n5 b sg13_lv_nmos w=0.15u l=0.13u  ; stack element
xm6 n5 g n6 b sg13_lv_nmos w=0.15u l=0.13u  ; stack element
xm7 n6 g n7 b sg13_lv_nmos w=0.15u l=0.13u  ; stack element
xm8 n7 g s  b sg13_lv_nmos w=0.15u l=0.13u  ; stack element
.ends nstackd8
