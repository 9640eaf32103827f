# daymark-notch: datasheet (extracted cells)

A 60 Hz power-line notch for the analog front end of an ECoG acquisition chip, on IHP SG13G2 at 1.2 V
(sg13_lv devices): a symmetric Gm-C biquad of weak-inversion five-transistor OTAs on cap_cmim integrators,
PTAT-biased, trimmed by five static pins, with a test mode in which the biquad oscillates at its pole
frequency for a tester to count. Every figure here is from a transistor-level simulation and names the run
that made it. Every leaf cell (ota, ota_d, bias, tmsw, buf) is drawn and signed off alone, and the IP's figures
are on their C-only extracted netlists, with C1, C2 and Cc from cells/notch.sp, unless a figure says otherwise. What is not met or not built stands in signoff/pending.

    H(s) = (s^2 + w0^2) / (s^2 + s g3/C2 + w0^2),  w0 = sqrt(g1 g2 / (C1 C2)),  Q = 1.5,  DC gain 0 dB

g1 = g2 = 9 nS (0.58 nA tails), g3 = 4 nS (0.25 nA), C1 = 36 pF (n1 to vcm), C2 = 16 pF (y to vin), at mid
code, tt.

## Ports

| port | dir | level | meaning |
|---|---|---|---|
| vin | in | 0.4 V DC, up to 50 mV pk-pk | instrumentation-amplifier output; drives C2 (16 pF) and g1's gate |
| vcm | in | 0.4 V, within 20 mV of vin's DC | the front end's signal ground; returns C1 (under 1 nA at 60 Hz) and feeds gates |
| ibias | in | 20 nA PTAT, sourced into the pin; the pin sits at 0.4 to 0.7 V (a cascode over a diode) | bias input; all bias of the IP comes from it |
| t4..t0 | in | static 0 / vdd | trim code, t4 = MSB; mid code 16 = nominal |
| tm | in | 0 / vdd; edges of 10 us as simulated | 1 = test mode |
| out | out | 0.4 V DC | drives the ADC input: 2 pF, sampled at 1 kS/s |
| vdd, vss | supply | 1.08 to 1.32 V, 0 V | |

Subcircuit: `.subckt notch vin vcm ibias t0 t1 t2 t3 t4 tm out vdd vss` (cells/notch.sp).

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

The sign-off run: `signoff run signoff/notch.toml` inside CI on a clean clone of commit ad3746d, 2026-12-26, 04:38
to 05:35 UTC (SIGNOFF OPEN; every row and its samples in README.md, "Results"); its figures are those of the CI run
of commit 5bc088a, the first with tmsw drawn, but for the count's corner rows, complete here. Samples: 30 at tt and
10 at slow_cold and at fast_hot for the trimmed response and the offset; 10 at each corner for the 50 mV tone and
for the test-mode entry at vin = vcm; 8 at tt and 10 at each other corner for the entry with vin 20 mV from vcm.
The count at vin = vcm ran 30 samples a corner once more (the count samples run, commit eba0ae8; docs/review.md,
"The sampled tone and count rows (D1, D2)"); make mismatch ran 30 of the trimmed response, offset and vin-20 mV entry at
every corner at commit 562d544 (docs/review.md, "make mismatch on the extracted cells", tmsw then schematic).

Main figures, sign-off run (nominal at each corner unless samples are named):

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| untrimmed notch centre, mid code | 54 to 66 Hz (tt) | 60.58 Hz | 55.91 Hz (make crossings, commit b0fe6ee) | 65.60 Hz (extracted run of docs/review.md, commit 0864c94, tmsw schematic) |
| untrimmed depth, mid code | >= 40 dB (stretch, tt) | 49.1 dB | | |
| attenuation at 60 Hz after trim, nominal | >= 20 dB | 30.8 dB | 43.3 dB | 27.6 dB |
| the same, worst sample (30 / 10 / 10) | >= 20 dB | 25.3 dB | 25.4 dB | 25.5 dB |
| gain at 20 / 200 Hz after trim, nominal | +-1 dB | -0.25 / -0.26 dB | -0.25 / -0.25 dB | -0.24 / -0.28 dB |
| output offset, samples (30 / 10 / 10) | +-15 mV | -8.6 to +6.7 mV | -9.3 to +1.9 mV | -8.7 to +1.4 mV |
| output noise 0.5 to 500 Hz | <= 200 uV rms | 67.6 | 63.6 | 75.2 |
| test-mode error, nominal | +-0.5 % | -0.417 % | **-0.508 %** | -0.220 % |
| test-mode error at vin = vcm, 10 samples | +-0.5 % | **-0.531** to +0.203 % | **-0.614** to +0.456 % | -0.272 to +0.261 % |
| test-mode error, vin 20 mV from vcm, samples (8 / 10 / 10) | +-0.5 % | **-0.535** to +0.197 % | **-0.618** to +0.458 % | -0.277 to +0.312 % |
| test-mode swing at the window's end, every entry above | <= 30 mV pk-pk | 14.4 to 24.8 mV | 13.4 to 27.9 mV | 7.7 to 13.8 mV |
| 50 mV pk-pk tone at 60 Hz, trimmed, nominal | >= 20 dB (project row) | 20.5 dB | 21.2 dB | 23.7 dB |
| the same, 10 samples | >= 20 dB (project row) | **18.6** to 25.1 dB | **16.7** to 23.1 dB | 21.4 to 26.2 dB |
| supply power, normal mode | <= 0.8 uW (tt) | 0.483 uW | | |
| buffer phase margin into 2 pF | >= 45 deg | 71.9 | 74.1 | 70.7 |

Figures in bold miss their limit; each stands in signoff/pending with its cause. The test-mode count misses the
locked +-0.5 % at slow_cold nominal since tmsw is drawn (-0.508 %; -0.492 % with tmsw schematic: docs/failures.md,
entry 34) and in some samples at tt and slow_cold. Under mismatch its cause (entry 24): the count follows the
normal-mode pole at the nulled vin, and that pole moves from its value at vin = vcm with g3's and g1's offsets (-0.25
to +0.58 % in the six samples run there). The 50 mV tone misses 20 dB in 2 of 10 tt samples and 6 of 10 slow_cold
samples: the tone compresses g1 and g2 and moves the notch down with its amplitude, and a sample whose trimmed pole
sits low at a high Q misses (architecture.md, "The tone at the rated input"). The fixes of both (thick-oxide mirrors,
the zero placed above the pole) change the circuit and are the next step of architecture.md, "Build order".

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
3. Binary search of the five bits from the MSB: at each trial code, settle in normal mode, then raise tm
   and step vin by 1 mV at the same instant; count five periods from the first swing above 5 mV pk-pk, on
   crossings of the settled pre-step output plus 1 mV, rising and falling edges counted apart and
   averaged. Above 60 Hz clears the bit. After every count the tester lowers tm again.
4. Keep the nearer to 60 Hz of the final code and its upper neighbour.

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

## Not covered

- The Verilog-A model and its rows (notch centre match, THD, yield) and the second circuit fault: not built
  (issue 7).
- The test-mode count under mismatch misses +-0.5 % in some tt and slow_cold samples (signoff/pending; docs/failures.md,
  entries 24 to 28, with the changes tried).
- The PTAT input's error that the trim absorbs and the shorter acquisition windows: nominal runs only, no mismatch
  samples (docs/review.md, "PTAT input range and ADC acquisition window (records)").
- Design-review R1 and R3 targets (pole spread at mid code, Q within 1.3 to 1.7 in every sample): missed; the
  trimmed attenuation they protect holds (signoff/pending).
- The power-up transient, vcm_ac (F5) and the buffer's noise were last recorded on the schematic (make records);
  the top's capacitors are not drawn; no top-level layout.

## Plots

![response at tt](plots/response_tt.png)

docs/plots/response_tt.png: the response from vin to out at tt, mid code 16 and the trimmed code, from
`make` (python3 -m notch.response, on the schematic cells), 2026-12-25, commit c15afaa's circuit: notch 60.46 Hz at mid code, depth
49.6 dB, 32.7 dB at 60 Hz at the trimmed code 16. The plot is generated; `make plots` refreshes it.

The plots below are generated by notch/plots.py from a sign-off run's folder (`make plots RUN=build/signoff/notch
RUN_NAME="..."`); each names its run and its inputs in a footnote. These are from the CI run of commit f7b5b3b (its
build/signoff/notch, extracted cells).

![response at the corners](plots/response_corners.png)

docs/plots/response_corners.png: |H| at the trimmed code (trim_ac, the code of the row's figure) at each corner, and at
mid code 16 (notch_ac) at tt; signoff runs notch_ac at tt only, where its rows are, and the plot says so.

![trimmed attenuation under mismatch](plots/atten_samples.png)

docs/plots/atten_samples.png: the trimmed 60 Hz attenuation of every mismatch sample (rows attenuation_60hz_trimmed and
attenuation_60hz_trimmed_corners) against 20 dB. The model's 500 samples go beside them once a run holds
model_yield/CORNER/model_yield_samples.csv; this run does not, and the plot says so.

![test-mode record](plots/testmode_record.png)

docs/plots/testmode_record.png: the counted test-mode entry at tt, with the count window that the tester's counter
(notch/tester.py, count_frequency) finds in it.

![output noise](plots/noise_density.png)

docs/plots/noise_density.png: the output noise at each corner. benches/noise.py writes the density
(noise_codeN_onoise.txt) in runs made after this plot was added; this run has only the integrated figures, which the
plot shows. The density plot needs a sign-off run made since.

![untrimmed offset under mismatch](plots/offset_spread.png)

docs/plots/offset_spread.png: the untrimmed output offset of every sample (rows offset_untrimmed and
offset_untrimmed_corners) against +-15 mV.

![ota](plots/layout_ota.png) ![ota_d](plots/layout_ota_d.png) ![bias](plots/layout_bias.png) ![buf](plots/layout_buf.png)

docs/plots/layout_CELL.png: the drawn cells (layout/draw.py), rendered by KLayout (layout/plot.py, `make layout`).
