* bias: the PTAT input, the five-bit trim at the 20 nA level, g3's branch with its test-mode cut at the
* 10 nA level (design-review.md F7), and the PMOS references that the OTAs and the buffer copy.
*   I_t  = iptat (48 + code) / 64          (code = t4..t0, mid code 16 gives I_t = iptat)
*   vbp  : diode of 51 tail units fed by I_t through two NMOS copies (gain about 1.17 each: their Vds is
*          0.8 V above their diodes') -> each OTA tail unit carries about I_t / 37 (0.54 nA at tt, mid code)
*   vbp3 : g3's branch, 16 tail units of vbp (8.7 nA), into a stack diode; its copy feeds a diode of 36
*          ota_d tail units -> g3's tail is 4/9 of g1's (244 pA at tt); in test mode 14 of the 16 units are
*          steered to vss, so the branch, and g3's tail, fall to 1/8
*   vbpb : diode of 2 buffer units at iptat -> each buffer unit (w 4 um, l 2 um) carries iptat / 2
* Devices drawn with m share one mismatch draw in simulation (known-traps.md, "ngspice"): for the trim
* bits that overstates their mismatch, which the trim absorbs.
.subckt bias ibias t0 t1 t2 t3 t4 tm vbp vbp3 vbpb vdd vss
* --- PTAT input: NMOS diode and its 1:1 copies (20 nA; long L keeps ff/70 C leakage under 1/30 of it)
xmn0  ibias ibias vss vss sg13_lv_nmos w=1u l=30u   ; input diode: Vgs 0.19 V at 20 nA, tt; leakage 0.56 nA at ff/70 C
xmn1  dref  ibias vss vss sg13_lv_nmos w=1u l=30u   ; copy into the trim reference
xmn4  vbpb  ibias vss vss sg13_lv_nmos w=1u l=30u   ; copy into the buffer's reference
* --- trim DAC: PMOS units (w 1 um, l 20 um: 20 um2 each, sigma dI/I 1.6%) from a 64-unit diode
xmpr  dref  dref  vdd vdd sg13_lv_pmos w=1u l=20u m=64   ; reference diode: 64 units at iptat
xmpf  df    dref  vdd vdd sg13_lv_pmos w=1u l=20u m=48   ; fixed part: 48/64 of iptat
xmb0  d0    dref  vdd vdd sg13_lv_pmos w=1u l=20u m=1    ; bit 0: 1/64
xmb1  d1    dref  vdd vdd sg13_lv_pmos w=1u l=20u m=2    ; bit 1: 2/64
xmb2  d2    dref  vdd vdd sg13_lv_pmos w=1u l=20u m=4    ; bit 2: 4/64
xmb3  d3    dref  vdd vdd sg13_lv_pmos w=1u l=20u m=8    ; bit 3: 8/64
xmb4  d4    dref  vdd vdd sg13_lv_pmos w=1u l=20u m=16   ; bit 4: 16/64
* NMOS switches into the sum node nt (about 0.2 V): off, their gate sits 0.2 V below their source.
xswf  df    vdd   nt  vss sg13_lv_nmos w=0.5u l=0.13u  ; always on: gives the fixed part the same drop as the bits
xsw0  d0    t0    nt  vss sg13_lv_nmos w=0.5u l=0.13u  ; bit switch: minimum size, Ron far below the diode's 1/gm
xsw1  d1    t1    nt  vss sg13_lv_nmos w=0.5u l=0.13u  ; bit switch
xsw2  d2    t2    nt  vss sg13_lv_nmos w=0.5u l=0.13u  ; bit switch
xsw3  d3    t3    nt  vss sg13_lv_nmos w=0.5u l=0.13u  ; bit switch
xsw4  d4    t4    nt  vss sg13_lv_nmos w=0.5u l=0.13u  ; bit switch
* --- I_t into the tails' reference
xmnt  nt    nt    vss vss sg13_lv_nmos w=1u l=30u   ; I_t diode (15 to 25 nA)
xmn2  vbp   nt    vss vss sg13_lv_nmos w=1u l=30u   ; 1:1 copy of I_t into vbp
xmpt  vbp   vbp   vdd vdd sg13_lv_pmos w=2u l=20u m=51  ; vbp diode: 51 tail units; with the two NMOS copies' gain (1.17 each, Vds 0.2 V against 0.95 V) a tail unit carries 0.54 nA
* --- g3's branch: 8 copies of 2 tail units (16/51 of vbp's diode current); in test mode 7 are steered to vss
xmg0  n3    vbp   vdd vdd sg13_lv_pmos w=2u l=20u m=2   ; always-on part: 2 tail units, straight into the n3 diode
xmg1  gs    vbp   vdd vdd sg13_lv_pmos w=2u l=20u m=14  ; switched part: 14 tail units, 7.6 nA at tt
xsg1  gs    tm    n3  vdd sg13_lv_pmos w=0.5u l=0.13u   ; normal: passes the switched part into n3; test: its gate at vdd sits 0.9 V above its source, so it is hard off
xsd1  gs    tm    gd1 vss sg13_lv_nmos w=0.15u l=0.13u  ; test: dumps the switched part to vss, pulling gs low so xsg1 is hard off
xsd2  gd1   tm    vss vss sg13_lv_nmos w=0.15u l=0.13u  ; two in series: normal-mode off current 10 pA or less at ff/70 C against 10 nA
xmn3d n3    n3    vss vss nstk32   ; g3 reference diode: 8.7 nA normal, 1.1 nA test; a stack of minimum-L devices keeps Vgs above 5 U_T at both levels, even at ff/70 C
xmn3o vbp3  n3    vss vss nstk32   ; 1:1 copy into vbp3: diode and copy both saturated, so the copy's gain is the same at both levels (F7)
xmp3  vbp3  vbp3  vdd vdd sg13_lv_pmos w=0.15u l=100u m=36  ; vbp3 diode: 36 units of ota_d's tail device (W/L 1/667: 0.8 pA at Vgs = 0, ff/70 C), so at 30 pA a unit its Vsg stays 5 U_T
* --- buffer reference
xmpb  vbpb  vbpb  vdd vdd sg13_lv_pmos w=4u l=2u m=2    ; vbpb diode: 2 buffer units at iptat
.ends bias

* Series stack of 32 NMOS, W 1 um, L 0.13 um: W/L 1/4.2 with 12 pA at Vgs = 0 at ff/70 C (a single W 1 um,
* L 30 um device passes 0.5 nA there), gate area 4.2 um2. Each element is its own instance.
.subckt nstk32 d g s b
xs1  d   g m1  b sg13_lv_nmos w=1u l=0.13u  ; stack element: minimum L for the highest threshold (least leakage)
xs2  m1  g m2  b sg13_lv_nmos w=1u l=0.13u  ; stack element
xs3  m2  g m3  b sg13_lv_nmos w=1u l=0.13u  ; stack element
xs4  m3  g m4  b sg13_lv_nmos w=1u l=0.13u  ; stack element
xs5  m4  g m5  b sg13_lv_nmos w=1u l=0.13u  ; stack element
xs6  m5  g m6  b sg13_lv_nmos w=1u l=0.13u  ; stack element
xs7  m6  g m7  b sg13_lv_nmos w=1u l=0.13u  ; stack element
xs8  m7  g m8  b sg13_lv_nmos w=1u l=0.13u  ; stack element
xs9  m8  g m9  b sg13_lv_nmos w=1u l=0.13u  ; stack element
xs10 m9  g m10 b sg13_lv_nmos w=1u l=0.13u  ; stack element
xs11 m10 g m11 b sg13_lv_nmos w=1u l=0.13u  ; stack element
xs12 m11 g m12 b sg13_lv_nmos w=1u l=0.13u  ; stack element
xs13 m12 g m13 b sg13_lv_nmos w=1u l=0.13u  ; stack element
xs14 m13 g m14 b sg13_lv_nmos w=1u l=0.13u  ; stack element
xs15 m14 g m15 b sg13_lv_nmos w=1u l=0.13u  ; stack element
xs16 m15 g m16 b sg13_lv_nmos w=1u l=0.13u  ; stack element
xs17 m16 g m17 b sg13_lv_nmos w=1u l=0.13u  ; stack element
xs18 m17 g m18 b sg13_lv_nmos w=1u l=0.13u  ; stack element
xs19 m18 g m19 b sg13_lv_nmos w=1u l=0.13u  ; stack element
xs20 m19 g m20 b sg13_lv_nmos w=1u l=0.13u  ; stack element
xs21 m20 g m21 b sg13_lv_nmos w=1u l=0.13u  ; stack element
xs22 m21 g m22 b sg13_lv_nmos w=1u l=0.13u  ; stack element
xs23 m22 g m23 b sg13_lv_nmos w=1u l=0.13u  ; stack element
xs24 m23 g m24 b sg13_lv_nmos w=1u l=0.13u  ; stack element
xs25 m24 g m25 b sg13_lv_nmos w=1u l=0.13u  ; stack element
xs26 m25 g m26 b sg13_lv_nmos w=1u l=0.13u  ; stack element
xs27 m26 g m27 b sg13_lv_nmos w=1u l=0.13u  ; stack element
xs28 m27 g m28 b sg13_lv_nmos w=1u l=0.13u  ; stack element
xs29 m28 g m29 b sg13_lv_nmos w=1u l=0.13u  ; stack element
xs30 m29 g m30 b sg13_lv_nmos w=1u l=0.13u  ; stack element
xs31 m30 g m31 b sg13_lv_nmos w=1u l=0.13u  ; stack element
xs32 m31 g s   b sg13_lv_nmos w=1u l=0.13u  ; stack element
.ends nstk32
