buf_loop: loop gain of the output buffer into the ADC's 2 pF, loop broken between out and inn
* design-review.md F6: the buffer alone, with the IP's own Miller capacitor (cc_side from cells/cc.sp, as in
* cells/notch.sp) and the ADC's 2 pF. vbpb comes from a diode of 2 units w=4u l=2u on {iptat}, as in bias.
* Break: an ideal unity-gain copy of out reaches inn through 1 Mohm, so the operating point is the closed
* loop's; 1 kF from the test source holds inn at the AC signal above 1e-9 Hz. The copy draws nothing from out
* (inn's gate, about 4 fF, is left off out's 2 pF). Loop gain T = -v(out)/v(inn); pm_deg = 180 + phase(T) at |T| = 1.
* idd_na: the buffer's supply current from a settled transient with the loop closed (cbrk shrunk to 1 fF).
* vdd and iptat are the corner's, from signoff's header.
.include ../cells/cc.sp
vddb vddb 0 {vdd}                                   ; the buffer's supply, measured
vddr vddr 0 {vdd}                                   ; the reference diode's supply
xmpb vbpb vbpb vddr vddr sg13_lv_pmos w=4u l=2u m=2 ; vbpb diode: 2 buffer units at iptat, as in bias
ib   vbpb 0 {iptat}                                 ; PTAT input, sunk from the diode
vinp inp 0 0.4                                      ; node y's DC level
xb   inp inn out cc vbpb vddb 0 buf
xcc  cc out cap_cmim w={cc_side} l={cc_side}        ; Miller capacitor, top plate on cc (high impedance)
cl   out 0 2p                                       ; ADC input
ebrk fb 0 out 0 1                                   ; copy of out, no load on it
rbrk fb inn 1meg                                    ; closes the loop at DC
cbrk inn ac 1k                                      ; opens it above 1e-9 Hz
vac  ac 0 dc 0 ac 1                                 ; test signal into inn
.nodeset v(out)=0.4 v(fb)=0.4 v(inn)=0.4            ; the loop's settled level: without it the first op failed at slow_cold
.control
set num_threads=1
ac dec 20 0.01 100meg
let t = -v(out)/v(inn)
let t_db = db(t)
let t_pm = 180 + cph(t)*180/pi
meas ac ugf_hz when t_db=0
meas ac pm_deg find t_pm at=ugf_hz
alter cbrk = 1f
tran 2u 5m
let idd = -1e9*i(vddb)
meas tran idd_na avg idd from=4m to=5m
.endc
.end
