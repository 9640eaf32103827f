# daymark-notch

A 60 Hz power-line notch filter IP for the analog front end of an electrocorticography (ECoG) acquisition
chip, on IHP SG13G2 at 1.2 V (sg13_lv devices). It is a symmetric Gm-C biquad notch of weak-inversion
five-transistor OTAs on cap_cmim integrators, biased from a 20 nA PTAT input and trimmed by five static
pins; a test-mode pin turns the biquad into a slow oscillator at its pole frequency, so a production tester
counts the frequency instead of sweeping it. A two-stage Miller buffer drives the ADC's 2 pF. The main
figure: at least 20 dB at 60 Hz after trim, at every corner and under mismatch.

Status: the whole circuit as transistors, its bias chain redesigned for matching and supply (issue 6, Part
A; design-review.md, "Review of the first cut"), every sampled row run at every corner. ota (g1, g2), ota_d
(g3), bias and buf are drawn with gdstk (layout/draw.py), each signed off alone (signoff/ota.toml, ota_d.toml,
bias.toml, buf.toml: SIGNOFF PASS), and every row of signoff/notch.toml runs on their C-only extracted
netlists (`make extract`); tmsw (ten minimum switches, optional) runs from its schematic, and C1, C2 and Cc
from cells/notch.sp. The Verilog-A model is not built. signoff/pending lists what is open.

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

    H(s) = (s^2 + w0^2) / (s^2 + s g3/C2 + w0^2),  w0 = sqrt(g1 g2 / (C1 C2)),  Q = 1.5,  DC gain 0 dB

g1 = g2 = 9 nS, g3 = 4 nS, 0.58 and 0.25 nA tails at mid code (tt). One OTA, g1, driven by (vin, y), is both the
feedback and the feedforward transconductor, so the zero sits on the pole by construction. The IP is
`.subckt notch vin vcm ibias t0 t1 t2 t3 t4 tm out vdd vss` in cells/notch.sp; its ports are those of
architecture.md, "Ports".

The drawn cells (layout/draw.py; pictures by layout/plot.py with KLayout, `make layout`): ota, ota_d, bias
(217.9 x 150.5 um: the NMOS unit arrays, vbp3's diode, the trim DAC's 143 units and its reference in one
mirror-symmetric row, vbp's and vbpb's diodes) and buf.

![ota, drawn](docs/plots/layout_ota.png)
![ota_d, drawn](docs/plots/layout_ota_d.png)
![bias, drawn](docs/plots/layout_bias.png)
![buf, drawn](docs/plots/layout_buf.png)

## Results

From the sign-off run inside CI on a clean clone of commit 7640550 (`signoff run signoff/notch.toml`, started
08:49 UTC, 2026-12-25), read from its per-run logs (build/signoff/notch/spec/BENCH/CORNER/) at 09:26 UTC, before
the run had finished and written its own table: adc_load and the tone's samples were still running then (the
tone's sampled row has since been dropped). adc_load at slow_cold stopped in a separate run of the same commit
(`signoff sim signoff/notch.toml adc_load --corner tt,slow_cold,fast_hot`, 09:14 UTC), whose tt and fast_hot
runs had not finished at 09:34 UTC. Every figure is on the schematic. Samples: 30 at tt,
10 at slow_cold and 10 at fast_hot (trim_ac, offset); 8 at tt and 10 at each other corner (testmode_vin20).
Open rows stand in signoff/pending with their reasons.

| row (signoff/notch.toml) | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| notch_centre_untrimmed (mid code) | 54 to 66 Hz, tt | 60.41 | | | met on the schematic |
| depth_untrimmed (stretch) | >= 40 dB, tt | 49.65 | | | met on the schematic |
| attenuation_60hz_trimmed and _corners (worst sample) | >= 20 dB | 26.59 (sample 19 of 30); nominal 32.50 | 27.78 (sample 7 of 10); 28.34 | 26.54 (sample 5 of 10); 46.48 | met |
| gain_20hz_trimmed and _corners | +-1 dB | -0.364 to -0.174 | -0.328 to -0.190 | -0.272 to -0.204 | met |
| gain_200hz_trimmed and _corners | +-1 dB | -0.319 to -0.183 | -0.299 to -0.191 | -0.281 to -0.223 | met |
| trim_code_margin and _corners (least) | >= 2 codes | 10 | 6 | 7 | met |
| offset_untrimmed and _corners | +-15 mV | -4.82 to +4.87 | -3.21 to +3.55 | -3.04 to +2.82 | met |
| noise_out_0p5_500hz | <= 200 uV rms | 67.6 | 63.7 | 75.4 | met on the schematic |
| testmode_frequency_error | +-0.5 % | -0.458 | run stopped | -0.125 | open (pending: testmode*) |
| testmode_swing_at_window_end | <= 30 mV pk-pk | 20.2 | run stopped | 11.6 | open (pending: testmode*) |
| testmode_error_vin20 (8 tt samples; 10 a corner) | +-0.5 % | -0.459 to +0.094 (7 of 8; sample 7 stopped) | -0.382 to +0.243 (3 of 10; 7 stopped) | -0.139 to +0.123 (6 of 10 when read) | open (pending: testmode*) |
| testmode_swing_vin20 | <= 30 mV pk-pk | 18.1 to 23.2 | 18.9 to 24.9 | 10.5 to 12.5 | open (pending: testmode*) |
| testmode_exit_level | <= 1 mV | 0.0002 | run stopped | (not read) | open (pending: testmode*) |
| power_normal_mode | <= 0.8 uW, tt | 0.483 | | | met |
| buffer_phase_margin | >= 45 deg | 70.7 | 73.1 | 69.4 | met |
| ota_vds_margin_slow_cold | >= 0 mV, slow_cold | | 124.1 | | met |
| attenuation_60hz_trimmed_once_pvt | >= 20 dB, tt | 28.17 | | | met |
| supply_rejection_60hz | >= 50 dB | 73.3 | 82.1 | 52.7 | met |
| attenuation_60hz_vin_offset | >= 20 dB | 25.00 | 27.83 | 35.29 | met |
| attenuation_60hz_tone_50mvpp | >= 20 dB | 19.86 | 20.38 | 25.03 | **missed** at tt (pending) |
| trim_step_major_carry | 1.487 to 1.687 % | 1.600 | 1.539 | 1.504 | met |
| g3_tail_ratio | 0.4167 to 0.4762 | 0.4370 | 0.4394 | 0.4320 | met |
| adc_sample_error | +-293 uV | not finished when read | run stopped (ibias stall) | not finished when read | open (pending) |
| model_notch_centre_match, thd_10hz_50mvpp, model_yield_500 | | | | | not built (pending) |

The main job at tt (`make`, 2026-12-25, commit c15afaa's circuit): notch 60.46 Hz at mid code, depth 49.6 dB,
32.7 dB at 60 Hz, -0.25 dB at 20 Hz and -0.24 dB at 200 Hz; the trimmed code is 16. docs/review.md holds the
design-review findings and review cases with their runs (R1 to R8 of the review of the first cut among them);
docs/failures.md the failures met; docs/datasheet.md the datasheet.

![response at tt](docs/plots/response_tt.png)

## Commands

The main job, the filter at the typical corner: the trimmed code from a bisection search on the AC pole frequency,
then the response from 1 Hz to 1 kHz at mid code and at the trimmed code, with its plot in
build/response_tt.png:

    make

The tests (pytest: the tester's trim procedure on synthetic records from tests/cases/, the sizing, and one
integration run of the tester's procedure on the transistor netlist at tt):

    make test

The drawn cells (gdstk, layout/draw.py) into build/gds/, and their pictures beside the block diagram,
docs/plots/layout_CELL.png, rendered by KLayout (layout/plot.py, run with $PYTHON_EXE):

    make layout

Other targets: `make tables` (gm/ID tables from ngspice sweeps of the kit's models at the three locked
corners, into build/tables/), `make size` (the sizing script's choices and predicted figures), `make
signoff` (`signoff run` on every configuration in signoff/), `make records` (the recorded benches with no
row: vcm_ac, headroom, the power-up transient and buf_noise at every corner), `make mismatch` (30 mismatch
samples of trim_ac, offset and testmode_vin20 at every corner; recorded in docs/review.md), `make plots`
(refreshes docs/plots/ from the main job).
.ci/run is the whole CI: it installs what it uses, builds the tables, runs `make test` beside `make signoff`
(the tests take one core), then `make records`, and prints signoff/pending.


## Sign-off

The project needs `signoff`, the machine's sign-off command, with ngspice and the IHP SG13G2 kit under
$PDK_ROOT. `signoff run signoff/notch.toml` runs every bench of signoff/notch.toml at the three locked
corners (tt; slow_cold: ss, 1.08 V, 0 C; fast_hot: ff, 1.32 V, 70 C) and with its mismatch samples, and
holds each figure to the specification's rows (signoff/notch.limits.toml, a locked copy). Its last line is
the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that fails stands in
signoff/pending with its figure and reason; this first cut ends OPEN.

`signoff run signoff/ota.toml` signs off the drawn ota alone (kind analog, no locked limits file): DRC with
the kit's KLayout deck, LVS against cells/ota.sp, C-only extraction, and one row on the extracted cell at the
three corners, its Gm at a 0.58 nA tail (benches/ota_gm.sp): 9.13 nS at tt, 10.05 at slow_cold, 7.96 at
fast_hot, held to 7 to 11 nS. Its planted layout fault (a mirror element left out) is caught by LVS.
`signoff run signoff/ota_d.toml` signs off the drawn ota_d the same way, its Gm at a 0.26 nA tail
(benches/ota_d_gm.sp): 3.91 nS at tt, 4.41 at slow_cold, 3.22 at fast_hot, held to 3.1 to 4.9 nS; and
`signoff run signoff/buf.toml` the drawn buf, its loop phase margin into 2 pF with a 35 x 35 um cap_cmim as
Cc (benches/buf_ol.sp): 71.9 deg at tt, 74.1 at slow_cold, 70.7 at fast_hot, held to 60 to 85 deg. These
figures are the extracted cells' (layout run of docs/review.md). `make signoff` builds the GDS first.

The check's logic parts (a self-checking bench, the Icarus reset test, the OpenROAD flow and the logic
fault) have nothing to judge here: the IP has no logic. The trim and test-mode pins are static levels that
drive switches directly; tmsw's inverter is the only gate.

CI time: not measured for this state. The last clean-clone `.ci/run` (commit 7640550, `HOME=$(mktemp -d) bash
.ci/run`, started 08:49 UTC with the sign-off's mismatch samples at every corner) had run its sign-off for more
than 35 minutes, past the 30-minute aim, when this was written; the samples of testmode_vin20 (28 transients
of about 5 core-minutes each) and of trim_ac (50) take most of it. The first cut's CI took 26 minutes.

## Layout of the project

| path | what |
|---|---|
| cells/ | one block a file: ota (g1, g2), ota_d (g3), bias, tmsw, buf, and notch (the top, with C1, C2, Cc) |
| benches/ | plain ngspice decks, and command benches where a trim search is needed |
| signoff/ | notch.toml (benches, cells, the project's own rows), notch.limits.toml (locked), ota.toml, ota_d.toml, buf.toml (the drawn cells alone), pending |
| notch/ | Python: ngspice runs, the AC biquad fit, the AC trim search, the tester's procedure, the main job |
| sizing/ | gm/ID tables and the sizing script |
| tests/ | pytest; tests/cases/ holds the synthetic records the project writes |
| layout/ | draw.py (gdstk: one function a drawn cell: ota, ota_d, buf), plot.py (the layouts' pictures, KLayout) |
| docs/ | review.md (design-review findings and review cases, with their runs), failures.md, datasheet.md, plots/ |
