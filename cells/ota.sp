* ota: g1 and g2 of the notch. Five-transistor OTA in weak inversion: PMOS pair, NMOS mirror, PMOS tail.
* Gm = I_tail / (2 n U_T): 9 nS at a 0.58 nA tail (the tail unit of bias at mid code, tt; n is about 1.23 with the pair's well on its tail).
* inp is the input on the mirror's diode side (non-inverting); out sinks/sources Gm (inp - inn).
* Sizes come from sizing/size.py (architecture.md, "Blocks" and "Revision after the drawn core").
.subckt ota inp inn out vbp vdd vss
* Tail: one PMOS tail unit, the same device as bias's vbp diode units, so the copy ratio is set by count.
xmt  tail vbp  vdd  vdd sg13_lv_pmos w=2u l=20u   ; tail unit: W L = 40 um2 for a 1% copy; Vds >= 0.3 V at 0.4 V inputs
* Input pair: large gate area for offset (2.2 mV um / sqrt(WL) each), long L for gain.
xm1  d1   inp  tail tail sg13_lv_pmos w=2u l=40u ; pair: n-well on the tail (R6); W/L 1/20 keeps weak inversion and a Vsg, the output device's Vsd at 0.4 V, of 0.14 V at ff/70 C; 80 um2, sigma dVth 0.25 mV
xm2  out  inn  tail tail sg13_lv_pmos w=2u l=40u ; matched to xm1, drawn as a separate instance (own mismatch draw), same well
* Mirror: one sg13_hv_nmos a side (architecture.md, "Revision after the drawn core"; design-review D3, V2). The thick
* oxide leaks under 2 pA at ff/70 C where a long thin-oxide NMOS leaks 0.5 to 1.2 nA against the 0.29 nA branch,
* so the mirror needs no series stack and has no inner nodes for the operating-point search to lose.
* Each device is drawn as two fingers of W 1.6 in a common-centroid quad with dummies (layout/draw.py).
xm3  d1   d1   vss  vss sg13_hv_nmos w=3.2u l=12.6u ; diode: 40 um2 for sigma(eps) <= 3.5 % (7 mV um A_vt, V2: sigma(f_pole) = sigma(eps) / 2.83); W/L 1/4 keeps Vgs <= 0.5 V at slow_cold and the mirror pole near 20 kHz
xm4  out  d1   vss  vss sg13_hv_nmos w=3.2u l=12.6u ; output: matched to xm3, its own instance (own mismatch draw)
.ends ota
