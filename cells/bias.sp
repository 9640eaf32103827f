* bias: the PTAT input, the five-bit trim at the 20 nA level, g3's branch with its test-mode cut at the
* 10 nA level (design-review.md F7), and the PMOS references that the OTAs and the buffer copy.
*   I_t  = iptat (48 + code) / 64          (code = t4..t0, mid code 16 gives I_t = iptat)
*   vbp  : diode of 37 tail units at I_t   -> each OTA tail unit carries I_t / 37 (0.54 nA at tt, mid code)
*   vbp3 : diode of 36 tail units at 16/37 I_t (normal) or 2/37 I_t (test) -> g3's tail is 4/9 or 1/18 of g1's
*   vbpb : diode of 2 buffer units at iptat -> each buffer unit (w 4 um, l 2 um) carries iptat / 2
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
xmg1  g1    vbp   vdd vdd sg13_lv_pmos w=2u l=20u m=14  ; switched part: 14 tail units, 7.6 nA at tt
xsg1  g1    tm    n3  vdd sg13_lv_pmos w=0.5u l=0.13u   ; normal: passes the switched part into n3; test: its gate at vdd sits 0.9 V above its source, so it is hard off
xsd1  g1    tm    gd1 vss sg13_lv_nmos w=0.15u l=0.13u  ; test: dumps the switched part to vss, pulling g1 low so xsg1 is hard off
xsd2  gd1   tm    vss vss sg13_lv_nmos w=0.15u l=0.13u  ; two in series: normal-mode off current 10 pA or less at ff/70 C against 10 nA
xmn3d x3d   n3    vss vss sg13_lv_nmos w=1u l=30u   ; g3 reference, lower half of a self-cascode diode: 8.7 nA normal, 1.1 nA test
xmn3e n3    n3    x3d vss sg13_lv_nmos w=4u l=2u   ; upper half: W/L 60 x the lower's, so the lower's Vds is about 4 U_T in both modes
xmn3o x3o   n3    vss vss sg13_lv_nmos w=1u l=30u   ; copy into vbp3, lower half: same Vds as the diode's lower half
xmn3p vbp3  n3    x3o vss sg13_lv_nmos w=4u l=2u   ; upper half: takes vbp3's 0.8 V so the copy's gain does not change with level
xmp3  vbp3  vbp3  vdd vdd sg13_lv_pmos w=2u l=20u m=37  ; vbp3 diode: 37 tail units; with the copies' gains, g3's tail is 4/9 of g1's (246 pA at tt, mid code)
* --- buffer reference
xmpb  vbpb  vbpb  vdd vdd sg13_lv_pmos w=4u l=2u m=2    ; vbpb diode: 2 buffer units at iptat
.ends bias
