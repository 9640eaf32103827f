buf_noise: output noise and systematic offset of the output buffer alone, in unity gain into 2 pF
* The buffer as the IP uses it: out tied to inn, Miller capacitor from cells/cc.sp, the ADC's 2 pF, vbpb from
* a diode of 2 units w=4u l=2u on {iptat} (as in bias; its noise reaches out as it does in the IP).
* vos_mv: out - inp from a settled transient (known-traps.md); vn_uvrms: .noise at out, 0.5 to 500 Hz,
* default solver (KLU breaks .noise).
* vdd and iptat are the corner's, from signoff's header.
.include ../cells/cc.sp
vddb vddb 0 {vdd}                                   ; the buffer's supply
vddr vddr 0 {vdd}                                   ; the reference diode's supply
xmpb vbpb vbpb vddr vddr sg13_lv_pmos w=4u l=2u m=2 ; vbpb diode: 2 buffer units at iptat, as in bias
ib   vbpb 0 {iptat}                                 ; PTAT input, sunk from the diode
vinp inp 0 dc 0.4 ac 1                              ; node y's DC level
xb   inp out out cc vbpb vddb 0 buf                 ; unity gain, as at the top
xcc  cc out cap_cmim w={cc_side} l={cc_side}        ; Miller capacitor, top plate on cc
cl   out 0 2p                                       ; ADC input
.control
set num_threads=1
tran 2u 5m
let vos = 1e3*(v(out) - v(inp))
meas tran vos_mv avg vos from=4m to=5m
noise v(out) vinp dec 20 0.5 500
setplot noise2
let vn_uvrms = 1e6*onoise_total
print vn_uvrms
.endc
.end
