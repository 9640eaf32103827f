* notch: the daymark-notch IP. Symmetric Gm-C biquad notch (architecture.md, "The circuit's equations"):
*   C1 d(n1 - vcm)/dt = g1 (vin - y)
*   C2 d(y - vin)/dt  = g2 (n1 - vcm) - g3 (y - vcm)
*   H(s) = (s^2 + w0^2) / (s^2 + s g3/C2 + w0^2),  w0 = sqrt(g1 g2 / (C1 C2)),  Q = sqrt(g1 g2 C2 / C1) / g3
* g1 = g2 = 9 nS, g3 = 4 nS, C1 = 36 pF, C2 = 16 pF: f0 = 60 Hz, Q = 1.5. g1 is driven by (vin, y), so it is
* the feedback and the feedforward transconductor at once and the zero sits on the pole (design-review F1).
.include cc.sp
.subckt notch vin vcm ibias t0 t1 t2 t3 t4 tm out vdd vss
xg1  vin  y    n1   vbp  vdd vss ota      ; g1: vin - y into n1
xg2  n1   vcm  y    vbp  vdd vss ota      ; g2: n1 - vcm into y
xsw  y    vcm  tm   g3p  g3n vdd vss tmsw ; g3's inputs: (vcm, y) normal, (y, vcm) test
xg3  g3p  g3n  y    vbp3 vdd vss ota_d    ; g3: damping, -g3 (y - vcm) normal, +g3/8 (y - vcm) test
xbias ibias t0 t1 t2 t3 t4 tm vbp vbp3 vbpb vdd vss bias
xbuf y    out  out  cc   vbpb vdd vss buf ; unity-gain buffer into the ADC; out tied to its inverting input
* Capacitors: cap_cmim units of w = l = 51.6 um (4.0 pF each, 1.5 fF/um2 plus edge), so C1/C2 is a count.
* Top plates (first terminal) on the high-impedance integrating nodes.
xc1a n1 vcm cap_cmim w=51.6u l=51.6u  ; C1 unit 1 of 9: C1 = 36 pF from n1 to vcm (F5: returned to vcm)
xc1b n1 vcm cap_cmim w=51.6u l=51.6u  ; C1 unit 2 of 9
xc1c n1 vcm cap_cmim w=51.6u l=51.6u  ; C1 unit 3 of 9
xc1d n1 vcm cap_cmim w=51.6u l=51.6u  ; C1 unit 4 of 9
xc1e n1 vcm cap_cmim w=51.6u l=51.6u  ; C1 unit 5 of 9
xc1f n1 vcm cap_cmim w=51.6u l=51.6u  ; C1 unit 6 of 9
xc1g n1 vcm cap_cmim w=51.6u l=51.6u  ; C1 unit 7 of 9
xc1h n1 vcm cap_cmim w=51.6u l=51.6u  ; C1 unit 8 of 9
xc1i n1 vcm cap_cmim w=51.6u l=51.6u  ; C1 unit 9 of 9
xc2a y  vin cap_cmim w=51.6u l=51.6u  ; C2 unit 1 of 4: C2 = 16 pF from y to vin
xc2b y  vin cap_cmim w=51.6u l=51.6u  ; C2 unit 2 of 4
xc2c y  vin cap_cmim w=51.6u l=51.6u  ; C2 unit 3 of 4
xc2d y  vin cap_cmim w=51.6u l=51.6u  ; C2 unit 4 of 4
xcc  cc out cap_cmim w={cc_side} l={cc_side} ; buffer's Miller capacitor, value shared with buf_loop (cc.sp)
.ends notch
