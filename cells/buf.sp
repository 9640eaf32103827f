* buf: the output buffer into the ADC (2 pF, sampled at 1 kS/s). Two-stage Miller OTA in weak inversion.
*   stage 1: PMOS pair (inputs at 0.4 V, n-well on the tail), NMOS mirror, PMOS tail of 4 vbpb units = 2 iptat
*   stage 2: NMOS common source with its gate on cc, PMOS load of 24 vbpb units = 12 iptat
* The top places Miller Cc from cc to out (cells/notch.sp; value in cells/cc.sp, 1.84 pF) and ties out to inn,
* so a bench can break the loop at inn (design-review.md F6). cc is the high-impedance node: stage 1's output.
*   UGF = gm1 / (2 pi Cc), gm1 = iptat / (n U_T) = 0.6 uS               -> 52 kHz at tt
*   p2 = gm6 / (2 pi CL), gm6 = 12 iptat / (n U_T) = 7.1 uS, CL = 2 pF  -> 570 kHz; RHP zero gm6 / (2 pi Cc) = 610 kHz
*   slew: up 12 iptat / CL = 120 mV/us (the load), internal 2 iptat / Cc = 22 mV/us; down, the common source is not limited
*   supply current 14 iptat = 280 nA at tt (architecture.md, "Blocks", buf: <= 300 nA).
* The ADC's sampling capacitor (design-review R8; benches/adc_load.py): 2 pF reset to vss and connected for
* 50 us pulls out down by most of 0.4 V at the window's start. The load's 12 iptat brings it back up in about
* 0.35 V / (120 mV/us) = 2.9 us (the first cut's 4 iptat took three times that; its internal slew and settling
* time constant were twice as long), then the loop settles with tau = 1 / (2 pi UGF) = 3 us. The first cut left
* 139 uV (tt) and 101 uV (fast_hot) at the end of a 50 us window (adc_load bench; its slow_cold run stopped),
* against 293 uV (1 LSB of 12 bits over 1.2 V).
* NMOS are stacks of minimum-length devices: pocket implants give L = 0.13 um the highest sg13_lv NMOS threshold,
* so at 20 nA the mirror's Vgs stays well above the leakage level at ff/70 C (a long device sits in triode there,
* leaking 1 to 3 nA; docs/failures.md, entry 1).
* Junction areas and perimeters: the kit computes them from w when as = 0, its default, so none are given.
.subckt buf inp inn out cc vbpb vdd vss
* --- stage 1
xmt  tail vbpb vdd  vdd  sg13_lv_pmos w=4u l=2u m=4  ; tail: 4 units of the vbpb diode's device, so I = 2 iptat by count: twice the first cut's gm1 (UGF) and internal slew
xm1a x    inn  tail tail sg13_lv_pmos w=4u l=4u      ; pair, inn side (drain on the mirror diode), unit 1 of 2 for an ABBA centroid
xm1b x    inn  tail tail sg13_lv_pmos w=4u l=4u      ; inn side unit 2: 32 um2 a side sets flicker (19 uV rms) and sigma(Vos) 0.39 mV
xm2a cc   inp  tail tail sg13_lv_pmos w=4u l=4u      ; pair, inp side (drain on cc), unit 1 of 2; body on the tail: 4 fF at inp, 80 mV headroom
xm2b cc   inp  tail tail sg13_lv_pmos w=4u l=4u      ; inp side unit 2; separate instances, each its own mismatch draw
xm3a x    x    m3a  vss  bufstk8                     ; mirror diode: 4 stacks of 8 in series, W/L 4u/4.16u at 20 nA: Vgs 0.26 to 0.44 V
xm3b m3a  x    m3b  vss  bufstk8                     ; 16.6 um2 a side: sigma(dVth) 0.96 mV, flicker below the pair's
xm3c m3b  x    m3c  vss  bufstk8                     ; long effective L: output resistance about 1.2 Gohm at 20 nA (stage gain 50 dB: gm and 1/ro both follow I)
xm3d m3c  x    vss  vss  bufstk8                     ; bottom of the diode stack
xm4a cc   x    m4a  vss  bufstk8                     ; mirror output, drawn like the diode and interdigitated with it
xm4b m4a  x    m4b  vss  bufstk8                     ; mirror output
xm4c m4b  x    m4c  vss  bufstk8                     ; mirror output
xm4d m4c  x    vss  vss  bufstk8                     ; mirror output, bottom
* --- stage 2
xm6a out  cc   vss  vss  bufstk8                     ; common source: 3 stacks of 8 in parallel, W/L 12u/1.04u = 12 x the mirror's,
xm6b out  cc   vss  vss  bufstk8                     ; at 12 x its current (240 nA against 20 nA) with xm6c, so v(cc) = v(x) at balance
xm6c out  cc   vss  vss  bufstk8                     ; third stack; gate area 12.5 um2 on cc in all
xm7  out  vbpb vdd  vdd  sg13_lv_pmos w=4u l=2u m=24 ; load: 24 vbpb units = 12 iptat (240 nA): the ADC's reset 2 pF back up at 120 mV/us; gm6 for p2 = 11 x the UGF
.ends buf

* Series stack of 8 NMOS, W 4 um, L 0.13 um: one device of W/L 4/1.04 with the short device's threshold and low leakage.
* Each element is its own instance (own mismatch draw): the stack's sigma(dVth) is the element's over sqrt(8).
.subckt bufstk8 d g s b
xs1 d  g n1 b sg13_lv_nmos w=4u l=0.13u  ; stack element: minimum L for the highest threshold (least leakage)
xs2 n1 g n2 b sg13_lv_nmos w=4u l=0.13u  ; stack element
xs3 n2 g n3 b sg13_lv_nmos w=4u l=0.13u  ; stack element
xs4 n3 g n4 b sg13_lv_nmos w=4u l=0.13u  ; stack element
xs5 n4 g n5 b sg13_lv_nmos w=4u l=0.13u  ; stack element
xs6 n5 g n6 b sg13_lv_nmos w=4u l=0.13u  ; stack element
xs7 n6 g n7 b sg13_lv_nmos w=4u l=0.13u  ; stack element
xs8 n7 g s  b sg13_lv_nmos w=4u l=0.13u  ; stack element
.ends bufstk8
