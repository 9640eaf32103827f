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

The sign-off run: `signoff run signoff/notch.toml` in the project tree after `make extract`, commit 392fc72,
2026-12-26, 14:52 to 15:30 UTC, with the thick-oxide mirrors, the zero's capacitor, the estimated wiring and the
100 kohm sources. Every figure this datasheet calls "sign-off run" is from it. It ended SIGNOFF FAIL on four pending
rows that it met (since removed from signoff/pending) and on trim_step_major_carry at fast_hot (now pending); the
tails bench's operating points have since been taken at abstol 10 fA (docs/failures.md, entry 46), which moves that
row's figures to 1.559 / 1.588 / 1.472 %. Samples: 30 at tt and 10 at slow_cold and at fast_hot for the trimmed
response and the offset; 10 at each corner for the 50 mV tone and for the test-mode entry at vin = vcm; 8 at tt and
10 at each other corner for the entry with vin 20 mV from vcm. The table is generated by `python3 -m notch.results`
from the run's values.csv and table.md.

<!-- results table: generated by python3 -m notch.results; do not edit by hand -->
From the sign-off run of commit 392fc72 in the project tree (`signoff run signoff/notch.toml` after `make extract`, 2026-12-26, 14:52 to 15:30 UTC; SIGNOFF FAIL there only on four pending rows that it met, since removed, and on trim_step_major_carry at fast_hot, now pending): build/signoff/notch/spec/values.csv and table.md.

| row | limit | unit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|---|
| notch_centre_untrimmed | 54 to 66 | Hz | 60.54 |  |  | met |
| attenuation_60hz_trimmed | >= 20 | dB | 21.34 to 31.15 (30 samples) |  |  | met |
| gain_20hz_trimmed | -1 to 1 | dB | -0.2243 | -0.2354 | -0.2184 | met |
| gain_200hz_trimmed | -1 to 1 | dB | -0.3951 | -0.3961 | -0.4187 | met |
| offset_untrimmed | -15 to 15 | mV | -5.088 to 2.818 (30 samples) |  |  | met |
| noise_out_0p5_500hz | <= 200 | uV rms | 67.84 | 62.41 | 75.75 | met |
| testmode_frequency_error | -0.5 to 0.5 | % | -0.2723 | -0.2994 | -0.0277 | met |
| testmode_swing_at_window_end | <= 30 | mV pk-pk | 21.93 | 22.3 | 13.04 | met |
| power_normal_mode | <= 0.8 | uW | 0.4832 |  |  | met |
| buffer_phase_margin | >= 45 | deg | 71.87 | 74.11 | 70.67 | met |
| model_notch_centre_match | -2 to 2 | % | 0.1624 | 0.02916 | 0.278 | met |
| thd_10hz_50mvpp | <= 1 (stretch) | % | 0.4019 | 0.4828 | 0.2731 | met (stretch) |
| depth_untrimmed | >= 40 (stretch) | dB | 45.04 |  |  | met (stretch) |
| model_yield_500 | >= 100 (stretch) | % | 100 | 100 | 100 | met (stretch) |
| adc_sample_error | -293 to 293 | uV | 1.8 | 5.8 | -4.6 | met |
| testmode_error_vin20_mismatch | -0.5 to 0.5 | % | -0.3188 to -0.1273 (8 samples) |  |  | met |
| testmode_swing_vin20_mismatch | <= 30 | mV pk-pk | 18.73 to 26.02 (8 samples) |  |  | met |
| testmode_exit_level | <= 1 | mV | 0.0001721 | 0.001707 | 0.0002945 | met |
| attenuation_60hz_tone_50mvpp | >= 20 | dB | 25.7 | 21.18 | 33.62 | met |
| attenuation_60hz_tone_mismatch | >= 20 | dB | 22.29 to 28.35 (10 samples) |  |  | met |
| attenuation_60hz_tone_corners | >= 20 | dB |  | 20.27 to 25.17 (10 samples) | 25.52 to 35.2 (10 samples) | met |
| ota_vds_margin_slow_cold | >= 0 | mV |  | 87.6 |  | met |
| attenuation_60hz_trimmed_once_pvt | >= 20 | dB | 26.49 |  |  | met |
| supply_rejection_60hz | >= 50 | dB | 73.54 | 77.71 | 54.38 | met |
| attenuation_60hz_vin_offset | >= 20 | dB | 42.55 | 30.07 | 32.67 | met |
| trim_step_major_carry | 1.487 to 1.687 | % | 1.565 | 1.566 | 1.48 | missed |
| g3_tail_ratio | 0.4167 to 0.4762 |  | 0.4366 | 0.4395 | 0.4322 | met |
| ota_converges_nodeset | >= 1 |  | 1 | 1 | 1 | met |
| ota_converges_own | >= 1 |  | 1 | 1 | 1 | met |
| ota_d_converges_nodeset | >= 1 |  | 1 | 1 | 1 | met |
| ota_d_converges_own | >= 1 |  | 1 | 1 | 1 | met |
| attenuation_60hz_trimmed_corners | >= 20 | dB |  | 22.6 to 29.62 (10 samples) | 21.86 to 29.22 (10 samples) | met |
| gain_20hz_trimmed_corners | -1 to 1 | dB |  | -0.2842 to -0.1661 (10 samples) | -0.2502 to -0.17 (10 samples) | met |
| gain_200hz_trimmed_corners | -1 to 1 | dB |  | -0.4317 to -0.344 (10 samples) | -0.4426 to -0.3824 (10 samples) | met |
| offset_untrimmed_corners | -15 to 15 | mV |  | -2.2 to 2.432 (10 samples) | -2.138 to 2.116 (10 samples) | met |
| testmode_error_vin20_corners | -0.5 to 0.5 | % |  | -0.4013 to 0.1682 (10 samples) | -0.05145 to 0.3133 (10 samples) | met |
| testmode_swing_vin20_corners | <= 30 | mV pk-pk |  | 17.79 to 28.23 (10 samples) | 10.63 to 14.13 (10 samples) | met |
| testmode_error_mismatch | -0.5 to 0.5 | % | -0.318 to 0.1261 (10 samples) |  |  | met |
| testmode_swing_mismatch | <= 30 | mV pk-pk | 18.59 to 26.04 (10 samples) |  |  | met |
| testmode_error_corners | -0.5 to 0.5 | % |  | -0.3979 to 0.1826 (10 samples) | -0.03753 to 0.3206 (10 samples) | met |
| testmode_swing_corners | <= 30 | mV pk-pk |  | 17.64 to 28.21 (10 samples) | 10.18 to 13.61 (10 samples) | met |
| trim_code_margin | >= 2 | codes | 12 to 15 (30 samples) |  |  | met |
| trim_code_margin_corners | >= 2 | codes |  | 7 to 10 (10 samples) | 10 to 12 (10 samples) | met |
| latchup_tie_distance_ota | <= 20 | um | 4.951 |  |  | met |
| wide_line_space_margin_ota | >= 0 | um | 2.45 |  |  | met |
| latchup_tie_distance_ota_d | <= 20 | um | 2.391 |  |  | met |
| wide_line_space_margin_ota_d | >= 0 | um | 1.17 |  |  | met |
| latchup_tie_distance_bias | <= 20 | um | 19.9 |  |  | met |
| wide_line_space_margin_bias | >= 0 | um | 0.07 |  |  | met |
| latchup_tie_distance_buf | <= 20 | um | 4.901 |  |  | met |
| wide_line_space_margin_buf | >= 0 | um | 0.42 |  |  | met |
| latchup_tie_distance_tmsw | <= 20 | um | 1.511 |  |  | met |
| wide_line_space_margin_tmsw | >= 0 | um | 0 |  |  | met |
<!-- end of the generated results table -->

Rows marked missed stand in signoff/pending with their figures and causes: the trim DAC's major carry at fast_hot
sits on its limit (1.47 to 1.50 % against 1.487 %, within the operating point's precision; docs/failures.md, entry
46). The test-mode count (after the tester's kick null) and the 50 mV tone hold at every corner under samples, with
the thick-oxide mirrors, which narrowed the pole's and Q's spreads, and the zero's capacitor (0.20 pF from y to vcm,
a quarter of it on g3's inverting input so that y carries it in normal mode only; docs/review.md, "Thick-oxide
mirrors, the zero's place and real sources (issue 13)").

## Trim

Code c on t4..t0 scales the tails of g1, g2 and g3 by (48 + c)/64: about -25 % to +23 % in steps of
1/(48 + c), 1.3 % to 2.1 %. The pole frequency rises with code. The untrimmed pole at mid code and the codes
found (sign-off run, trim_ac and notch_ac): code 16 at tt, 21 and 22 at slow_cold, 11 at fast_hot. Under mismatch
(sign-off run: 30 samples at tt, 10 at each other corner) the codes leave at least 12, 7 and 10 codes at either end
of the range (trim_code_margin); make mismatch's 30 a corner: "Trim under mismatch", below. The trim DAC steers each
bit's units either into the sum or to vss, so no node floats; its steps at the major carry (code 15 to 16) are
1.559 / 1.588 / 1.472 %, and 1.539 / 1.532 / 1.527 % from code 16 to 17, at tt / slow_cold / fast_hot, against
1/63 = 1.587 % (tails, abstol 10 fA, `signoff sim signoff/notch.toml tails --corner tt,slow_cold,fast_hot
--samples 0`, commit 587eee9's bench).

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
frequency, growing about 1.3 times a period. The count over five periods reads 0.272 % (tt), 0.299 % (slow_cold)
and 0.028 % (fast_hot) below the AC pole frequency (testmode, sign-off run). The terms that read it low are the
OTAs' tanh compression as the swing grows over the count (about -0.25 %), the growth itself (-0.09 %), ota_d's
mirror node (-0.07 %) and g1's output conductance (-0.01 % at tt, more at fast_hot); 0.050 pF of the zero's
capacitor sits on g3's inverting input, which tmsw joins to y in normal mode and to vcm in test mode, so that in
test mode y loses it and the count reads 0.15 % higher (docs/failures.md, entry 44). The count's figures carry
about 0.03 % of numerical spread (the transient's step, docs/review.md, "The count (D2)"). g3's tail in test mode is
0.1243 / 0.1242 / 0.1247 of its normal-mode current (F7). The tm edge as simulated: a 10 us ramp through the
tester's driver, 1 Mohm into 20 pF. Leaving test mode (testmode_exit, sign-off run): tm falls 1 ms after the
count's window; the output is back within 1 mV of its normal-mode level 14.6 / 15.2 / 14.1 ms later, and settles
0.0002 / 0.0017 / 0.0003 mV from it; the largest swing while tm was high, 22.0 / 22.3 / 13.1 mV pk-pk (tt /
slow_cold / fast_hot).

Under mismatch (sign-off run), with vin at vcm, after the kick null and the 1 mV step: -0.318 to +0.126 % at
tt, -0.398 to +0.183 % at slow_cold and -0.038 to +0.321 % at fast_hot (10 samples each); with vin starting 20 mV
from vcm and the kick null: -0.319 to -0.127 % at tt (8 samples), -0.401 to +0.168 % at slow_cold and -0.051 to
+0.313 % at fast_hot (10 each). Swings at the window's end 10.2 to 28.2 mV pk-pk. make mismatch's 30 a corner:
"Trim under mismatch", below. Without the kick null, some samples count more than 0.5 % low and end the window above
30 mV pk-pk, so the tester nulls the kick first.

**The trim's allowance for the count.** The benches pick each sample's code from its AC pole frequency offset by
0.5 % up and down (notch/trim.py, TEST_ERROR: the locked test-mode limit), and judge the worse code. The counts
measured, the worst at each corner:

| entry | tt | slow_cold | fast_hot |
|---|---|---|---|
| nominal (sign-off run) | -0.272 % | -0.299 % | -0.028 % |
| vin at vcm, after the kick null, 10 samples (sign-off run) | -0.318 % | -0.398 % | +0.321 % |
| vin 20 mV from vcm, 10 samples (8 at tt) (sign-off run) | -0.319 % | -0.401 % | +0.313 % |
| vin at vcm, after the kick null, 30 samples (make mismatch of commit 587eee9) | -0.383 % | -0.511 % | +0.321 % |
| vin 20 mV from vcm, 30 samples (make mismatch of commit 587eee9) | -0.383 % | -0.510 % | +0.313 % |

Two of make mismatch's 30 slow_cold samples count 0.51 % low, past the 0.5 % that the benches allow for the count
(the trimmed attenuation's budget, design-review F4, holds 0.5 % for it); a part trimmed by its count there can sit
0.01 % further from 60 Hz than the benches assume.

## Trim under mismatch

make mismatch of commit 587eee9, 30 samples a corner (docs/review.md, "make mismatch (R1, R3)"): the trimmed 60 Hz
attenuation 21.33 / 22.62 / 21.16 dB at least (tt / slow_cold / fast_hot); codes 14 to 19, 19 to 25 and 9 to 13, at
least 12, 6 and 9 codes from the range's ends; sigma(f_pole) at mid code 1.44 / 1.59 / 1.25 %; Q at the trimmed
code 1.33 to 1.84, 1.29 to 1.85 and 1.38 to 1.79; the untrimmed offset within -5.3 to +3.0 mV; the 50 mV tone
21.37 / 19.96 / 24.59 dB at least (slow_cold sample 26 under 20 dB by 0.04 dB, at the code the benches take for a
count reading 0.5 % high; signoff/pending, review:tone_30_samples).

## Drift once trimmed, supply rejection, input range

- The 20 dB after trim assumes the code found at the part's own supply and temperature. A code found at 1.2 V and
  27 C and then held is recorded here at tt only, and on a fast die under mismatch it can fall below 20 dB at
  1.32 V. Trimmed once at tt, 1.2 V, 27 C, then the code held (trim_pvt, sign-off run): the 60 Hz attenuation stays
  26.5 dB or more at 1.08 and 1.32 V (27 C) and at 0 and 70 C (1.2 V), tt process (31.1 dB where it was
  trimmed); the pole moves -0.14 % / +0.11 % at 1.08 / 1.32 V and +0.65 % / -0.57 % at 0 / 70 C. The gm over the
  PTAT current holds the pole to 0.65 % over the 70 C span.
- Supply rejection, vdd to out, trimmed code (psrr, sign-off run): 73.5 / 77.7 / 54.4 dB at 60 Hz, 87.9 / 98.2 /
  67.0 dB at 20 Hz and 79.9 / 80.6 / 67.6 dB at 200 Hz (tt / slow_cold / fast_hot).
- vin's DC within 20 mV of vcm (port condition): trimmed at vin = vcm, the 60 Hz attenuation with vin's DC at
  vcm + 20 mV and vcm - 20 mV (vin_offset, sign-off run): 42.6 dB or more at tt, 30.1 dB at slow_cold, 32.7 dB at
  fast_hot; the pole moves -0.64 to -1.20 % and Q +5.5 to +12.0 % (g2 and g3 are not linearised; 20 mV is the
  stated range).
- Signal: up to 50 mV pk-pk. A 60 Hz tone at the trimmed code (tone, sign-off run): 31.2 / 36.4 / 25.7 dB at 5 /
  20 / 50 mV pk-pk at tt, 43.4 / 37.6 / 21.2 dB at slow_cold, 28.0 / 30.6 / 33.6 dB at fast_hot. The small-signal
  notch sits about 1.1 % above the trimmed pole (the zero's capacitor), and the 50 mV tone's compression moves it
  down towards 60 Hz; under 10 samples a corner the 50 mV row holds with 22.3 / 20.3 / 25.5 dB least.
- The PTAT input's error that the trim absorbs (ptat_range, `make ptat`, commit b7f2ab0, with the stacked mirrors, not rerun; nominal; docs/review.md,
  "PTAT input range and ADC acquisition window (records)"): ibias scaled in 2 % steps until a trimmed code reaches 0
  or 31, the codes stay within 1..30 from 18 % low to 30 % high at tt, 10 % low to 40 % high at slow_cold and 24 %
  low to 20 % high at fast_hot; at all three corners, 10 % low to 20 % high. Mismatch samples were not run.

## Output into the ADC

Acquisition window supported: 50 us into the ADC's 2 pF, reset to vss before each window and connected through
1 kohm once every 1 ms. The sample at the window's end is within +1.8 uV (tt), +5.8 uV (slow_cold) and -4.6 uV
(fast_hot) of the output into a fixed 2 pF (adc_load, sign-off run), worst of 11 windows over the half period from
the trough to the peak of a 10 Hz, 50 mV pk-pk signal at mid code, against 293 uV (1 LSB of 12 bits over 1.2 V).
Shorter windows (acq_window, `make acquisition`, commit b7f2ab0, nominal, mid code; docs/review.md, "PTAT input
range and ADC acquisition window (records)", with the stacked mirrors, before the wiring and the 100 kohm sources;
not rerun): within 293 uV down to 20 us at every corner (-104.2 / -93.9 / -58.6 uV
at tt / slow_cold / fast_hot), and outside it at 15 us at every corner (-412.9 / +1752 / -823.6 uV); windows
between 15 and 20 us and mismatch samples were not run. The buffer: stage 1 at 2 iptat, its class-A output load at
12 iptat (282 / 256 / 326 nA of supply at tt / slow_cold / fast_hot, buf_loop); phase margin 71.9 / 74.1 / 70.7
deg and unity gain at 52 / 48 / 57 kHz into 2 pF (buf_loop, sign-off run).

## Power and area

Supply power in normal mode, with the 20 nA input: 0.483 uW at tt (power, sign-off run; 383 nA of supply current:
the buffer 282 nA, the rest the bias and the tails). Area: ota 116.3 x 15.0 um, 1748 um2 (two instances, g1 and
g2), ota_d 204.2 x 17.3 um, 3527 um2 (the drawn cells' bounding boxes, build/gds of commit 587eee9), bias 32782 um2,
buf 1392 um2 (signoff's figures in the CI run of commit 01f1d24), tmsw 31 um2 (signoff run signoff/tmsw.toml,
commit 095297f), 41 228 um2 of cells in all; the capacitors about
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
| model's notch centre against the transistors', mid code (model_notch_centre_match) | +-2 % | +0.162 % (60.64 / 60.54 Hz) | +0.029 % (55.92 / 55.90 Hz) | +0.278 % (65.72 / 65.54 Hz) |
| THD, 50 mV pk-pk at 10 Hz, model, its trimmed code (thd_10hz_50mvpp, stretch) | <= 1 % | 0.402 % (code 16) | 0.483 % (code 22) | 0.273 % (code 11) |
| 500 model samples trimmed as trim_ac trims, share at 20 dB or more (model_yield_500, stretch) | 100 % | 100 % (least 20.94 dB; codes 13 to 20) | 100 % (least 21.08 dB; codes 18 to 26) | 100 % (least 20.60 dB; codes 8 to 14) |

From the sign-off run, with the thick-oxide mirrors' blocks. The model's 500 samples reach lower than the
transistors' (least 20.94 / 21.08 / 20.60 dB against 21.34 / 22.60 / 21.86 dB over the transistors' 30 / 10 / 10 in
the same run); their codes now leave 11 / 5 / 8 codes at the range's ends (3 samples reached code 31 at slow_cold
with the stacks). The model's sigma(f_pole) at mid code is 1.35 / 1.75 / 1.59 % (3.2 / 3.9 / 2.7 % with the stacks).
model_match's and model_thd's model instances are fed through 100 kohm as the transistors are; model_yield's share
ideal sources (benches/model_yield.py).

## Not covered

Said plainly, each with where it stands:
- **Missed rows** (signoff/pending, each with its figures and cause): the trim DAC's major carry at fast_hot
  (trim_step_major_carry, 1.47 to 1.50 % against at least 1.487 %, on its limit within the operating point's
  precision).
- **Missed targets of the design review and budget lines** (signoff/pending): R3 (Q within 1.3 to 1.7) and R1 where
  make mismatch shows it ("Trim under mismatch"); F5's +-0.1 dB common gain at fast_hot by 0.003 dB; the budget lines
  for ota's gain and every Vds at fast_hot, ota's and ota_d's mirror ratio error (sigma(eps)), ota_d's mirror node,
  the bias's supply, copies and DNL, and the buffer's supply at fast_hot. The rows they protect hold.
- **Not run or not modelled:** the model has no noise, no mirror excess phase and a linear buffer, and no row runs it
  in test mode; its yield's 16000 instances share ideal sources. The power-up transient and the buffer's noise were
  last recorded on the schematic with the stacked mirrors (make records); the PTAT input's range that the trim
  absorbs and the shorter acquisition windows are records, not rows, nominal runs only, no mismatch samples, with the
  stacked mirrors (docs/review.md, "PTAT input range and ADC acquisition window (records)"). ota_d's test-mode
  operating point alone is a record (docs/failures.md, entry 38).
- **Not drawn:** the top level (C1, C2, Cc, the zero's capacitors and the wiring between the cells); its wire
  capacitance is an estimate from a floorplan (cells/notch.sp).
- **No logic:** the check's logic parts (self-checking bench, Icarus reset test, OpenROAD flow, logic fault) have
  nothing to judge.

## Plots

![response at tt](plots/response_tt.png)

docs/plots/response_tt.png: the response from vin to out at tt, mid code 16 and the trimmed code, from
`make` (python3 -m notch.response, on the schematic cells), run by `make plots` on commit 587eee9: pole 59.80 Hz,
notch 60.42 Hz at mid code, depth 48.4 dB, 33.2 dB at 60 Hz at the trimmed code 16.

The plots below are generated by notch/plots.py from a sign-off run's folder (`make plots RUN=build/signoff/notch
RUN_NAME="..."`); each names its run and its inputs in a footnote. These are from the sign-off run of commit 392fc72
(its build/signoff/notch, extracted cells).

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
