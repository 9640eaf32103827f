# daymark-notch: datasheet (extracted cells)

A 60 Hz power-line notch for the analog front end of an ECoG acquisition chip, on IHP SG13G2 at 1.2 V
(sg13_lv devices, and sg13_hv_nmos for the OTAs' current mirrors): a symmetric Gm-C biquad of weak-inversion five-transistor OTAs on cap_cmim integrators,
PTAT-biased, trimmed by five static pins, with a test mode in which the biquad oscillates at its pole
frequency for a tester to count. Every figure here is from a transistor-level simulation, or from the
Verilog-A model where it says so, and names the run that made it. Every leaf cell (ota, ota_d, bias, tmsw, buf) is
drawn and signed off alone, and the IP's figures are on their C-only extracted netlists, with C1, C2 and Cc from
cells/notch.sp, unless a figure says otherwise. What is not met stands in signoff/pending.

    H(s) = (s^2 + w0^2) / (s^2 + s g3/C2 + w0^2),  w0 = sqrt(g1 g2 / (C1 C2)),  Q = 1.5,  DC gain 0 dB

g1 = g2 = 9 nS (0.58 nA tails), g3 = 4 nS (0.25 nA), C1 = 36 pF (n1 to vcm), C2 = 16 pF (y to vin), at mid
code, tt.

## Ports

| port | dir | level | meaning |
|---|---|---|---|
| vin | in | 0.4 V DC, up to 50 mV pk-pk; source impedance up to 100 kohm | instrumentation-amplifier output; drives C2 (16 pF) and g1's gate |
| vcm | in | 0.4 V, within 20 mV of vin's DC; source impedance up to 100 kohm | the front end's signal ground; returns C1 (under 1 nA at 60 Hz), the zero's capacitor, and feeds gates |
| ibias | in | 20 nA PTAT, sourced into the pin; the pin sits at 0.4 to 0.7 V (a cascode over a diode) | bias input; all bias of the IP comes from it |
| t4..t0 | in | static 0 / vdd | trim code, t4 = MSB; mid code 16 = nominal |
| tm | in | 0 / vdd; edges of 10 us as simulated | 1 = test mode |
| out | out | 0.4 V DC | drives the ADC input: 2 pF, sampled at 1 kS/s |
| vdd, vss | supply | 1.08 to 1.32 V, 0 V | |

Subcircuit: `.subckt notch vin vcm ibias t0 t1 t2 t3 t4 tm out vdd vss` (cells/notch.sp).

100 kohm is the largest source impedance supported on vin and on vcm: every figure here is with each fed through
100 kohm from its source (notch/fixture.py and every bench deck; design-review D6), and with the estimated wiring
of the top level, which is not drawn (cells/notch.sp: n1, y, vbp, vbp3, vbpb, cc, out and g3's inputs, from a
floorplan whose run lengths stand beside each capacitor).

## Block diagram

```
            +------------------- C2 16 pF (top plate on y, bottom on vin) ----------------+
            |                                                                           |
 vin ---+---+--[g1 +]                                                                   |
        |       [g1 -]--y         n1                                 y                  |
        |        g1 out ----------+----------[g2 +]                  |                  |
        |                         |   vcm----[g2 -]   g2 out --------+------------------+--[buf +]--> out
        |                  C1 36 pF (top on n1,                      |                     [buf -]--out
        |                   bottom on vcm)          vcm, y --[tmsw]--[g3 +/-]             Miller Cc at top
        |                                                            |   g3 out --> y
        +--(C2's bottom plate)
 ibias, t4..t0, tm --> [bias: cascoded NMOS unit arrays copy ibias into a 64-unit trim reference; the five-bit
                        steering DAC gives I_t = iptat (48 + code)/64; I_t's array copies it into vbp's diode
                        (g1, g2) and 8/9 of it into vbp3's (g3), 7/8 of that steered to vdd in test mode]
                        --> vbp (g1, g2), vbp3 (g3), vbpb (buf)
```

g1 is both the feedback and the feedforward transconductor (driven by vin and y), so the zero sits on the pole by
construction; g3 damps y, and in test mode tmsw swaps its inputs while bias cuts its tail to 1/8. No switch touches
n1 or y.

The drawn cells (layout/draw.py, gdstk; pictures by KLayout, `make layout`): ota (g1 and g2: common-centroid
PMOS pair as a cross-coupled quad; the NMOS mirror, one sg13_hv_nmos W 3.2 L 12.6 a side under ThickGateOx, as a
second cross-coupled quad of W 1.6 fingers with dummies), ota_d (g3: the same, W 1.2 L 4.8 a side in W 0.6 fingers),
bias, tmsw and buf. C1, C2 and Cc are cap_cmim at the top level, not drawn.

![ota](plots/layout_ota.png) ![ota_d](plots/layout_ota_d.png) ![bias](plots/layout_bias.png)
![buf](plots/layout_buf.png) ![tmsw](plots/layout_tmsw.png)

## Operating conditions

| | min | typ | max |
|---|---|---|---|
| vdd | 1.08 V | 1.2 V | 1.32 V |
| temperature | 0 C | 27 C | 70 C |
| ibias | 18.2 nA at 0 C | 20 nA at 27 C | 22.9 nA at 70 C (PTAT) |
| vin - vcm (DC) | -20 mV | 0 | +20 mV |
| signal at vin | | | 50 mV pk-pk |
| load at out | | 2 pF, or the ADC's switched 2 pF | |

Corners simulated: tt (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, capacitors and resistors wcs),
fast_hot (ff, 1.32 V, 70 C, bcs).

## Results

The sign-off run: `signoff run signoff/notch.toml` inside CI (`HOME=$(mktemp -d) CI=true bash .ci/run`) on a clean
clone of commit 8f9a2d2, with ../shared beside it, 2026-12-26, 09:11 to 10:30 UTC: SIGNOFF OPEN (only rows of
signoff/pending fail), ota, ota_d, bias, tmsw and buf SIGNOFF PASS, both circuit faults caught, CI green. Every
figure this datasheet calls "sign-off run" is from it. Its spec/values.csv equals that of the CI run of commit ad3746d
row for row but for the model's rows, which that run did not have: no cell changed between them. Samples: 30 at tt
and 10 at slow_cold and at fast_hot for the trimmed response and the offset; 10 at each corner for the 50 mV tone
and for the test-mode entry at vin = vcm; 8 at tt and 10 at each other corner for the entry with vin 20 mV from
vcm. The table is generated by `python3 -m notch.results` from the run's values.csv and table.md.

<!-- results table: generated by python3 -m notch.results; do not edit by hand -->
From the sign-off run (CI run of commit 8f9a2d2): build/signoff/notch/spec/values.csv and table.md.

| row | limit | unit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|---|
| notch_centre_untrimmed | 54 to 66 | Hz | 60.58 |  |  | met |
| attenuation_60hz_trimmed | >= 20 | dB | 25.31 to 47.27 (30 samples) |  |  | met |
| gain_20hz_trimmed | -1 to 1 | dB | -0.2498 | -0.2521 | -0.2437 | met |
| gain_200hz_trimmed | -1 to 1 | dB | -0.2581 | -0.2547 | -0.2794 | met |
| offset_untrimmed | -15 to 15 | mV | -8.559 to 6.719 (30 samples) |  |  | met |
| noise_out_0p5_500hz | <= 200 | uV rms | 67.56 | 63.58 | 75.18 | met |
| testmode_frequency_error | -0.5 to 0.5 | % | -0.4174 | -0.5077 | -0.2204 | missed |
| testmode_swing_at_window_end | <= 30 | mV pk-pk | 20.5 | 22.88 | 11.54 | met |
| power_normal_mode | <= 0.8 | uW | 0.4832 |  |  | met |
| buffer_phase_margin | >= 45 | deg | 71.87 | 74.11 | 70.67 | met |
| model_notch_centre_match | -2 to 2 | % | 0.1949 | 0.07536 | 0.2636 | met |
| thd_10hz_50mvpp | <= 1 (stretch) | % | 0.3977 | 0.4886 | 0.258 | met (stretch) |
| depth_untrimmed | >= 40 (stretch) | dB | 49.08 |  |  | met (stretch) |
| model_yield_500 | >= 100 (stretch) | % | 100 | 100 | 100 | met (stretch) |
| adc_sample_error | -293 to 293 | uV | 2.5 | 7.8 | -3.7 | met |
| testmode_error_vin20_mismatch | -0.5 to 0.5 | % | -0.535 to 0.1965 (8 samples) |  |  | missed |
| testmode_swing_vin20_mismatch | <= 30 | mV pk-pk | 14.46 to 24.78 (8 samples) |  |  | met |
| testmode_exit_level | <= 1 | mV | 0.002691 | 0.001756 | 0.003317 | met |
| attenuation_60hz_tone_50mvpp | >= 20 | dB | 20.55 | 21.23 | 23.66 | met |
| attenuation_60hz_tone_mismatch | >= 20 | dB | 18.59 to 25.11 (10 samples) |  |  | missed |
| attenuation_60hz_tone_corners | >= 20 | dB |  | 16.65 to 23.11 (10 samples) | 21.38 to 26.16 (10 samples) | missed |
| ota_vds_margin_slow_cold | >= 0 | mV |  | 122.6 |  | met |
| attenuation_60hz_trimmed_once_pvt | >= 20 | dB | 26.48 |  |  | met |
| supply_rejection_60hz | >= 50 | dB | 73.53 | 77.88 | 54.17 | met |
| attenuation_60hz_vin_offset | >= 20 | dB | 26.04 | 30.19 | 31.34 | met |
| trim_step_major_carry | 1.487 to 1.687 | % | 1.573 | 1.566 | 1.507 | met |
| g3_tail_ratio | 0.4167 to 0.4762 |  | 0.4366 | 0.4393 | 0.432 | met |
| attenuation_60hz_trimmed_corners | >= 20 | dB |  | 25.39 to 39.56 (10 samples) | 25.53 to 42.74 (10 samples) | met |
| gain_20hz_trimmed_corners | -1 to 1 | dB |  | -0.323 to -0.1358 (10 samples) | -0.284 to -0.1605 (10 samples) | met |
| gain_200hz_trimmed_corners | -1 to 1 | dB |  | -0.3125 to -0.1668 (10 samples) | -0.3088 to -0.2144 (10 samples) | met |
| offset_untrimmed_corners | -15 to 15 | mV |  | -9.345 to 1.947 (10 samples) | -8.711 to 1.408 (10 samples) | met |
| testmode_error_vin20_corners | -0.5 to 0.5 | % |  | -0.6184 to 0.4577 (10 samples) | -0.2773 to 0.3123 (10 samples) | missed |
| testmode_swing_vin20_corners | <= 30 | mV pk-pk |  | 13.42 to 27.9 (10 samples) | 7.724 to 13.02 (10 samples) | met |
| testmode_error_mismatch | -0.5 to 0.5 | % | -0.5308 to 0.2033 (10 samples) |  |  | missed |
| testmode_swing_mismatch | <= 30 | mV pk-pk | 14.38 to 24.76 (10 samples) |  |  | met |
| testmode_error_corners | -0.5 to 0.5 | % |  | -0.6139 to 0.4556 (10 samples) | -0.2715 to 0.2611 (10 samples) | missed |
| testmode_swing_corners | <= 30 | mV pk-pk |  | 14.13 to 27.85 (10 samples) | 8.254 to 13.84 (10 samples) | met |
| trim_code_margin | >= 2 | codes | 11 to 15 (30 samples) |  |  | met |
| trim_code_margin_corners | >= 2 | codes |  | 7 to 15 (10 samples) | 6 to 12 (10 samples) | met |
| latchup_tie_distance_ota | <= 20 | um | 3.101 |  |  | met |
| wide_line_space_margin_ota | >= 0 | um | 0.73 |  |  | met |
| latchup_tie_distance_ota_d | <= 20 | um | 2.301 |  |  | met |
| wide_line_space_margin_ota_d | >= 0 | um | 0.65 |  |  | met |
| latchup_tie_distance_bias | <= 20 | um | 19.9 |  |  | met |
| wide_line_space_margin_bias | >= 0 | um | 0.07 |  |  | met |
| latchup_tie_distance_buf | <= 20 | um | 4.901 |  |  | met |
| wide_line_space_margin_buf | >= 0 | um | 0.42 |  |  | met |
| latchup_tie_distance_tmsw | <= 20 | um | 1.511 |  |  | met |
| wide_line_space_margin_tmsw | >= 0 | um | 0 |  |  | met |
<!-- end of the generated results table -->

Rows marked missed stand in signoff/pending with their figures and causes. The test-mode count misses the locked
+-0.5 % at slow_cold nominal since tmsw is drawn (docs/failures.md, entry 34) and in some samples at tt and
slow_cold. Under mismatch its cause (entry 24): the count follows the normal-mode pole at the nulled vin, and that
pole moves from its value at vin = vcm with g3's and g1's offsets. The 50 mV tone misses 20 dB in some tt and
slow_cold samples: the tone compresses g1 and g2 and moves the notch down with its amplitude, and a sample whose
trimmed pole sits low at a high Q misses (architecture.md, "The tone at the rated input"). The fixes of both
(thick-oxide mirrors, the zero placed above the pole) change the circuit and are the next step of architecture.md,
"Build order".

## Trim

Code c on t4..t0 scales the tails of g1, g2 and g3 by (48 + c)/64: about -25 % to +23 % in steps of
1/(48 + c), 1.3 % to 2.1 %. The pole frequency rises with code. The untrimmed pole at mid code and the codes
found (sign-off run, trim_ac and notch_ac): codes 15 and 16 at tt, 21 at slow_cold, 10 and 11 at fast_hot. Under 30
mismatch samples at each corner (make mismatch) the codes found span 11 to 20 (tt), 15 to 26 (slow_cold) and 6 to
14 (fast_hot): at least 5 codes are left at either end in every sample. The trim DAC steers each bit's units
either into the sum or to vss, so no node floats; its steps at the major carry (code 15 to 16) are 1.57 / 1.57 /
1.51 %, and 1.57 / 1.56 / 1.44 % from code 16 to 17, at tt / slow_cold / fast_hot, against 1/63 = 1.587 % (tails,
sign-off run).

**The tester's procedure** (notch/tester.py, `trim_procedure`):
1. Settle the part in normal mode at mid code, with vin and vcm at their levels.
2. Kick null (`null_kick`): raise tm alone and watch out for three periods; set vin's DC so that raising tm
   alone leaves out swinging under 5 mV pk-pk, or until the kick (the sine fitted over the first period) is
   under 0.1 mV (first entry at the present DC, the second 5 mV against the kick's sign, then secant steps; at
   most five entries). What is left once the kick is nulled is a drop of y at tm's edge that vin's DC does not
   move (docs/failures.md, entry 24). Without it, g3's offset or a vin - vcm difference
   starts the oscillation at a large swing, and the count is taken on a compressed swing and reads low.
3. Binary search of the five bits from the MSB (t4 first). For each trial code, set the pins and settle in
   normal mode (tm low), then:
   - **Entry:** raise tm and step vin by 1 mV at the same instant (a 10 us edge as simulated, through the
     tester's driver).
   - **Count:** from the first output swing above 5 mV pk-pk, count five periods on crossings of the settled
     pre-step output plus 1 mV, rising and falling edges counted apart and averaged (notch/tester.py,
     count_frequency). The count completes about 10 periods after the entry (a well-nulled start takes longer;
     the benches record up to 0.7 s).
   - **Exit:** lower tm. The output is back within 1 mV of its normal-mode level about 15 ms later (testmode_exit,
     below), and the next trial code may be set.
   - A count above 60 Hz clears the bit; otherwise it stays set.
4. Keep the nearer to 60 Hz of the final code and its upper neighbour (the neighbour gets its own entry, count
   and exit if the search did not count it).

The procedure refuses, with an error naming the code and what was seen, an oscillation that never
starts, a count that does not complete within the record, a frequency that is not monotonic in code, a
target outside the trim range, and a kick that cannot be nulled.

## Test mode

tm = 1 reverses g3's inputs (tmsw) and steers 7/8 of g3's bias branch to vdd inside bias (a pair of
cascodes, one gated by tm, at the nA level): the biquad is negatively damped and oscillates at its pole
frequency, growing about 1.3 times a period. The count over five periods reads 0.417 % (tt), 0.508 %
(slow_cold) and 0.220 % (fast_hot) below the AC pole frequency (testmode, sign-off run); about 0.25 % of it at tt
is small-signal (the frequency while the swing is under 5 mV) and the rest the OTAs' tanh compression as the swing
grows to 20 mV over the count (docs/failures.md, entry 24). g3's tail in test mode is 0.1243 / 0.1242 / 0.1246 of
its normal-mode current (F7). The tm edge as simulated: a 10 us ramp through the tester's driver, 1 Mohm into
20 pF. Leaving test mode (testmode_exit, sign-off run): tm falls 1 ms after the count's window; the output is back
within 1 mV of its normal-mode level 14.4 / 14.7 / 13.5 ms later, and settles 0.003 / 0.002 / 0.003 mV from it; the
largest swing while tm was high, 20.5 / 22.9 / 11.6 mV pk-pk (tt / slow_cold / fast_hot).

Under mismatch, with vin starting 20 mV from vcm and the kick null, the count is off by -0.535 to +0.197 % at tt
(8 samples), -0.618 to +0.458 % at slow_cold and -0.277 to +0.312 % at fast_hot (10 each, sign-off run); make
mismatch's 30 a corner (commit 562d544, tmsw schematic): -0.779 to +0.185 %, -1.069 to +0.423 % and -0.357 to
+0.315 %. At the specification's own entry (vin at vcm, the 1 mV step), 30 samples a corner (the count samples run, commit
eba0ae8): -0.782 to +0.203 % at tt (3 beyond 0.5 %), -1.064 to +0.456 % at slow_cold (8 beyond) and -0.362 to
+0.261 % at fast_hot, with swings at the window's end up to 29.6, 34.3 and 15.2 mV pk-pk (3 slow_cold samples over
30 mV). The locked +-0.5 % is missed in
those samples: signoff/pending.

**The trim's allowance for the count.** The benches pick each sample's code from its AC pole frequency offset by
0.5 % up and down (notch/trim.py, TEST_ERROR: the locked test-mode limit), and judge the worse code. The counts
measured reach further than that, at each corner the worst of 30 samples:

| entry | tt | slow_cold | fast_hot |
|---|---|---|---|
| nominal (sign-off run) | -0.417 % | -0.508 % | -0.220 % |
| vin at vcm (count samples run, commit eba0ae8) | -0.782 % | -1.064 % | -0.362 % |
| vin 20 mV from vcm (make mismatch, commit 562d544, tmsw schematic) | -0.779 % | -1.069 % | -0.357 % |

A tester trimming by the count sees these errors as the pole's; where one exceeds 0.5 % the trimmed notch can sit
that much further from 60 Hz than the benches assume (the trimmed attenuation's budget, design-review F4, holds 0.5 %
for it).

## Drift once trimmed, supply rejection, input range

- Trimmed once at tt, 1.2 V, 27 C, then the code held (trim_pvt, sign-off run): the 60 Hz attenuation stays
  26.4 dB or more at 1.08 and 1.32 V (27 C) and at 0 and 70 C (1.2 V), tt process (30.6 dB where it was
  trimmed); the pole moves -0.16 % / +0.10 % at 1.08 / 1.32 V and +0.60 % / -0.60 % at 0 / 70 C. The gm over the
  PTAT current holds the pole to 0.6 % over the 70 C span.
- Supply rejection, vdd to out, trimmed code (psrr, sign-off run): 72.5 / 78.3 / 52.8 dB at 60 Hz, 86.0 / 98.3 /
  65.2 dB at 20 Hz and 80.2 / 81.2 / 66.2 dB at 200 Hz (tt / slow_cold / fast_hot).
- vin's DC within 20 mV of vcm (port condition): trimmed at vin = vcm, the 60 Hz attenuation with vin's DC at
  vcm + 20 mV and vcm - 20 mV (vin_offset, sign-off run): 26.1 dB or more at tt, 30.4 dB at slow_cold, 31.0 dB at
  fast_hot; the pole moves -0.65 to -1.22 % and Q +5.3 to +12.0 % (g2 and g3 are not linearised; 20 mV is the
  stated range).
- Signal: up to 50 mV pk-pk. A 60 Hz tone at the trimmed code (tone, sign-off run): 34.9 / 30.3 / 20.6 dB at 5 /
  20 / 50 mV pk-pk at tt, 45.4 / 38.5 / 21.2 dB at slow_cold, 41.8 / 35.0 / 23.6 dB at fast_hot; the 50 mV pk-pk
  row (>= 20 dB) holds by 0.56 dB at tt.
- The PTAT input's error that the trim absorbs (ptat_range, `make ptat`, commit b7f2ab0, nominal; docs/review.md,
  "PTAT input range and ADC acquisition window (records)"): ibias scaled in 2 % steps until a trimmed code reaches 0
  or 31, the codes stay within 1..30 from 18 % low to 30 % high at tt, 10 % low to 40 % high at slow_cold and 24 %
  low to 20 % high at fast_hot; at all three corners, 10 % low to 20 % high. Mismatch samples were not run.

## Output into the ADC

Acquisition window supported: 50 us into the ADC's 2 pF, reset to vss before each window and connected through
1 kohm once every 1 ms. The sample at the window's end is within +2.5 uV (tt), +7.8 uV (slow_cold) and -3.7 uV
(fast_hot) of the output into a fixed 2 pF (adc_load, sign-off run), worst of 11 windows over the half period from
the trough to the peak of a 10 Hz, 50 mV pk-pk signal at mid code, against 293 uV (1 LSB of 12 bits over 1.2 V).
Shorter windows (acq_window, `make acquisition`, commit b7f2ab0, nominal, mid code; docs/review.md, "PTAT input
range and ADC acquisition window (records)"): within 293 uV down to 20 us at every corner (-104.2 / -93.9 / -58.6 uV
at tt / slow_cold / fast_hot), and outside it at 15 us at every corner (-412.9 / +1752 / -823.6 uV); windows
between 15 and 20 us and mismatch samples were not run. The buffer: stage 1 at 2 iptat, its class-A output load at
12 iptat (282 / 256 / 326 nA of supply at tt / slow_cold / fast_hot, buf_loop); phase margin 71.9 / 74.1 / 70.7
deg and unity gain at 52 / 48 / 57 kHz into 2 pF (buf_loop, sign-off run).

## Power and area

Supply power in normal mode, with the 20 nA input: 0.483 uW at tt (power, sign-off run; 383 nA of supply current:
the buffer 282 nA, the rest the bias and the tails). Area (signoff's figures of the drawn cells, in the same CI
run of commit 01f1d24): ota 1672 um2 (two instances, g1 and g2), ota_d 3754 um2, bias 32782 um2, buf 1392 um2,
tmsw 31 um2 (signoff run signoff/tmsw.toml, commit 095297f), 41 303 um2 of devices in all; the capacitors about
0.055 mm2 (C1, C2 and Cc, cap_cmim, not drawn).

## Power-up

All bias comes from ibias; no block is self-biased. With vdd, ibias and the trim pins ramping from 0 in
1 ms (powerup, schematic, make records of commit 7640550; not rerun on the extracted cells): the part comes up at every corner; out is within 1 mV of its final level 26.5 ms (tt), 20.6 ms (slow_cold) and 67.4 ms (fast_hot) after the ramp starts, and that level is the operating point's (0.08, 0.09 and -0.13 mV from vin); g1's tail ends at 584, 537 and 660 pA (a hand-started make records of commit 7640550).

## The Verilog-A model

model/notch.va is the biquad's equations for OpenVAF, continuous time only (architecture.md, "The circuit's
equations"): g1, g2 and g3 as tanh-limited transconductors, i = Gm VL tanh((v+ - v- - Vos) / VL) with VL = 2 n U_T
(the tail current over Gm) and an output conductance; g3's inputs swapped in test mode at its test-mode Gm (the tm
pin, blended over 10 mV); C1 and C2 with the parasitic capacitance at n1 and at y; the buffer as a follower with its
offset and one pole. `make model` compiles it (build/model/notch.osdi); signoff/notch.toml's [spice] osdi loads it.

Its parameters come from block runs that each model bench makes at its own corner (notch/model.py): the bias at
every code (its output levels and each code's tail currents); one ota and one ota_d with their outputs held at vcm
and their input swept (Gm where the current crosses zero, Vos, VL = I_sat / Gm; ota_d in both modes); the nets n1
and y as the top wires them, C1 and C2 left out (go at n1, the parasitic capacitance at 60 Hz); the buffer into
2 pF; C1 and C2 from cells/notch.sp's arrays measured at the corner. Mismatch sigmas come from 30 instances of each
block alone under the kit's mismatch sections (ten a run, fixed seeds). Gm and go at other codes follow each code's
measured tail current. Nothing is typed in; nothing passes between the benches.

| figure (row) | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| model's notch centre against the transistors', mid code (model_notch_centre_match) | +-2 % | +0.195 % (60.69 / 60.57 Hz) | +0.0754 % (55.94 / 55.90 Hz) | +0.264 % (65.77 / 65.60 Hz) |
| THD, 50 mV pk-pk at 10 Hz, model, its trimmed code (thd_10hz_50mvpp, stretch) | <= 1 % | 0.398 % (code 16) | 0.489 % (code 21) | 0.258 % (code 11) |
| 500 model samples trimmed as trim_ac trims, share at 20 dB or more (model_yield_500, stretch) | 100 % | 100 % (least 22.66 dB; codes 10 to 25) | 100 % (least 21.86 dB; codes 14 to 31) | 100 % (least 22.81 dB; codes 6 to 18) |

From the sign-off run; the same figures came from the model benches run of commit bc9eacc (docs/review.md, "The
Verilog-A model (issue 7)"). Against the transistors' 30 samples at each corner, the model's 500 reach a little
lower: least 22.66 / 21.86 / 22.81 dB against 25.31 / 25.38 / 25.37 dB, medians 29.0 / 28.9 / 28.9 dB against 31.1
/ 32.3 / 27.5 dB (tt / slow_cold / fast_hot; docs/review.md). At slow_cold 3 of the model's 500 samples trim at code
31, the end of the range, with 20 dB or more; the transistors' 30 reached code 26 there. The model's
sigma(f_pole) at mid code is 3.2 / 3.9 / 2.7 %.

## Not covered

Said plainly, each with where it stands:
- **Missed rows** (signoff/pending, each with its figures and cause): the locked test-mode row at slow_cold nominal
  (-0.508 % against +-0.5 %), and the count under mismatch in some tt and slow_cold samples (to -1.06 % over 30
  samples); the 50 mV pk-pk tone at 60 Hz under mismatch (under 20 dB in 2 of 10 tt and 6 of 10 slow_cold samples).
  Their fix (thick-oxide mirrors, the zero placed above the pole, architecture.md, "Revision after the drawn
  core") changes the circuit and is not in this release.
- **Missed targets of the design review and budget lines** (signoff/pending): R1 (sigma of the pole at mid code;
  the model's 500 samples trim 3 at code 31 at slow_cold) and R3 (Q within 1.3 to 1.7); F5's +-0.1 dB common gain
  at fast_hot by 0.003 dB; the budget lines for ota's gain at fast_hot, ota's sigma(Vos), ota_d's mirror node, the
  bias's supply, copies and DNL, and the buffer's supply at fast_hot. The rows they protect hold.
- **Not run or not modelled:** the model has no noise, no mirror excess phase and a linear buffer, and no row runs it
  in test mode; the power-up transient, vcm_ac (F5) and the buffer's noise were last recorded on the schematic
  (make records); the PTAT input's range that the trim absorbs and the shorter acquisition windows are records, not
  rows, nominal runs only, no mismatch samples (docs/review.md, "PTAT input range and ADC acquisition window
  (records)").
- **Not drawn:** the top level (C1, C2, Cc and the wiring between the cells); the top's wire capacitance is not in
  the netlist, and the sources are ideal (architecture.md asks 100 kohm and estimated wiring next).
- **No logic:** the check's logic parts (self-checking bench, Icarus reset test, OpenROAD flow, logic fault) have
  nothing to judge.

## Plots

![response at tt](plots/response_tt.png)

docs/plots/response_tt.png: the response from vin to out at tt, mid code 16 and the trimmed code, from
`make` (python3 -m notch.response, on the schematic cells), run by `make plots` on commit 08bd6b0 (the merge of the
records; no cell changed since commit c15afaa): notch 60.46 Hz at mid code, depth 49.6 dB, 32.7 dB at 60 Hz at the
trimmed code 16.

The plots below are generated by notch/plots.py from a sign-off run's folder (`make plots RUN=build/signoff/notch
RUN_NAME="..."`); each names its run and its inputs in a footnote. These are from the sign-off run, the CI run of
commit 8f9a2d2 (its build/signoff/notch, extracted cells).

![response at the corners](plots/response_corners.png)

docs/plots/response_corners.png: |H| at each corner at the trimmed code (trim_ac, the code of the row's figure) and
at mid code 16, of the transistors and of the model (model_match's two responses).

![trimmed attenuation under mismatch](plots/atten_samples.png)

docs/plots/atten_samples.png: the trimmed 60 Hz attenuation of every transistor mismatch sample (rows
attenuation_60hz_trimmed and attenuation_60hz_trimmed_corners: 30 at tt, 10 at each other corner) beside the model's
500 samples at each corner (model_yield), against 20 dB.

![test-mode record](plots/testmode_record.png)

docs/plots/testmode_record.png: the counted test-mode entry at tt, with the count window that the tester's counter
(notch/tester.py, count_frequency) finds in it.

![output noise](plots/noise_density.png)

docs/plots/noise_density.png: the output noise density at the trimmed code at each corner (the noise bench's
onoise_spectrum), with each corner's figure over 0.5 to 500 Hz.

![untrimmed offset under mismatch](plots/offset_spread.png)

docs/plots/offset_spread.png: the untrimmed output offset of every sample (rows offset_untrimmed and
offset_untrimmed_corners) against +-15 mV.

docs/plots/layout_CELL.png (under "Block diagram"): the drawn cells (layout/draw.py), rendered by KLayout
(layout/plot.py, `make layout`).
