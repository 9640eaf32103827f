# daymark-notch: datasheet (schematic, three cells drawn)

A 60 Hz power-line notch for the analog front end of an ECoG acquisition chip, on IHP SG13G2 at 1.2 V
(sg13_lv devices): a symmetric Gm-C biquad of weak-inversion five-transistor OTAs on cap_cmim integrators,
PTAT-biased, trimmed by five static pins, with a test mode in which the biquad oscillates at its pole
frequency for a tester to count. Every figure here is from a transistor-level simulation of the schematic
and names the run that made it. ota, ota_d and buf are drawn and signed off alone; bias is not drawn, and
no figure here is on extracted cells yet. What is not met or not built stands in signoff/pending.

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

The specification's rows and the project's own, with the sign-off run's figures: README.md, "Results" (the sign-off run inside CI on a clean clone of commit 7640550, 2026-12-25; schematic). Samples: 30 at tt, 10 at slow_cold and at fast_hot for the trimmed response and the offset; 8 at tt and 10 at each other corner for the test-mode entry with vin 20 mV from vcm; make mismatch ran 30 at every corner (docs/review.md).

Main figures, sign-off run (nominal at each corner unless samples are named):

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| untrimmed notch centre, mid code | 54 to 66 Hz (tt) | 60.41 Hz | 55.76 Hz (signoff sim notch_ac, commit e71745f) | 65.82 Hz (the same run) |
| untrimmed depth, mid code | >= 40 dB (stretch, tt) | 49.6 dB | | |
| attenuation at 60 Hz after trim, nominal | >= 20 dB | 32.5 dB | 28.3 dB | 46.5 dB |
| the same, worst of 30 samples (make mismatch) | >= 20 dB | 26.6 dB | 27.2 dB | 25.6 dB |
| gain at 20 / 200 Hz after trim | +-1 dB | -0.25 / -0.24 dB | -0.26 / -0.24 dB | -0.24 / -0.25 dB |
| output offset, 30 samples (make mismatch) | +-15 mV | -4.8 to +4.9 mV | -5.0 to +5.4 mV | -5.1 to +4.7 mV |
| output noise 0.5 to 500 Hz | <= 200 uV rms | 67.6 | 63.7 | 75.4 |
| test-mode error | +-0.5 % | -0.46 % | run stopped (pending) | -0.12 % |
| supply power, normal mode | <= 0.8 uW (tt) | 0.483 uW | | |
| buffer phase margin into 2 pF | >= 45 deg | 70.7 | 73.1 | 69.4 |

## Trim

Code c on t4..t0 scales the tails of g1, g2 and g3 by (48 + c)/64: about -25 % to +23 % in steps of
1/(48 + c), 1.3 % to 2.1 %. The pole frequency rises with code. The untrimmed pole at mid code and the codes
found: 60.3 Hz at tt (codes 15 and 16), 55.8 Hz at slow_cold (21 and 22) and 65.8 Hz at fast_hot (10) (notch_ac and trim_ac, sign-off run). Under 30 mismatch samples at each corner (make mismatch) the codes found span 11 to 21 (tt),
16 to 28 (slow_cold) and 7 to 14 (fast_hot): at least 3 codes are left at either end in every sample.
The trim DAC steers each bit's units either into the sum or to vss, so no node floats; its steps at the
major carry (code 15 to 16) are 1.60 / 1.54 / 1.50 % at tt / slow_cold / fast_hot, and 1.53 / 1.56 / 1.51 % from code 16 to 17 against 1/63 = 1.587 % (tails bench, sign-off run).

**The tester's procedure** (notch/tester.py, `trim_procedure`):
1. Settle the part in normal mode at mid code, with vin and vcm at their levels.
2. Kick null (`null_kick`): raise tm alone and watch out for three periods; set vin's DC so that raising tm
   alone leaves out swinging under 5 mV pk-pk (first entry at the present DC, the second 5 mV against the
   kick's sign, then secant steps; at most five entries). Without it, g3's offset or a vin - vcm difference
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
frequency, growing about 1.3 times a period. The count over five periods reads 0.46 % (tt) and 0.12 % (fast_hot) below the AC pole frequency (testmode, sign-off run); at slow_cold the run stopped at the tm edge (docs/failures.md, entry 20; signoff/pending). g3's tail in test mode is 0.1247 of its normal-mode current (F7). The tm edge as simulated: a 10 us ramp through the
tester's driver, 1 Mohm into 20 pF. Leaving test mode: at tt the output is back within 1 mV of its normal-mode level 16.2 ms after tm falls (testmode_exit, sign-off run); the slow_cold run stopped at the edge.

## Drift once trimmed, supply rejection, input range

- Trimmed once at tt, 1.2 V, 27 C, then the code held (trim_pvt, sign-off run): the 60 Hz attenuation stays 28.2 dB or more at 1.08 and 1.32 V (27 C) and at 0 and 70 C (1.2 V), tt process; the notch moves -0.19 % / +0.16 % with the supply's ends and +0.48 % / -0.54 % with the temperature's.
- Supply rejection, vdd to out, trimmed code (psrr, sign-off run): 73.3 / 82.1 / 52.7 dB at 60 Hz, 86.3 / 101.1 / 65.3 dB at 20 Hz and 83.0 / 85.5 / 66.0 dB at 200 Hz (tt / slow_cold / fast_hot).
- vin's DC within 20 mV of vcm (port condition): trimmed at vin = vcm, the 60 Hz attenuation with vin's DC at
  vcm + 20 mV and vcm - 20 mV (vin_offset, sign-off run): 25.0 dB or more at tt, 27.8 dB at slow_cold, 35.3 dB at fast_hot; the pole moves -0.6 to -1.2 % and Q +5.6 to +11.9 % (g2 and g3 are not linearised; 20 mV is the stated range).
- Signal: up to 50 mV pk-pk. A 60 Hz tone at the trimmed code (tone bench, sign-off run): 31.2 / 28.1 / 19.9 dB at 5 / 20 / 50 mV pk-pk at tt, 42.2 / 33.2 / 20.4 dB at slow_cold, 48.0 / 42.2 / 25.0 dB at fast_hot; at 50 mV pk-pk the project's 20 dB is missed at tt (signoff/pending): 50 mV pk-pk is the rated limit, and 20 mV pk-pk keeps 28 dB.
- The PTAT input's accuracy that the trim absorbs (a run that scales ibias until the code runs out) has not
  been run (issue 7).

## Output into the ADC

Acquisition window supported: 50 us into the ADC's 2 pF, reset to vss before each window and connected
through 1 kohm once every 1 ms. With the first-cut bias the sample at the window's end was within 1.6 uV (tt), 2.4 uV (slow_cold) and 2.3 uV
(fast_hot) of the output into a fixed 2 pF (adc_load, `signoff sim` on the buffer's branch, commit 2246eae), worst of 10 windows over one period of a 10 Hz, 50 mV pk-pk signal at mid code, against 293 uV (1 LSB
of 12 bits over 1.2 V). On the redesigned bias the slow_cold run stopped at an ibias node (signoff/pending) and the
tt and fast_hot runs had not finished when this was written. Shorter windows were not run. The buffer: stage 1 at
2 iptat, its class-A output load at 12 iptat; phase margin 70.7 / 73.1 / 69.4 deg into 2 pF (buf_loop).

## Power and area

Supply power in normal mode, with the 20 nA input: 0.483 uW at tt (power, sign-off run; 383 nA of supply current: the buffer 282 nA, the bias about 100 nA). Area: the capacitors about 0.055 mm2
(C1, C2 and Cc, cap_cmim); drawn so far ota 1672 um2, ota_d 3754 um2, buf 1392 um2 (signoff's area figures,
layout run); bias is not drawn.

## Power-up

All bias comes from ibias; no block is self-biased. With vdd, ibias and the trim pins ramping from 0 in
1 ms (powerup, CI's make records): the part comes up at every corner; out is within 1 mV of its final level 26.5 ms (tt), 20.6 ms (slow_cold) and 67.4 ms (fast_hot) after the ramp starts, and that level is the operating point's (0.08, 0.09 and -0.13 mV from vin); g1's tail ends at 584, 537 and 660 pA (a hand-started make records of commit 7640550).

## Not covered

The Verilog-A model and its rows (notch centre match, THD, yield) are not built; bias is not drawn, so no
row runs on extracted cells; the PTAT input's accuracy run; a test-mode entry with 30 samples at every corner
on the final deck (make mismatch ran with the 100 us edge); the second circuit fault. signoff/pending lists
them with the misses.

## Plots

![response at tt](plots/response_tt.png)

docs/plots/response_tt.png: the response from vin to out at tt, mid code 16 and the trimmed code, from
`make` (python3 -m notch.response), 2026-12-25, commit c15afaa's circuit: notch 60.46 Hz at mid code, depth
49.6 dB, 32.7 dB at 60 Hz at the trimmed code 16. The plot is generated; `make plots` refreshes it.

![ota](plots/layout_ota.png) ![ota_d](plots/layout_ota_d.png) ![buf](plots/layout_buf.png)

docs/plots/layout_CELL.png: the drawn cells (layout/draw.py), rendered by KLayout (layout/plot.py, `make layout`).
