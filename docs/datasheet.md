# daymark-notch: datasheet (first cut, schematic)

A 60 Hz power-line notch for the analog front end of an ECoG acquisition chip, on IHP SG13G2 at 1.2 V
(sg13_lv devices): a symmetric Gm-C biquad of weak-inversion five-transistor OTAs on cap_cmim integrators,
PTAT-biased, trimmed by five static pins, with a test mode in which the biquad oscillates at its pole
frequency for a tester to count. Every figure here is from a transistor-level simulation of the
schematic (nothing is drawn or extracted yet) and names the run that made it; what is not met or not
built stands in signoff/pending.

    H(s) = (s^2 + w0^2) / (s^2 + s g3/C2 + w0^2),  w0 = sqrt(g1 g2 / (C1 C2)),  Q = 1.5,  DC gain 0 dB

g1 = g2 = 9 nS (0.54 nA tails), g3 = 4 nS, C1 = 36 pF (n1 to vcm), C2 = 16 pF (y to vin), at mid code, tt.

## Ports

| port | dir | level | meaning |
|---|---|---|---|
| vin | in | 0.4 V DC, up to 50 mV pk-pk | instrumentation-amplifier output; drives C2 (16 pF) and g1's gate |
| vcm | in | 0.4 V, within 20 mV of vin's DC | the front end's signal ground; returns C1 (under 1 nA at 60 Hz) and feeds gates |
| ibias | in | 20 nA PTAT, sourced into the pin | bias input; all bias of the IP comes from it |
| t4..t0 | in | static 0 / vdd | trim code, t4 = MSB; mid code 16 = nominal |
| tm | in | static 0 / vdd | 1 = test mode |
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
| load at out | | 2 pF | |

Corners simulated: tt (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, capacitors and resistors wcs),
fast_hot (ff, 1.32 V, 70 C, bcs).

## Results

Sign-off run of 2026-12-25, 00:14 UTC (`signoff run signoff/notch.toml`), schematic. Worst over the
corners tt, slow_cold and fast_hot; "30 samples" is the worst of 30 mismatch samples at tt.

| figure | condition | limit | result | where |
|---|---|---|---|---|
| untrimmed notch centre | mid code 16 | 54 to 66 Hz | 60.02 Hz | tt |
| untrimmed depth | mid code 16 | >= 40 dB (stretch) | 46.4 dB | tt |
| attenuation at 60 Hz after trim | code from the AC pole, +-0.5% the unfavourable way | >= 20 dB | 24.9 dB (30 samples); nominal 26.9 / 36.3 / 42.3 dB | tt sample 13 |
| gain at 20 Hz after trim | relative to DC | +-1 dB | -0.25 to -0.28 dB | fast_hot |
| gain at 200 Hz after trim | relative to DC | +-1 dB | -0.28 to -0.30 dB | fast_hot |
| output offset, untrimmed | out - vin, mid code | +-15 mV | -4.3 to +7.9 mV (30 samples); nominal 0.04 / 0.07 / -0.28 mV | tt sample 14 |
| output noise | 0.5 to 500 Hz, trimmed | <= 200 uV rms | 63.8 to 73.5 uV rms | fast_hot |
| test-mode frequency error | five periods, against the AC pole | +-0.5% | -0.36 to -0.39% | slow_cold |
| test-mode swing at the window's end | | <= 30 mV pk-pk | 21.8 to 26.9 mV | fast_hot |
| test-mode error, vin 20 mV above vcm, after the kick null | 8 samples | +-0.5% | -0.42 to +0.17% | tt sample 3 |
| test-mode swing, the same | 8 samples | <= 30 mV pk-pk | 17.7 to 25.0 mV | tt sample 2 |
| attenuation of a 50 mV pk-pk 60 Hz tone | trimmed, transient | >= 20 dB (project) | 21.3 to 25.0 dB | slow_cold |
| supply power, normal mode | with the 20 nA input | <= 0.8 uW | 0.308 uW | tt |
| buffer phase margin | into 2 pF, the shipped Cc | >= 45 deg | 64.5 to 69.1 deg | fast_hot |
| least OTA Vds margin over 4 U_T + 50 mV | settled | >= 0 at slow_cold | 134.7 mV (slow_cold); 97.1 mV tt, 5.9 mV fast_hot (records) | slow_cold |
| model's notch centre against the transistors' | | +-2% | not built | |

Recorded, no limit (`make records`, 2026-12-25): the buffer alone in unity gain, noise 19.5 to 20.5 uV rms
(0.5 to 500 Hz) and offset -0.035 to -0.005 mV; a source common to vin and vcm reaches out at -0.18 to
+0.005 dB over 0.5 to 500 Hz (design-review F5 asks +-0.1 dB: missed, signoff/pending).

## Trim

Code c on t4..t0 scales the tails of g1, g2 and g3 by (48 + c)/64: about -25% to +23% in steps of
1/(48 + c), 1.3% to 2.1%. The pole frequency rises with code. Codes found (trim_ac, sign-off run): 16
and 17 at tt, 29 at slow_cold, 4 at fast_hot; the untrimmed pole at mid code is 59.7, 50.4 and 72.3 Hz. At slow_cold two codes are left above the one found.

**The tester's procedure** (notch/tester.py, `trim_procedure`):
1. Settle the part in normal mode at mid code, with vin and vcm at their levels.
2. Kick null (`null_kick`): raise tm alone and watch out for three periods; set vin's DC so that raising tm
   alone leaves out swinging under 5 mV pk-pk (first entry at the present DC, the second 5 mV against the
   kick's sign, then secant steps; at most five entries). Without it, g3's offset or a vin - vcm difference
   starts the oscillation at a large swing, and the count is taken on a compressed swing and reads low.
3. Binary search of the five bits from the MSB: at each trial code, settle in normal mode, then raise tm
   and step vin by 1 mV at the same instant; count five periods from the first swing above 5 mV pk-pk, on
   crossings of the settled pre-step output plus 1 mV, rising and falling edges counted apart and
   averaged. Above 60 Hz clears the bit.
4. Keep the nearer to 60 Hz of the final code and its upper neighbour.

The procedure refuses, with an error naming the code and what was seen, an oscillation that never
starts, a count that does not complete within the record, a frequency that is not monotonic in code, a
target outside the trim range, and a kick that cannot be nulled.

## Test mode

tm = 1 reverses g3's inputs (tmsw) and cuts g3's tail to 1/8 (bias, switched at the 10 nA level): the
biquad is negatively damped and oscillates at its pole frequency, growing about 1.3 times a period. The
count over five periods reads 0.36 to 0.39% below the AC pole frequency at the three corners (sign-off
run), with the swing at the window's end 21.8 to 26.9 mV pk-pk. g3's tail in test mode is 0.125 to 0.128
of its normal-mode current. The tm edge as simulated: a 100 us ramp through 1 Mohm into 20 pF.

## Input range

- vin's DC within 20 mV of vcm (port condition). With vin starting 20 mV above vcm and the tester's kick
  null, the count holds its limits (8 samples, above).
- Signal: up to 50 mV pk-pk. A 60 Hz tone at the trimmed code is attenuated by 46.3 / 36.8 / 21.5 dB at
  5 / 20 / 50 mV pk-pk at tt; 36.9 / 45.3 / 21.3 dB at slow_cold; 42.7 / 50.3 / 25.0 dB at fast_hot (tone
  bench, sign-off run). The attenuation moves with the tone's amplitude (design-review F8 puts it down to the OTAs' tanh
  compression, which moves the notch); 50 mV pk-pk is the rated limit.
- Not yet run: the AC response with vin 20 mV from vcm (design-review F8; signoff/pending).

## Output into the ADC

Acquisition window supported: 50 us into the ADC's 2 pF, reset to vss before each window and connected
through 1 kohm once every 1 ms. At the window's end the sample is within 1.6 uV (tt), 2.4 uV (slow_cold)
and 2.3 uV (fast_hot) of the output into a fixed 2 pF, worst of 10 windows over one period of a 10 Hz,
50 mV pk-pk signal at mid code, against 293 uV (1 LSB of 12 bits over 1.2 V) (adc_load bench,
`signoff sim signoff/notch.toml adc_load buf_loop buf_noise offset power --corner C -j 2` for C = tt,
slow_cold, fast_hot, 2026-12-25, schematic). Shorter windows were not run.

## Power-up

All bias comes from ibias; no block is self-biased. With vdd, ibias and the trim pins ramping from 0 in
1 ms (powerup bench, `signoff sim signoff/notch.toml powerup --corner tt,slow_cold,fast_hot`,
2026-12-25), the part comes up at every corner: g1's tail is 546 pA at tt, 463 pA at slow_cold and 667 pA
at fast_hot at 300 ms, and out is within 1 mV of its final level 27 to 61 ms after the ramp starts. Open:
that final level is 4.1 mV (tt) and 5.9 mV (slow_cold) from the operating point's (docs/failures.md,
entry 10).

## Plots

![response at tt](plots/response_tt.png)

docs/plots/response_tt.png: the response from vin to out at tt, mid code 16 and the trimmed code, from
`make` (python3 -m notch.response), 2026-12-25. The plot is generated; `make plots` refreshes it.
