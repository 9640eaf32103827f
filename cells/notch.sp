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
* The zero's place (design-review D1; architecture.md, "The tone at the rated input"): capacitance from y to vcm
* puts the zero above the pole by Cp / (2 C2), so the small-signal notch sits a little above the trimmed pole and
* the notch of the rated 50 mV pk-pk tone, which g1's and g2's compression moves down, a little below it. 0.20 pF
* in all (+0.6 % of split, 1.1 % with y's gates and wiring, within F4's 1.2 %; docs/failures.md, entry 43), in two
* parts: xcz on y itself, and xcx on g3's inverting input g3n, which tmsw joins to y in normal mode and to vcm in
* test mode. In normal mode the two are one 0.20 pF on y. In test mode xcx leaves y, so the count reads
* Cx / (2 C_y) higher than the pole it is compared with: +0.15 %, against the count's compression by the growing
* swing and the other terms that read it low (-0.43 / -0.45 / -0.19 % at tt / slow_cold / fast_hot without it;
* docs/failures.md, entry 44). xcx returns to vcm, so in test mode both its plates sit at vcm and tm's edge moves
* no charge into y but what y - vcm holds.
xcz  y   vcm cap_cmim w=9.95u l=9.95u ; 0.150 pF (1.5 fF/um2 plus edge): the zero's capacitor on y
xcx  g3n vcm cap_cmim w=5.72u l=5.72u ; 0.050 pF: the zero's capacitor's share on g3n, y's in normal mode only (+0.15 % on the count)
xcc  cc out cap_cmim w={cc_side} l={cc_side} ; buffer's Miller capacitor, value shared with buf_loop (cc.sp)
* Estimated top-level wiring (design-review D6; architecture.md, "Top-level wiring and sources"). The top level is
* not drawn; the estimate comes from this floorplan: the 14 cap_cmim units (C1's 9, C2's 4, Cc) and two dummies in
* a 4 x 4 array at 56 um pitch (about 225 x 225 um); below it bias (218 x 151 um) on the left and, on the right,
* g1 and g2 (ota, 116 x 14 um each) stacked above g3 (ota_d, 204 x 18 um), with tmsw (6 x 6 um), xcz and xcx at g3's inputs
* and buf (43 x 33 um) at the array's corner nearest Cc. Wires are Metal3, 0.5 um wide: 0.068 fF/um to the
* substrate by the kit's extraction rules for Magic (12 aF/um2, 31 aF/um of edge), taken as 0.1 fF/um for
* neighbours and crossings. Each lumps to vss; the lengths are beside each capacitor.
cwn1  n1   vss 25f  ; n1: g1's out to g2's input 30 um, up to C1's group 160 um, C1's plates joined 60 um: 250 um
cwy   y    vss 35f  ; y: g2's out, g1's inn, g3's out and tmsw 60 um, to buf 60 um, up to C2's group 170 um, C2's plates 60 um: 350 um
cwbp  vbp  vss 22f  ; vbp: bias to g1's and g2's tails, 220 um
cwbp3 vbp3 vss 24f  ; vbp3: bias to g3's tail, 240 um
cwbpb vbpb vss 30f  ; vbpb: bias across to buf, 300 um
cwcc  cc   vss 15f  ; cc: buf up to Cc's unit, 150 um
cwout out  vss 12f  ; out: buf to the port, 120 um
cwg3p g3p  vss 3f   ; g3p: tmsw to g3's non-inverting input, 30 um (g3p and g3n run side by side, equal lengths)
cwg3n g3n  vss 3f   ; g3n: tmsw to g3's inverting input, 30 um
.ends notch
