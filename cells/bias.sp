* bias: the PTAT input, the five-bit trim, and the PMOS references that the OTAs and the buffer copy.
*   I_t  = iptat (48 + code) / 64          (code = t4..t0, mid code 16 gives I_t = iptat)
*   vbp  : I_t into a diode of 34 ota tail units   -> g1's and g2's tails carry I_t / 34 (0.59 nA at tt, mid code:
*          9 nS with the pairs' wells on their tails, where n is larger than with the wells on vdd)
*   vbp3 : 8/9 I_t into a diode of 68 ota_d tail units -> g3's tail carries I_t / 76.5 = 4/9 of g1's (0.26 nA);
*          in test mode 7 of the 8 NMOS units are steered to vdd by their cascodes, so vbp3's diode and g3's
*          tail fall to 1/8 (switched at the nA level, design-review F7)
*   vbpb : iptat into a diode of 2 buffer units
* Two rules set the sizes (design-review R1, R2):
* - Matching. In weak inversion a copy's error is sigma(dVth) gm/I with gm/I near 30 /V, so every copy is
*   a ratio of unit counts between arrays of separate unit instances (each its own mismatch draw, as drawn),
*   and the NMOS units are long (W/L 1/200, 200 um2: gm/I near 20 /V at 2 to 5 nA, sigma(dVth) 0.28 mV).
* - Supply. A copy whose Vds follows vdd while its diode's does not changes its gain with vdd: NMOS copies
*   gained 15 %/V each at L 30 um and still 7 %/V at L 200 um (docs/failures.md, entry 14). Every NMOS copy
*   is cascoded from the input's cascode (gate on ibias), so each copy's Vds equals a unit's Vgs at any vdd
*   (the I_t array's units run at 2.2 nA against the input's 5 nA: their copies' Vds sit 30 mV above their
*   diode's, a fixed 0.4 % that the trim absorbs). The PMOS copies (L 20 um and more) move under 0.5 %/V at
*   tt and are not cascoded.
.subckt bias ibias t0 t1 t2 t3 t4 tm vbp vbp3 vbpb vdd vss
* --- PTAT input: a cascode over a diode of 4 NMOS units (5 nA each); the cascode's gate, ibias itself, is
*     every cascode's gate, so no loop of copies can rest at zero current (all bias comes from ibias)
xkin  ibias ibias ni  vss ncas w=4.5u   ; input cascode, diode-connected: ibias sits at Vgs(unit) + Vgs(cascode), 0.4 to 0.7 V
xin   ni    ni    vss vss nunit4   ; input diode: 4 units at iptat / 4
xcr   cr    ni    vss vss nunit4   ; 1:1 copy into the trim reference (4 units against 4: sigma 0.4 %)
xkr   dref  ibias cr  vss ncas w=4.5u   ; its cascode, as the input's: cr sits at ni, at any vdd
xcb   cb    ni    vss vss nunit4   ; 1:1 copy into the buffer's reference
xkb   vbpb  ibias cb  vss ncas w=4.5u   ; its cascode
* --- trim DAC: PMOS units (W 1 um, L 20 um, 20 um2: sigma(dI/I) 1.5 % a unit) from a 64-unit diode
xpr1  dref dref vdd vdd punit8     ; reference diode, units 1-8 of 64 at iptat
xpr2  dref dref vdd vdd punit8     ; reference diode, units 9-16
xpr3  dref dref vdd vdd punit8     ; reference diode, units 17-24
xpr4  dref dref vdd vdd punit8     ; reference diode, units 25-32
xpr5  dref dref vdd vdd punit8     ; reference diode, units 33-40
xpr6  dref dref vdd vdd punit8     ; reference diode, units 41-48
xpr7  dref dref vdd vdd punit8     ; reference diode, units 49-56
xpr8  dref dref vdd vdd punit8     ; reference diode, units 57-64
xpf1  nt   dref vdd vdd punit8     ; fixed part, units 1-8 of 48: 48/64 of iptat
xpf2  nt   dref vdd vdd punit8     ; fixed part, units 9-16
xpf3  nt   dref vdd vdd punit8     ; fixed part, units 17-24
xpf4  nt   dref vdd vdd punit8     ; fixed part, units 25-32
xpf5  nt   dref vdd vdd punit8     ; fixed part, units 33-40
xpf6  nt   dref vdd vdd punit8     ; fixed part, units 41-48
xpb0  d0   dref vdd vdd sg13_lv_pmos w=1u l=20u  ; bit 0: 1 unit, 1/64
xpb1a d1   dref vdd vdd sg13_lv_pmos w=1u l=20u  ; bit 1: unit 1 of 2
xpb1b d1   dref vdd vdd sg13_lv_pmos w=1u l=20u  ; bit 1: unit 2 of 2
xpb2  d2   dref vdd vdd punit4     ; bit 2: 4 units
xpb3  d3   dref vdd vdd punit8     ; bit 3: 8 units
xpb4a d4   dref vdd vdd punit8     ; bit 4: units 1-8 of 16
xpb4b d4   dref vdd vdd punit8     ; bit 4: units 9-16
* Current steering: each bit's units always conduct. NMOS switches (gate on the pin) pass them into the sum
* node nt (0.13 to 0.3 V) when the bit is 1; PMOS dumps (gate on the same pin) take them to vss when it is 0,
* so no drain floats (a floating drain stalled the operating point's search, docs/failures.md, entry 11).
* Switches and dumps are 2^k parallel minimum devices for bit k: an on switch's gate tunnelling current (its
* gate at vdd over a channel at nt, 2 % of the bit's current at ff/70 C) and a dump's drain junction leak
* then scale exactly with the bit and add no DNL. The fixed part goes straight into nt (no switch, no leak).
xsw0  d0  t0  nt  vss sg13_lv_nmos w=0.15u l=0.13u m=1   ; bit 0 switch: one minimum device
xsw1  d1  t1  nt  vss sg13_lv_nmos w=0.15u l=0.13u m=2   ; bit 1 switch: 2 devices
xsw2  d2  t2  nt  vss sg13_lv_nmos w=0.15u l=0.13u m=4   ; bit 2 switch: 4 devices
xsw3  d3  t3  nt  vss sg13_lv_nmos w=0.15u l=0.13u m=8   ; bit 3 switch: 8 devices
xsw4  d4  t4  nt  vss sg13_lv_nmos w=0.15u l=0.13u m=16  ; bit 4 switch: 16 devices
xsx0  d0  t0  vss vdd sg13_lv_pmos w=0.15u l=0.13u m=1   ; bit 0 dump: on at 0, holds d0 near |Vtp| so the units stay saturated
xsx1  d1  t1  vss vdd sg13_lv_pmos w=0.15u l=0.13u m=2   ; bit 1 dump: 2 devices
xsx2  d2  t2  vss vdd sg13_lv_pmos w=0.15u l=0.13u m=4   ; bit 2 dump: 4 devices
xsx3  d3  t3  vss vdd sg13_lv_pmos w=0.15u l=0.13u m=8   ; bit 3 dump: 8 devices
xsx4  d4  t4  vss vdd sg13_lv_pmos w=0.15u l=0.13u m=16  ; bit 4 dump: 16 devices
* --- I_t: a diode of 9 NMOS units (2.2 nA each at mid code) and its copies into the tails' references
xnt   nt   nt  vss vss nunit9      ; I_t diode: 9 units
xcp   cp   nt  vss vss nunit9      ; 1:1 copy into vbp (9 units against 9: sigma 0.35 %)
xkp   vbp  ibias  cp  vss ncas w=4.5u   ; its cascode: 20 nA in 4.5 um, the replica's density
xpt1  vbp  vbp vdd vdd ptail4      ; vbp diode, units 1-4 of 34 ota tail units: a tail carries I_t / 34
xpt2  vbp  vbp vdd vdd ptail4      ; vbp diode, units 5-8
xpt3  vbp  vbp vdd vdd ptail4      ; vbp diode, units 9-12
xpt4  vbp  vbp vdd vdd ptail4      ; vbp diode, units 13-16
xpt5  vbp  vbp vdd vdd ptail4      ; vbp diode, units 17-20
xpt6  vbp  vbp vdd vdd ptail4      ; vbp diode, units 21-24
xpt7  vbp  vbp vdd vdd ptail4      ; vbp diode, units 25-28
xpt8  vbp  vbp vdd vdd ptail4      ; vbp diode, units 29-32
xpt9  vbp  vbp vdd vdd sg13_lv_pmos w=2u l=20u  ; vbp diode, unit 33
xpt10 vbp  vbp vdd vdd sg13_lv_pmos w=2u l=20u  ; vbp diode, unit 34
* --- g3's branch: 8 units of I_t's array (8/9 I_t); one always into vbp3, seven steered
xc3a  c3a  nt  vss vss nunit       ; the always-on unit: 1/8 of the branch, what g3 keeps in test mode
xk3a  vbp3 ibias  c3a vss ncas w=0.5u   ; its cascode: one unit's current, the replica's density
xc3b  c3b  nt  vss vss nunit7      ; the steered units: into vbp3 in normal mode, to vdd in test mode
xk3b  vbp3 ibias c3b vss ncas w=3.5u   ; their cascode into vbp3 (normal mode): seven units' current
xk3t  vdd  tm   c3b vss ncas w=3.5u   ; their cascode to vdd, gate on tm: in test mode its gate sits vdd - ibias (0.4 V or more) above xk3b's and takes the seven units' current (weak inversion: all but exp(-0.4 / n U_T)); in normal mode it is off. A steering pair: c3b never floats, so no break-before-make
xp31  vbp3 vbp3 vdd vdd pg3u8      ; vbp3 diode, units 1-8 of 68 ota_d tail units
xp32  vbp3 vbp3 vdd vdd pg3u8      ; vbp3 diode, units 9-16 of 68 ota_d tail units
xp33  vbp3 vbp3 vdd vdd pg3u8      ; vbp3 diode, units 17-24 of 68 ota_d tail units
xp34  vbp3 vbp3 vdd vdd pg3u8      ; vbp3 diode, units 25-32 of 68 ota_d tail units
xp35  vbp3 vbp3 vdd vdd pg3u8      ; vbp3 diode, units 33-40 of 68 ota_d tail units
xp36  vbp3 vbp3 vdd vdd pg3u8      ; vbp3 diode, units 41-48 of 68 ota_d tail units
xp37  vbp3 vbp3 vdd vdd pg3u8      ; vbp3 diode, units 49-56 of 68 ota_d tail units
xp38  vbp3 vbp3 vdd vdd pg3u8      ; vbp3 diode, units 57-64 of 68 ota_d tail units
xp39  vbp3 vbp3 vdd vdd pg3u4      ; vbp3 diode, units 65-68
* --- buffer reference
xmpb  vbpb  vbpb  vdd vdd sg13_lv_pmos w=4u l=2u m=2    ; vbpb diode: 2 buffer units at iptat
.ends bias

* NMOS unit of the bias arrays: two W 1 um, L 100 um devices in series, W/L 1/200. Long: 0.15 nA at
* Vgs = 0 at ff/70 C against 2 to 5 nA a unit, so diodes stay above 4 U_T; gm/I about 20 /V; 200 um2.
.subckt nunit d g s b
xa d g m b sg13_lv_nmos w=1u l=100u  ; upper element
xb m g s b sg13_lv_nmos w=1u l=100u  ; lower element
.ends nunit
* NMOS cascode: four minimum-length devices in series (the highest sg13_lv threshold: at 5 nA/um its Vgs
* stays above 4 U_T at ff/70 C, so the replica's diode is saturated); w by the current it carries.
.subckt ncas d g s b w=0.5u
xa d  g m1 b sg13_lv_nmos w={w} l=0.13u  ; cascode element
xb m1 g m2 b sg13_lv_nmos w={w} l=0.13u  ; cascode element
xc m2 g m3 b sg13_lv_nmos w={w} l=0.13u  ; cascode element
xd m3 g s  b sg13_lv_nmos w={w} l=0.13u  ; cascode element
.ends ncas
.subckt nunit4 d g s b
x1 d g s b nunit
x2 d g s b nunit
x3 d g s b nunit
x4 d g s b nunit
.ends nunit4
.subckt nunit7 d g s b
x1 d g s b nunit4
x2 d g s b nunit
x3 d g s b nunit
x4 d g s b nunit
.ends nunit7
.subckt nunit9 d g s b
x1 d g s b nunit4
x2 d g s b nunit4
x3 d g s b nunit
.ends nunit9

* PMOS trim unit: W 1 um, L 20 um, one instance each (own mismatch draw).
.subckt punit4 d g s b
x1 d g s b sg13_lv_pmos w=1u l=20u  ; trim unit
x2 d g s b sg13_lv_pmos w=1u l=20u  ; trim unit
x3 d g s b sg13_lv_pmos w=1u l=20u  ; trim unit
x4 d g s b sg13_lv_pmos w=1u l=20u  ; trim unit
.ends punit4
.subckt punit8 d g s b
x1 d g s b punit4
x2 d g s b punit4
.ends punit8

* ota tail unit: W 2 um, L 20 um (40 um2: a tail copies its diode to 1 %), as cells/ota.sp's xmt.
.subckt ptail4 d g s b
x1 d g s b sg13_lv_pmos w=2u l=20u  ; ota tail unit
x2 d g s b sg13_lv_pmos w=2u l=20u  ; ota tail unit
x3 d g s b sg13_lv_pmos w=2u l=20u  ; ota tail unit
x4 d g s b sg13_lv_pmos w=2u l=20u  ; ota tail unit
.ends ptail4

* ota_d tail unit: W 0.3 um, L 200 um, W/L 1/667 as cells/ota_d.sp's xmt: at 31 pA a unit (test mode) its
* Vsg stays above 5 U_T at ff/70 C (design-review F7); W 0.3 um halves the width error of W 0.15 um.
.subckt pg3u4 d g s b
x1 d g s b sg13_lv_pmos w=0.3u l=200u  ; ota_d tail unit
x2 d g s b sg13_lv_pmos w=0.3u l=200u  ; ota_d tail unit
x3 d g s b sg13_lv_pmos w=0.3u l=200u  ; ota_d tail unit
x4 d g s b sg13_lv_pmos w=0.3u l=200u  ; ota_d tail unit
.ends pg3u4
.subckt pg3u8 d g s b
x1 d g s b sg13_lv_pmos w=0.3u l=200u  ; ota_d tail unit
x2 d g s b sg13_lv_pmos w=0.3u l=200u  ; ota_d tail unit
x3 d g s b sg13_lv_pmos w=0.3u l=200u  ; ota_d tail unit
x4 d g s b sg13_lv_pmos w=0.3u l=200u  ; ota_d tail unit
x5 d g s b sg13_lv_pmos w=0.3u l=200u  ; ota_d tail unit
x6 d g s b sg13_lv_pmos w=0.3u l=200u  ; ota_d tail unit
x7 d g s b sg13_lv_pmos w=0.3u l=200u  ; ota_d tail unit
x8 d g s b sg13_lv_pmos w=0.3u l=200u  ; ota_d tail unit
.ends pg3u8
