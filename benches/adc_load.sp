adc_load: the IP driving the ADC's switched 2 pF input against the same IP with a fixed 2 pF (design-review R8)
* Two instances of the IP with the same inputs: xfix drives a fixed 2 pF, xsw drives the ADC's sampling
* capacitor, 2 pF reset to vss and connected to out through 1 kohm for a 50 us acquisition window once every
* 1 ms. Mid code 16, normal mode, vin = 0.4 V + a 10 Hz sine of 50 mV pk-pk (the port's full signal).
* Timing of window k (k = 1, 2, ...): reset opens at k ms - 20 us, acquisition from k ms to k ms + 50 us,
* reset closes again at k ms + 70 us. The sample is the capacitor's voltage at the window's end.
* err_uv: the signed worst of v(cadc) - v(out of xfix) at the ends of 10 windows spread over one period of
* the 10 Hz signal (51, 61, ..., 141 ms), after 50 ms of windows for the filter to settle (its slowest time
* constant is about 8 ms); each window's error is echoed. 1 LSB of 12 bits over 1.2 V is 293 uV.
* Each measure is checked against a sentinel (a failed meas keeps its old value): a miss stops the run.
* vdd and iptat are the corner's, from signoff's header.
.include ../cells/notch.sp
vdd   vdd  0 {vdd}
vcm   vcm  0 0.4
vin   vin  0 sin(0.4 0.025 10)        ; 50 mV pk-pk at 10 Hz about vcm
ireff vdd  ibf {iptat}                ; PTAT bias of the fixed-load instance, sourced into ibias
irefs vdd  ibs {iptat}                ; PTAT bias of the switched-load instance
vt4   t4   0 {vdd}                    ; mid code 16 = 10000
vt3   t3   0 0
vt2   t2   0 0
vt1   t1   0 0
vt0   t0   0 0
vtm   tm   0 0                        ; normal mode
xfix vin vcm ibf t0 t1 t2 t3 t4 tm outf vdd 0 notch
cfix  outf 0 2p                       ; the fixed 2 pF load: the reference output
xsw  vin vcm ibs t0 t1 t2 t3 t4 tm outs vdd 0 notch
* The ADC's input (bench elements, not the IP): sampling capacitor, acquisition switch, reset switch.
cadc  sadc 0 2p                       ; sampling capacitor
sacq  outs sadc acq 0 swacq           ; acquisition switch: 1 kohm on
srst  sadc 0    rst 0 swrst           ; reset switch to vss
vacq  acq  0 pulse(0 1 1m 10n 10n 50u 1m)           ; on from 1 ms to 1.05 ms, every 1 ms
vrst  rst  0 pulse(1 0 {1m - 20u} 10n 10n 90u 1m)   ; off from 20 us before to 70 us after each window's start
.model swacq sw vt=0.5 vh=0.1 ron=1k roff=1e15
.model swrst sw vt=0.5 vh=0.1 ron=1k roff=1e15
* The operating point's starting levels of both instances, as benches/nodeset.sp gives them for one
* (docs/failures.md, entries 6 and 11).
.nodeset v(xfix.n1)=0.4 v(xfix.y)=0.4 v(outf)=0.4 v(xsw.n1)=0.4 v(xsw.y)=0.4 v(outs)=0.4
+ v(ibf)=0.6 v(xfix.xbias.ni)=0.3 v(xfix.xbias.nt)=0.25 v(xfix.vbp)={vdd-0.35} v(xfix.vbp3)={vdd-0.5}
+ v(xfix.vbpb)={vdd-0.35} v(xfix.xbias.dref)={vdd-0.35} v(xfix.cc)=0.3
+ v(ibs)=0.6 v(xsw.xbias.ni)=0.3 v(xsw.xbias.nt)=0.25 v(xsw.vbp)={vdd-0.35} v(xsw.vbp3)={vdd-0.5}
+ v(xsw.vbpb)={vdd-0.35} v(xsw.xbias.dref)={vdd-0.35} v(xsw.cc)=0.3
* abstol 1e-14 A and 1 fF from every node to ground (cshunt), as the test-mode transients: without them the step
* control stalled at slow_cold 0.6 ms into the run (docs/failures.md, entry 21).
.option abstol=1e-14 cshunt=1e-15
.control
set num_threads=1
save v(outf) v(outs) v(sadc) v(xfix.y) v(xsw.y)
tran 1u 142m 0 20u
let nwin = 10
let worst = 0
let worst_abs = -1
let worst_y_uv = 0
let k = 0
while k < nwin
  let tend = 51m + k*10m + 50u
  let vs = -99
  let vf = -99
  let ys = -99
  let yf = -99
  meas tran vs find v(sadc) at=$&tend
  meas tran vf find v(outf) at=$&tend
  meas tran ys find v(xsw.y) at=$&tend
  meas tran yf find v(xfix.y) at=$&tend
  if (vs < -98) | (vf < -98) | (ys < -98) | (yf < -98)
    echo "adc_load: a measure at t = $&tend s found no value"
    quit 1
  end
  let e_uv = 1e6*(vs - vf)
  let ey_uv = 1e6*(ys - yf)
  echo "window at $&tend s: sample - fixed output $&e_uv uV, of which node y $&ey_uv uV"
  if abs(e_uv) > worst_abs
    let worst_abs = abs(e_uv)
    let worst = e_uv
    let worst_y_uv = ey_uv
  end
  let k = k + 1
end
let err_uv = worst
let err_y_uv = worst_y_uv
print err_uv err_y_uv
.endc
.end
