buf_ol: the drawn buf alone, loop gain into the ADC's 2 pF with the loop broken between out and inn (signoff/buf.toml)
* buf_loop's arrangement (design-review.md F6) on the buffer cell alone, with the top's Miller capacitor drawn
* here as the kit's cap_cmim w = l = 35 um (cells/cc.sp's cc_side), top plate on cc, and the ADC's 2 pF.
* vbpb comes from a diode of 2 units w=4u l=2u fed {iptat}, as in bias. An ideal unity-gain copy of out reaches
* inn through 1 Mohm, so the operating point is the closed loop's; 1 kF from the test source opens the loop
* above 1e-9 Hz. Loop gain T = -v(out)/v(inn): a0_db is |T| at 0.01 Hz (the open-loop DC gain, far below the
* dominant pole), ugf_khz where |T| = 1, pm_deg = 180 + phase(T) there.
* vdd and iptat are the corner's, from signoff's header.
vddb vddb 0 {vdd}                                   ; the buffer's supply
vddr vddr 0 {vdd}                                   ; the reference diode's supply
xmpb vbpb vbpb vddr vddr sg13_lv_pmos w=4u l=2u m=2 ; vbpb diode: 2 buffer units at iptat, as in bias
ib   vbpb 0 {iptat}                                 ; PTAT input, sunk from the diode
vinp inp 0 0.4                                      ; node y's DC level
xb   inp inn out cc vbpb vddb 0 buf
xcc  cc out cap_cmim w=35u l=35u                    ; Miller capacitor as the top places it, top plate on cc
cl   out 0 2p                                       ; ADC input
ebrk fb 0 out 0 1                                   ; copy of out, no load on it
rbrk fb inn 1meg                                    ; closes the loop at DC
cbrk inn ac 1k                                      ; opens it above 1e-9 Hz
vac  ac 0 dc 0 ac 1                                 ; test signal into inn
.nodeset v(out)=0.4 v(fb)=0.4 v(inn)=0.4            ; the loop's settled level, as in buf_loop
.control
set num_threads=1
ac dec 20 0.01 100meg
let t = -v(out)/v(inn)
let t_db = db(t)
let t_pm = 180 + cph(t)*180/pi
meas ac a0_db find t_db at=0.01
meas ac ugf_hz when t_db=0
meas ac pm_deg find t_pm at=ugf_hz
let ugf_khz = ugf_hz/1000
print ugf_khz
.endc
.end
