* ota: g1 and g2 of the notch. Five-transistor OTA in weak inversion: PMOS pair, NMOS mirror, PMOS tail.
* Gm = I_tail / (2 n U_T): 9 nS at a 0.58 nA tail (the tail unit of bias at mid code, tt; n is about 1.23 with the pair's well on its tail).
* inp is the input on the mirror's diode side (non-inverting); out sinks/sources Gm (inp - inn).
* Sizes come from sizing/size.py (architecture.md, "Blocks"; docs/failures.md, "NMOS leakage").
.subckt ota inp inn out vbp vdd vss
* Tail: one PMOS tail unit, the same device as bias's vbp diode units, so the copy ratio is set by count.
xmt  tail vbp  vdd  vdd sg13_lv_pmos w=2u l=20u   ; tail unit: W L = 40 um2 for a 1% copy; Vds >= 0.3 V at 0.4 V inputs
* Input pair: large gate area for offset (2.2 mV um / sqrt(WL) each), long L for gain.
xm1  d1   inp  tail tail sg13_lv_pmos w=2u l=40u ; pair: n-well on the tail (R6); W/L 1/20 keeps weak inversion and a Vsg, the output device's Vsd at 0.4 V, of 0.14 V at ff/70 C; 80 um2, sigma dVth 0.25 mV
xm2  out  inn  tail tail sg13_lv_pmos w=2u l=40u ; matched to xm1, drawn as a separate instance (own mismatch draw), same well
* Mirror: two stacks of 64 minimum-length NMOS in series. Pocket implants give L = 0.13 um the highest
* threshold of sg13_lv NMOS; a single long device leaks 0.5 to 1.2 nA at ff/70 C, above the 0.27 nA branch.
* 64 elements of W 0.5 um: 32 um of gate width on the mirror node (about 0.13 pF, budget 0.15 pF; its delay
* is excess phase in g1 and g2, docs/failures.md entry 4), W/L 0.5/8.3 so the diode sits at 0.22 V even at
* ff/70 C (Vds margin, design-review F10), 4.2 um2 of gate for the offset.
xm3  d1   d1   vss  nstack64
xm4  out  d1   vss  nstack64
.ends ota

* Series stack of 64 NMOS, W 0.5 um, L 0.13 um: acts as one device of W/L 0.5/8.3 with the leakage of the
* short device and a gate area of 4.2 um2. Each device is its own instance.
.subckt nstack64 d g s
xa d  g n1 s nstack8
xb n1 g n2 s nstack8
xc n2 g n3 s nstack8
xd n3 g n4 s nstack8
xe n4 g n5 s nstack8
xf n5 g n6 s nstack8
xg n6 g n7 s nstack8
xh n7 g s  s nstack8
.ends nstack64

.subckt nstack8 d g s b
xm1 d  g n1 b sg13_lv_nmos w=0.5u l=0.13u  ; stack element: minimum L for the highest threshold (least leakage)
xm2 n1 g n2 b sg13_lv_nmos w=0.5u l=0.13u  ; stack element
xm3 n2 g n3 b sg13_lv_nmos w=0.5u l=0.13u  ; stack element
xm4 n3 g n4 b sg13_lv_nmos w=0.5u l=0.13u  ; stack element
xm5 n4 g n5 b sg13_lv_nmos w=0.5u l=0.13u  ; stack element
xm6 n5 g n6 b sg13_lv_nmos w=0.5u l=0.13u  ; stack element
xm7 n6 g n7 b sg13_lv_nmos w=0.5u l=0.13u  ; stack element
xm8 n7 g s  b sg13_lv_nmos w=0.5u l=0.13u  ; stack element
.ends nstack8
