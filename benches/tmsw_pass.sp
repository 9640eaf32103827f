* tmsw_pass: the tmsw cell alone, in both modes: each of g3p and g3n against the source it should follow
* (signoff/tmsw.toml). y and vcm are sources 40 mV apart, so a wrong connection shows as 40 mV (g3p and g3n
* swapped at the cell gave 40000 uV) and an open one as more.
* g3p and g3n each drive a gate of ota_d's pair (cells/ota_d.sp, xm1/xm2: sg13_lv_pmos W 2 L 40), its source,
* drain and n-well on a tail at 0.6 V, 0.2 V above the inputs. tm is low for 20 us, then high for 20 us; each
* mode is read 1 us before its end (at slow_cold the test mode read 0.5 us after tm's edge gave the same few nV).
* A settled transient, not .op (known-traps.md, "ngspice").
vdd   vdd  0 {vdd}
vy    y    0 0.42
vcm   vcm  0 0.38
vtail tail 0 0.6
vtm   tm   0 pwl(0 0 20u 0 20.1u {vdd})
xdut  y vcm tm g3p g3n vdd 0 tmsw
xlp   tail g3p tail tail sg13_lv_pmos w=2u l=40u  ; g3p's load: ota_d's xm1
xln   tail g3n tail tail sg13_lv_pmos w=2u l=40u  ; g3n's load: ota_d's xm2
.control
set num_threads=1
save v(g3p) v(g3n) v(y) v(vcm)
tran 10n 40u
* each output against the source it should follow, in uV: meas keeps 7 digits, so read the differences, not the
* levels (0.4 V to 7 digits would hide anything under 0.1 uV)
let ep_vcm = 1e6 * (v(g3p) - v(vcm))
let en_y = 1e6 * (v(g3n) - v(y))
let ep_y = 1e6 * (v(g3p) - v(y))
let en_vcm = 1e6 * (v(g3n) - v(vcm))
* normal mode (tm low): g3p = vcm, g3n = y
meas tran p0 find ep_vcm at=19u
meas tran n0 find en_y at=19u
* test mode (tm high): g3p = y, g3n = vcm
meas tran p1 find ep_y at=39u
meas tran n1 find en_vcm at=39u
let err_normal_uv = max(abs(p0), abs(n0))
let err_test_uv = max(abs(p1), abs(n1))
let err_uv = max(err_normal_uv, err_test_uv)
print err_normal_uv err_test_uv err_uv
.endc
.end
