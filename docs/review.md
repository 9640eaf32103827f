# daymark-notch: design-review findings and review cases, with their runs

Each finding of design-review.md (F1 to F10, R1 to R8 of its review of the first cut, and D1 to D9 of its review of
the drawn core) and each case of the second review of the plan, with the test or run that shows it closed, its result,
and the run that made the result. doc/design_review.rst is the short table of the same findings (case, severity,
fix, test or run). Since issue 12 every leaf cell (ota, ota_d, bias, tmsw, buf) is drawn, and the IP's rows run on
their C-only extracted netlists (`make extract`) with C1, C2 and Cc from cells/notch.sp; from commit 0864c94 to
then, tmsw ran from its schematic; figures of earlier runs are on the schematic and say so.

The first part, "Thick-oxide mirrors, the zero's place and real sources (issue 13)", holds the runs of the thick-oxide
mirrors, the zero's capacitor, the wiring and the sources; "The Verilog-A model (issue 7)" the model's runs; "The drawn core's review (issue 12)" that
issue's runs; "The redesign (issue 6)" the runs
before it, newest first. The parts after them are the record of the first cut (commit 6c760aa and before), kept as
they were: their figures are that circuit's. "Corner crossings (design-review D9)" and "PTAT input range and ADC
acquisition window (records)" close the file.

# Thick-oxide mirrors, the zero's place and real sources (issue 13)

Runs named in this part (2026-12-26, extracted cells unless said):
- **CI run of 5363954**: `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone with ../shared beside it, 13:40 to
  14:26 UTC: the thick-oxide mirrors drawn, the wiring, the sources and the zero's capacitor at 0.20 pF on y. bias
  and buf SIGNOFF PASS; notch SIGNOFF FAIL on the count at slow_cold under samples and on pending rows that it met,
  both circuit faults caught; make signoff then stopped, so ota, ota_d and tmsw did not run in it; 194 tests
  passed; 46 minutes.
- **Cell runs**: `signoff run signoff/ota.toml` and `signoff run signoff/ota_d.toml` on the drawn cells of commit
  1892f50 (the layout's branch, merged), after `make extract`: both SIGNOFF PASS, the layout fault caught.
- **Sign-off run of 392fc72**: `signoff run signoff/notch.toml` in the project tree after `make extract`, 14:52 to
  15:30 UTC: 0.050 pF of the zero's capacitor moved onto g3n, each folder's operating points from its settled levels.
  The README's and the datasheet's tables and plots come from it.
- **Records of 587eee9**: `signoff sim signoff/notch.toml vcm_ac headroom --corner tt,slow_cold,fast_hot --samples 0
  --out build/records13`.
- **make mismatch of 587eee9**: 30 samples of trim_ac, offset, testmode, testmode_vin20 and tone at every corner
  (build/mismatch).
- Hand runs of `signoff sim` on copies of the project, named where used.

## The mirrors alone (D3, V5)

| Finding | Result | Run |
|---|---|---|
| D3: one sg13_hv_nmos a side | ota: W 3.2 L 12.6 (40 um2), ota_d: W 1.2 L 4.8 (5.8 um2); each drawn as two fingers a side in a cross-coupled quad under ThickGateOx, dummies at the ends (layout/draw.py, mirror()). No stack is left in ota or ota_d | cells/ota.sp, cells/ota_d.sp |
| D3: each cell alone with the real bias (the gate) | bench cell_op: the bias cell at mid code and one OTA as a follower at vcm. Normal mode: ota and ota_d converged from the nodeset and from ngspice's own start at every corner, on the schematic and on the extracted cells; the diode's Vgs 0.384 / 0.468 / 0.270 V (ota) and 0.371 / 0.458 / 0.251 V (ota_d), tt / slow_cold / fast_hot. Test mode (ota_d at its 31 pA tail), a record: no option set converged from both starts on both netlists (docs/failures.md, entry 38) | CI run of 5363954; sign-off run of 392fc72 (rows ota_converges_*, ota_d_converges_*) |
| D3: the cells signed off alone | ota: SIGNOFF PASS, ota_gm 9.13 / 10.05 / 7.96 nS (7 to 11); ota_d: SIGNOFF PASS, 3.90 / 4.40 / 3.23 nS (3.1 to 4.9). Mirror node on the extracted cells: ota 122 / 119 / 127 fF (budget 150), ota_d 23.7 / 23.3 / 24.6 fF (budget 20: budget:ota_d_mirror_node) | cell runs; the mirror nodes from 1/Z of d1 at 10 Hz in each cell's own bench, by hand |
| D3: the layout fault | ThickGateOx left off one finger of ota's mirror: DRC passes, Magic extracts an sg13_lv_nmos, LVS catches it ("sg13_lv_nmos: 1 in the layout, 0 in the schematic") | signoff/ota.toml's fault check, cell runs |
| V5: the tables | sg13_hv_nmos gm/ID tables at the three corners beside the sg13_lv ones, with the gate-to-bulk overlap that the model's reported Cgg leaves out measured by one AC run a corner (1.2 fF for W 1.2 L 4.8) | make tables; tests/test_sizing.py |

## The budget lines (V2, V3, V4)

From make size (commit 587eee9), tt / slow_cold / fast_hot:

| line | figure | verdict |
|---|---|---|
| ota sigma(eps) <= 3.5 % (V2) | 4.39 / 4.84 / 3.79 %; 400 mirror samples at tt gave 4.33 % | missed: budget:ota_mirror_sigma_eps (docs/failures.md, entry 39) |
| ota mirror pole >= 10 kHz | 11.7 / 12.2 / 10.6 kHz | met |
| ota sigma(Vos) <= 1.5 mV (V3) | 1.44 mV at each corner (2.34 to 2.55 mV with the stacks) | met; budget:ota_sigma_vos removed |
| ota gain >= 56 dB (V4) | 65.4 / 68.5 / 47.4 dB | missed at fast_hot: budget:ota_gain_fast_hot |
| every Vds >= 4 U_T + 50 mV (V4) | least margin at fast_hot: g1 and g2 -19.5 mV, g3 -51.1 mV (headroom bench); +88 / +102 mV (g1) and +62 / +88 mV (g3) at tt / slow_cold | missed at fast_hot: budget:ota_vds_fast_hot |
| ota_d sigma(eps) about 8.5 % | 11.70 / 12.92 / 10.07 % | missed: budget:ota_d_mirror_sigma_eps |
| ota_d off current <= 10 % of the 15 pA branch | 2.6 % at fast_hot | met |

The headroom figures are the records of 587eee9; make size predicted -20 and -52 mV.

## Wiring and sources (D6)

cells/notch.sp carries the estimated wiring: n1 25 fF, y 35 fF, vbp 22 fF, vbp3 24 fF, vbpb 30 fF, cc 15 fF, out 12 fF,
g3p and g3n 3 fF each, from a floorplan whose run lengths stand beside each capacitor (Metal3 at 0.1 fF/um). vin and
vcm come each through 100 kohm in notch/fixture.py and every bench deck; the datasheet's port table states 100 kohm
as the largest source impedance supported. The model's block runs carry the same wiring (notch.model.wiring_lines),
and model_match's and model_thd's instances each their own 100 kohm; model_yield's 16000 instances share ideal
sources (docs/failures.md, entry 45). Every row of the sign-off run of 392fc72 ran with them. With them and the
thick-oxide mirrors but no zero's capacitor, y's gates and wiring put the zero 0.50 % above the pole (trim_ac at tt,
hand run) and the rated tone read 20.36 dB nominal at tt (docs/failures.md, entry 42).

## The tone and the zero's place (D1, V1)

| Finding | Result | Run |
|---|---|---|
| V1: five-transistor OTAs | ota and ota_d are 5T; no doublet | cells/ota.sp, cells/ota_d.sp |
| D1: the zero's capacitor | 0.20 pF from y to vcm: 0.150 pF on y (xcz) and 0.050 pF on g3n (xcx), one 0.20 pF on y in normal mode. The split f_zero / f_pole at tt: +1.11 % (60.530 / 59.864 Hz), within F4's 1.2 %. Chosen between 0.18 pF (+1.05 %; trim_ac worst of 10 at tt 23.43 dB, tone 21.36 dB) and 0.25 pF (+1.26 %; 20.88 and 22.29 dB) | hand runs of tone and trim_ac with 10 tt samples (docs/failures.md, entry 43); sign-off run of 392fc72 |
| D1: the tone under mismatch | Nominal 25.70 / 21.18 / 33.62 dB. 10 samples: tt 22.29 to 28.35 dB, slow_cold 20.27 to 25.17 dB, fast_hot 25.52 to 35.20 dB: met at every corner (with the stacks: 18.59 dB least at tt, 16.65 dB at slow_cold). The 5 and 20 mV records at tt: 31.247 and 36.415 dB | sign-off run of 392fc72 |
| D1: the tone's step | The 50 mV attenuation at tt: 25.726 dB (10 us), 25.698 (20 us, the bench's), 25.487 (50 us), 25.538 (100 us) | hand runs (docs/failures.md, entry 45) |
| D1: the small-signal rows with the zero above the pole | trim_ac: 30 tt samples 21.34 to 31.15 dB; slow_cold 22.60 to 29.62; fast_hot 21.86 to 29.22 (10 each); nominal 31.07 / 26.56 / 27.95 dB. Q at the trimmed code: tt 1.33 to 1.84, slow_cold 1.41 to 1.79, fast_hot 1.47 to 1.76 (1.23 to 1.99 with the stacks) | sign-off run of 392fc72 |

## The count (D2)

| Finding | Result | Run |
|---|---|---|
| D2: the nominal count, zero's capacitor all on y | -0.427 / -0.445 / -0.187 %: within the locked 0.5 %, not within the issue's 0.4 % at tt and slow_cold; under samples slow_cold -0.547 % (vin at vcm) and -0.551 % (vin 20 mV from vcm), 3 of 10 each beyond | CI run of 5363954 |
| D2: the count's terms | compression by the growing swing about -0.25 %, growth -0.09 %, ota_d's mirror node -0.07 %, g1's output conductance -0.01 % at tt (docs/failures.md, entry 44) | analysis, architecture.md F2 |
| D2: 0.050 pF on g3n | The count rises by Cx / (2 C_y), +0.15 %; normal mode unchanged (trim_ac at tt f_pole 59.864 against 59.868 Hz). Nominal -0.272 / -0.299 / -0.028 %, within 0.4 % at every corner. 10 samples at vin = vcm: tt -0.318 to +0.126 %, slow_cold -0.398 to +0.183 %, fast_hot -0.038 to +0.321 %; vin 20 mV from vcm: tt -0.319 to -0.127 % (8), slow_cold -0.401 to +0.168 %, fast_hot -0.051 to +0.313 %. Swings at the window's end at most 28.2 mV | sign-off run of 392fc72 |
| D2: the count's step | testmode nominal with the transient's largest step at 25 / 50 (the bench's) / 100 us: tt -0.242 / -0.272 / -0.265 %, slow_cold -0.295 / -0.299 / -0.336 %: the count carries about 0.03 % of numerical spread at 50 us; the step stays 50 us | hand runs on copies of the project |
| D2: exit | testmode_exit_level 0.17 / 1.71 / 0.29 uV against 1 mV | sign-off run of 392fc72 |

## make mismatch (R1, R3)

make mismatch of commit 587eee9 (2026-12-26, 15:41 to 17:01 UTC, 80 minutes, 616 core-minutes, the machine otherwise idle but for one niced test run):
30 samples a corner of trim_ac, offset, testmode, testmode_vin20 and tone, every run with a value.

| Finding | tt | slow_cold | fast_hot |
|---|---|---|---|
| R1: sigma(f_pole) at mid code (each sample's trimmed pole scaled by 64 / (48 + code)); target 1.5 % at tt | **1.44 %** (met) | 1.59 % | 1.25 % |
| R3: Q at the trimmed code, target 1.3 to 1.7 | 1.330 to 1.839 (3 outside) | 1.288 to 1.853 (4 outside) | 1.375 to 1.794 (3 outside) |
| trimmed attenuation at 60 Hz (least / median) | 21.33 / 27.06 dB | 22.62 / 26.22 dB | 21.16 / 25.65 dB |
| trim codes found; least margin to the range's ends | 14 to 19; 12 | 19 to 25; 6 | 9 to 13; 9 |
| untrimmed offset | -5.09 to +2.82 mV | -5.24 to +2.98 mV | -5.27 to +2.65 mV |
| the 50 mV tone | 21.37 to 27.53 dB | 19.96 to 25.17 dB (sample 26: 19.956 dB, code 20) | 24.59 to 36.28 dB |
| the count, vin at vcm | -0.383 to +0.126 % | -0.511 to +0.183 % (samples 12, 29: -0.5112, -0.5025) | -0.077 to +0.321 % |
| the count, vin 20 mV from vcm | -0.383 to +0.129 % | -0.510 to +0.184 % (samples 12, 29: -0.5104, -0.5024) | -0.077 to +0.313 % |
| swing at the window's end | 17.0 to 27.8 mV | 17.6 to 31.1 mV (sample 12: 31.1) | 10.2 to 14.9 mV |

With the stacks (make mismatch of 562d544 and the count samples run of eba0ae8): sigma(f_pole) about 3.6 / 4.3 /
3.2 %, Q 1.23 to 1.99 / 1.18 to 2.08 / 1.27 to 1.90, the count to -0.78 / -1.07 / -0.36 %, 8 to 9 slow_cold samples
beyond 0.5 %. R1 is met; R3, the count's two slow_cold samples with sample 12's swing, and the tone's slow_cold sample
26 stand in signoff/pending (review:R3_q_spread, review:testmode_swing_30_samples, review:tone_30_samples). The
tone's sample 26 misses at code 20, the code the benches take for a count reading 0.5 % high, where its counts read
low; the CI rows, 10 samples a corner, hold.

# The Verilog-A model (issue 7)

Runs named in this part:
- **Model benches run**: `signoff sim signoff/notch.toml model_match model_thd model_yield --corner
  tt,slow_cold,fast_hot --samples 0 -j 3 --out build/model_sim`, 2026-12-26, commit bc9eacc, on the extracted cells
  (`make extract`), in the project's tree.
- **CI run of commit 8f9a2d2**: `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone with ../shared beside it,
  2026-12-26, 09:11 to 10:30 UTC: green, notch SIGNOFF OPEN with only pending rows failing, both circuit faults
  caught, 183 tests passed. Its model_match, model_thd and model_yield figures equal the model benches run's to the
  last digit.
- **Transistor samples**: `signoff sim signoff/notch.toml trim_ac --corner slow_cold,fast_hot --samples 30 --out
  build/mm_trim`, 2026-12-26, commit 84f3c20 (the circuit of f7b5b3b and of this issue: no cell changed), extracted
  cells: 30 samples at each corner, every one with a value (the run stopped before writing values.csv, while its
  nominal fast_hot run was in its last AC; the figures below are read from each sample's command.log). tt's 30
  samples: the CI run of commit ad3746d (the same circuit).
- **Fault run**: tests/faults/c2_unit_missing.patch applied to a clone of commit 8f9a2d2, then `signoff sim
  signoff/notch.toml model_match notch_ac --corner tt --samples 0`, 2026-12-26.

| Figure | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|
| model_notch_centre_match (+-2 %): the model's notch against the transistors', mid code | +0.195 % (60.685 / 60.567 Hz) | +0.075 % (55.938 / 55.896 Hz) | +0.264 % (65.771 / 65.598 Hz) | model benches run |
| Q at mid code, model / transistors | 1.534 / 1.541 | 1.517 / 1.525 | 1.530 / 1.548 | model benches run |
| thd_10hz_50mvpp (<= 1 %): model, 50 mV pk-pk at 10 Hz, its trimmed code | 0.398 % (code 16) | 0.489 % (code 21) | 0.258 % (code 11) | model benches run |
| model_yield_500 (100 %) | 100 % | 100 % | 100 % | model benches run |
| trimmed attenuation, model, 500 samples: least / 1st percentile / median / greatest | 22.66 / 23.39 / 28.97 / 41.08 dB | 21.86 / 22.82 / 28.93 / 46.14 dB | 22.81 / 23.72 / 28.92 / 38.88 dB | model benches run |
| trimmed attenuation, transistors, 30 samples: least / median / greatest | 25.31 / 31.08 / 47.28 dB | 25.38 / 32.25 / 43.78 dB | 25.37 / 27.45 / 42.74 dB | tt: CI run of ad3746d; others: transistor samples |
| codes found, model's 500 / transistors' 30 | 10 to 25 / 11 to 20 | 14 to 31 / 15 to 26 | 6 to 18 / 6 to 14 | as above (transistors' tt: make mismatch, commit 562d544) |
| Q at the trimmed code, model's 500 / transistors' 30 | 1.16 to 2.38 / 1.23 to 1.99 | 1.08 to 2.73 / 1.18 to 2.08 | 1.22 to 2.13 / 1.27 to 1.90 | model benches run; make mismatch, commit 562d544 |
| sigma(f_pole) at mid code, model's 500 / transistors' estimate | 3.23 % / 3.6 % | 3.91 % / 4.3 % | 2.71 % / 3.2 % | model benches run; make mismatch, commit 562d544 (each sample's trimmed pole scaled by 64 / (48 + code)) |

The blocks' sigmas as the model benches measured them (30 instances of each block alone, model benches run): Gm of
ota 4.3 / 5.3 / 3.7 %, of ota_d 10.5 / 13.3 / 8.3 %; Vos of ota 2.58 / 2.87 / 2.54 mV (make size predicts 2.35 /
2.55 / 2.34 mV), of ota_d 6.8 / 7.9 / 6.3 mV; the bias's tail current errors 0.67 / 0.74 / 0.53 % (g1 and g2) and
0.62 / 0.69 / 0.48 % (g3), correlated 0.84 / 0.83 / 0.82; C1 and C2 0.007 % and 0.010 % (tt / slow_cold /
fast_hot).

What the comparison shows:
- The model's notch sits within 0.27 % of the transistors' at every corner, with the same Q to 1.2 %. Its Gm is the
  slope at the centre of each OTA's measured current: a tanh fitted over the whole sweep put the model 2.4 % low
  (docs/failures.md, entry 36).
- The model's 500 samples reach lower than the transistors' 30 (least 21.9 to 22.8 dB against 25.3 to 25.4 dB):
  more samples reach further into the tails of the pole's and Q's spread, and every one holds 20 dB. The model's
  sigma(f_pole) at mid code is 0.4 to 0.5 points under the transistors' estimate, which carries the trim DAC's own
  mismatch too (the model holds the bias's sigma at mid code for every code).
- At slow_cold 3 of the model's 500 samples trim at code 31, the end of the range (the transistors' 30 reached 26).
  Design-review R1 asks 2 codes of room in every sample; its rows run the transistors' samples (trim_code_margin,
  trim_code_margin_corners: 5 codes least). The model's tail is recorded in signoff/pending under R1's row.
- The model leaves out noise, the mirrors' excess phase (its residue e is positive at every corner, the
  transistors' -0.23 % at tt and -0.26 % at slow_cold), the buffer's non-linearity, and the pA leakage of ota_d's test-mode tail
  at fast_hot, which its tanh absorbs as VL 126 mV and Vos 14 mV (normal mode: 76 mV, 1.0 mV). No row runs the
  model in test mode; tests/test_model_va.py runs it on the parameters of tests/cases/model_params.json and finds the
  oscillation at the pole within 1 % and growing.

**The second circuit fault** (c2_unit_missing: a unit of C2 left out of cells/notch.sp). Fault run: the model's
notch at mid code moved from 60.685 to 70.073 Hz (+15.5 %) and the transistors' from 60.567 to 69.871 Hz; the model
still matches (+0.29 %), and notch_centre_untrimmed (54 to 66 Hz) misses at 69.87 Hz. signoff's fault check runs
that row at tt with the patch applied (signoff/notch.toml, [[fault]] c2_unit_missing): in the CI run of commit
8f9a2d2, the check faults printed "2 of 2 items passed" (this fault and g3_copy_wrong_reference).

# The drawn core's review (issue 12)

## tmsw drawn (D4)

- **Run**: `signoff run signoff/tmsw.toml` on branch wip-tmsw (commit 095297f, merged), 2026-12-26: SIGNOFF PASS (DRC
  no violation, LVS 10 devices and 7 ports matched, C-only extraction, 6.04 fF of wiring). Row tmsw_pass (g3p and g3n
  against the source each should follow, vcm 0.38 V and y 0.42 V, tm low then high, each loaded by a gate of ota_d's
  pair): 0.0069 / 0.0033 / 0.074 uV at tt / slow_cold / fast_hot against 100 uV; g3p and g3n swapped at the cell gave
  40000 uV. The cell is 5.45 x 5.64 um.
- **notch_ac on the extracted tmsw** (`signoff sim signoff/notch.toml notch_ac --corner tt` after `make extract`,
  same commit): notch 60.584 Hz, depth 49.076 dB. notch.toml keeps no schematic cell, so its rows print "met" or
  "missed" and the rows that the specification judges extracted are judged so (CI run below).

## The kit's two rules measured (D5)

- **Run**: `python3 layout/rules.py build/gds` after `make gds` (commit 3cca4de's drawing; the bench rules of
  signoff/notch.toml runs the same, `signoff sim signoff/notch.toml rules`, all ten rows met), 2026-12-26:

| cell | LU.b: farthest N+ outside an n-well to a substrate tie (limit 20 um) | wide-line spacing: least space beside a wide Metal1 line over a run above 1 um (limit 0.22 um) |
|---|---|---|
| ota | 3.101 um | 0.950 um |
| ota_d | 2.301 um | 0.870 um |
| bias | 19.901 um (the nt group's N+ row at y 41.9 to 42.9 um, between its two tie strips) | 0.290 um (1.6 um run, the cascode column) |
| buf | 4.901 um | 0.640 um |
| tmsw | 1.511 um | 0.220 um (3.05 um run): at the limit |

  No cell has a wide line on Metal2 to Metal5 or TopMetal2; the script prints -999 and says so for each.
- **Cross-checks, by hand, not committed** (on branch wip-rules): a brute-force sampling of the N+ areas on a 0.05 um
  grid gave the same LU.b distances for ota, ota_d, bias and buf; KLayout's own space operation, as the kit's deck
  writes M1.e, gave the same least spaces.
- **Tests**: tests/test_rules.py, 31 cases on both sides of each limit (a tie at 19.9 and 20.1 um, with the farthest
  point mid-edge too; a 0.31 um Metal1 line with a neighbour at 0.21 and 0.23 um over 1.1 and 0.9 um of run; the
  10 um width-and-run threshold; Metal2's and TopMetal2's thresholds; a missing file, no Activ, no Metal1, no pSD, no
  top cell, a folder missing a cell): 31 passed.
- **Reading**: the script's LU.b is stricter than the deck's (its tie needs a contact); signoff's DRC stays the
  sign-off.

## The sampled tone and count rows (D1, D2)

Runs named in this part:
- **CI run of 5bc088a**: `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of commit 5bc088a with ../shared
  beside it, 2026-12-26, 03:04 to 04:00 UTC: the first sign-off with tmsw drawn and the tone and count rows sampled
  (10 a corner). bias and buf SIGNOFF PASS; notch SIGNOFF FAIL, as the new misses below were not yet in
  signoff/pending (`make signoff` then stopped, so ota, ota_d and tmsw were not run in it); 140 tests passed.
- **Count samples run**: `signoff sim signoff/notch.toml testmode --corner tt,slow_cold,fast_hot --samples 30 -j 8`,
  commit eba0ae8 (the count's third, 0.7 s run added), 2026-12-26, from 04:00 UTC: the testmode part of make
  mismatch.
- **Tone length check**: the nominal tt tone run's 300 ms record (commit d386361's bench, 2026-12-26) refitted over
  windows of two and six periods ending at 0.08 to 0.3 s.
- **tmsw pair**: testmode at slow_cold, nominal, on the extracted tmsw and on a copy of notch.toml that keeps tmsw
  schematic, commit eba0ae8's benches (docs/failures.md, entry 34).

| Finding | Result | Run |
|---|---|---|
| D1: the tone's length | The 60 Hz gain for the 50 mV tone, fitted over two periods ending at 0.10 and 0.12 s: -20.573 and -20.575 dB, against -20.571 dB over six periods ending at 0.3 s. The bench now ends its 50 mV runs at 0.12 s (two periods fitted); its 5 and 20 mV records keep 0.3 s, in nominal runs only. tt samples 1 to 7 gave 20.50, 25.12, 21.57, 21.21, 21.70, 20.46, 18.59 dB, against 20.46, 25.18, 21.58, 21.18, 21.71, 20.44, 18.56 dB in the review's 300 ms runs (tmsw schematic there) | tone length check; CI run of 5bc088a |
| D1: the tone under mismatch | Nominal 20.55 / 21.23 / 23.66 dB (tt / slow_cold / fast_hot). 10 samples: tt 18.59 to 25.11 dB, under 20 dB in samples 7 (18.59, code 14) and 9 (19.87); slow_cold 16.65 to 23.11 dB, under 20 dB in samples 1, 3, 5, 6, 7, 9 (17.96, 19.34, 18.55, 19.68, 16.65, 18.38); fast_hot 21.38 to 26.16 dB. **Missed**: signoff/pending, attenuation_60hz_tone_mismatch and _corners. Its fix (spreads and the zero's place) is the next issue's | CI run of 5bc088a |
| D2: the count at vin = vcm, 10 samples a corner | tt -0.531 to +0.203 %, beyond 0.5 % in samples 3 (-0.531) and 10 (-0.501); slow_cold -0.614 to +0.456 %, beyond in samples 3, 5, 6, 10 (-0.583, -0.533, -0.543, -0.614); fast_hot: sample 7 gave no value (its count started at 0.34 s, after the 0.42 s record's reach: docs/failures.md, entry 35), the others -0.272 to +0.191 %; in the CI run of ad3746d, with the count's 0.7 s run, -0.272 to +0.261 %, sample 7 among them. Swings at the window's end 14.4 to 27.9 mV pk-pk, all under 30. The kick null ran in most samples (2 or 3 entries): g3's offset alone kicks more than 5 mV pk-pk at tm's edge | CI run of 5bc088a |
| D2: the count at vin = vcm, 30 samples a corner | tt -0.782 to +0.203 %, beyond 0.5 % in samples 3, 10, 17 (-0.531, -0.501, -0.782); slow_cold -1.064 to +0.456 %, beyond in samples 3, 5, 6, 10, 17, 19, 27, 28 (-0.583, -0.533, -0.543, -0.614, -1.064, -0.541, -0.598, -0.635); fast_hot -0.362 to +0.261 %. Swings at the window's end 14.4 to 29.6 (tt), 14.1 to 34.3 (slow_cold: samples 15, 17 and 30 over 30 mV: 33.96, 34.25, 31.73) and 8.3 to 15.2 mV (fast_hot). Every run gave a value: the count's record ended at 0.26 s in 75 of 90 samples, 0.42 s in 14, and 0.7 s in fast_hot sample 7 (its count started at 0.33 s; +0.261 %). Samples 1 to 10 repeat the CI run's figures to the last digit | count samples run |
| D2: the nominal count, tmsw drawn | -0.4174 / **-0.5077** / -0.2204 % (tt / slow_cold / fast_hot), against -0.4342 / -0.4915 / -0.1884 % with tmsw schematic; the pair at slow_cold: -0.5077 % extracted, -0.4915 % schematic (f_pole 59.911 and 59.907 Hz, f_test 59.607 and 59.613 Hz). **Missed** at slow_cold: signoff/pending, testmode_frequency_error | CI run of 5bc088a; tmsw pair |
| D2: the vin-20 mV entry | tt -0.535 to +0.197 % (8), slow_cold -0.618 to +0.458 %, fast_hot -0.277 to +0.312 % (10 each): as before within 0.03 %; swings 7.7 to 27.9 mV | CI run of 5bc088a |
| The count's shorter run | The count's first run ends at 0.26 s, then 0.42 s and 0.7 s where the count does not complete: the same deck but for its end. testmode at tt nominal gave -0.4342 % and 20.21 mV both at 0.26 s and at 0.42 s (tmsw schematic), and at slow_cold -0.4915 % as every earlier 0.42 s run | hand runs of `signoff sim ... testmode --corner tt` (commit c7b6a75) and the tmsw pair |

**The trim's allowance for the count.** notch/trim.py picks each sample's codes for its AC pole frequency offset by
0.5 % up and down (TEST_ERROR, the locked test-mode limit) and the benches judge the worse. The worst counts
measured at each corner, of 30 samples: tt -0.782 % (vin at vcm) and -0.779 % (vin 20 mV from vcm, make mismatch of
commit 562d544, tmsw schematic); slow_cold -1.064 % and -1.069 %; fast_hot -0.362 % and -0.357 %; nominal -0.417 /
-0.508 / -0.220 %. At tt and slow_cold the counts reach further than the 0.5 % the benches allow, so a part trimmed
by its count can sit up to about 0.3 % (tt) and 0.6 % (slow_cold) further from 60 Hz than the trimmed rows assume.
The datasheet states it ("Test mode").

## CI's time (D8)

What was measured and cut, each on the extracted cells at tt, one run at a time unless said (2026-12-26):
- **adc_load**: 560 s before, 234 s now ("adc_load from a settled start (D8)", below).
- **tone**: a 300 ms transient took 153 s, the 120 ms one 66 s; a sampled run makes two (one a code) and skips the
  5 and 20 mV records: about 170 s a sample on an idle core against about 10 minutes before.
- **testmode**: the count's transient to 0.26 s took 62 s against 93 s to 0.42 s (tt nominal: 121 s against 150 s
  for the whole bench, the same figures).
- **Tried, not kept**: the tone's transient with a 50 us step limit in place of 20 us took 59 s against 66 s under the
  same load and read 0.015 to 0.038 dB lower in tt samples 1 to 3 (the integrator's frequency warping, 0.012 % at
  50 us): the step limit is not what sets its time.
- **The trim search**: one code's AC run takes 5.6 s, of which 2.1 s is ngspice's start-up and the rest the operating
  point (an AC run of 1 point or 451 points alike; three codes in one ngspice run 14 s). A search whose next code is
  guessed from the pole's law (I_t = iptat (48 + code)/64) would need about four codes instead of six, but it
  evaluates other codes than the bisection, and tests/cases/trim_table_cases.json holds a case whose error is expected
  where the bisection's path meets it: not changed.
- **CI runs**: 41 minutes for commit 849502c (before this issue, without the sampled tone and count rows, tmsw
  schematic); 56 minutes for commit 5bc088a (its make signoff stopped after notch, so ota, ota_d and tmsw, about
  half a minute, did not run); 56 minutes for commit ad3746d (2026-12-26, 04:38 to 05:35 UTC, green: every
  configuration run, notch's spec check 3268 s, 148 tests in 9.1 minutes beside it). Each bench's share: README.md,
  "Sign-off".

## A fresh machine (D7)

- **Run**: a clean clone of commit 5bc088a with ../shared beside it, an empty HOME, and a new Python virtual
  environment first on PATH, made without the system's packages (`import numpy` failed in it), so that nothing the
  project uses was installed; then the README's two commands, 2026-12-26, 03:05 to 03:16 UTC:
  - `make`: `make setup` installed the pyproject's packages, then the main job ran; exit 0 in 74 s. At mid code
    16 (also the code found): notch 60.456 Hz, depth 49.60 dB, 32.66 dB at 60 Hz, -0.245 dB at 20 Hz, -0.240 dB
    at 200 Hz (schematic cells, as the main job runs them).
  - `make test`: 140 passed in 605 s (the integration run of the tester's procedure among them); exit 0.
- **Machine paths**: `git grep` for absolute paths of this machine finds none in the project's files (the Makefile's
  and layout/plot.py's fallbacks removed, layout/draw.py's and docs/review.md's references rewritten); the Makefile's
  setup and layout/plot.py stop with a message naming $PDK_ROOT or $PYTHON_EXE when one is missing.
- **Not run**: a machine on which ngspice, the kit or signoff is missing (they are the machine's; the set-up stops
  with a message for ngspice and the kit, and .ci/run for signoff).

## adc_load from a settled start (D8)

- **Every window read** (a one-off run of benches/adc_load.py's two transients with the read windows at every window
  end from 1.05 to 70.05 ms, tt, extracted cells of commit 3cca4de, outside the project, 2026-12-26): node y's share of
  the error rose from 0 at the first window to 3 to 4.5 uV by the fifth and stayed within 2.4 to 4.5 uV to 70 ms; the
  whole error stayed within 0.5 to 3.7 uV from the third window on (-1.7 and -0.6 uV at the first two).
- **The bench before** (`signoff sim signoff/notch.toml adc_load --corner tt`, commit d386361's bench, 2026-12-26,
  one run at a time): 10 windows read from 51 to 141 ms, err_uv 2.3 uV (0.7 to 2.3), node y 2.4 to 4.1 uV; 560 s
  (fixed run 84 s, switched run 476 s). In CI's runs of commit 849502c the bench took 24 to 27 minutes a corner.
- **The bench now** (commit 0cfbede, the same run): 10 windows, then 11 read 5 ms apart over the half period from the
  sine's trough (11.05 ms) to its peak (61.05 ms): err_uv 2.5 uV (0.9 to 2.5), node y 1.9 to 4.0 uV; 234 s. The row's
  conditions (2 pF reset to vss, 1 kohm, 50 us each 1 ms, 10 Hz 50 mV pk-pk) are unchanged.

# The redesign (issue 6)

## The test-mode count's spread found; the mirrors' area, the doublet and a smaller ota_d pair tried (issue 6, continued)

Runs named in this part:
- **Period reading**: the testmode_vin20 records of make mismatch, extracted (below), read period by period with
  notch.tester's averaging and crossings, each sample's small-signal test-mode frequency f0 fitted as f = f0 + k vpp^2
  (docs/failures.md, entry 24).
- **Mode AC fits**: six samples' decks of that run (tt 2, 5, 7, 17, 30; slow_cold 17) rerun by hand at their trimmed
  code: the AC pole in normal mode at vin = vcm and at the nulled vin, and with tm held high at the nulled vin.
- **Mirror-area runs**: `signoff sim signoff/notch.toml trim_ac --corner tt --samples 30 --schematic` and `testmode
  --corner tt,slow_cold --schematic` on main's cells of commit 99757b5 with one mirror changed each (branches
  wip-mirror-ota-2x, wip-mirror-ota-4x, wip-mirror-otad-4x), the same seeds (docs/failures.md, entry 27).
- **Doublet runs**: ota as a multi-tanh doublet, branch doublet (commit 3c10d7b) and its source wip-tone (entry 26).
- **Small-pair run**: `signoff sim signoff/notch.toml testmode vcm_ac noise tone offset testmode_exit psrr --corner
  tt,slow_cold,fast_hot --samples 0` on commit 280f13c (branch wip-otad-pair, not merged) after `make extract`
  (ota_d's pair at W 0.7 L 14, drawn).

| Finding | Result |
|---|---|
| Test-mode count under mismatch, vin 20 mV from vcm (rows testmode_error_vin20_*) | Cause found (period reading, mode AC fits): the count's spread is the small-signal test-mode frequency's, f_err against f0 correlating 0.87 over 88 samples; the compression over the count's window is nearly the same in every sample (mean -0.21 % at tt, -0.30 % at slow_cold, -0.06 % at fast_hot; sigma 0.057, 0.123 and 0.014 %, against f_err's 0.206, 0.305 and 0.137 %). The test mode oscillates 0.03 to 0.21 % under the normal-mode pole at the same vin, and that pole moves by -0.25 to +0.58 % between vcm, the row's reference, and the nulled vin: g2 and g3 sit off their tanh centres by g3's offset and g1's, which the kick null partly cancels and the reference at vcm does not. ota_d's mirror at four times the area halves g3's offset and narrows the spread (10 tt schematic samples: sigma 0.142 % against 0.177 %) but moves the error by -0.2 % (entry 27); ota's doublet flattens the pole against vin's DC (-0.155 and +0.100 % at vcm + 20 mV and vcm - 20 mV, against -1.00 and -0.87 %, schematic) and gives -0.318 to -0.244 % over 6 tt schematic samples, but ngspice does not find its operating point at slow_cold (entry 26): not merged. The rows stay in signoff/pending |
| R1 (sigma of the pole at mid code) | mirror-area runs: 2.76 % with the cells as they are, 1.99 % with ota's mirror at twice its area (e -0.74 to -0.54 %), 1.57 % at four times, where e is -1.57 to -1.31 % (F4: 1 %), the mirror node about 0.52 pF (budget 0.15 pF) and testmode -0.572 % at tt (locked +-0.5 %). The target stays **missed** (entry 27) |
| R3 (Q within 1.3 to 1.7) | mirror-area runs: Q 1.276 to 1.835 as they are; 1.354 to 1.712 (one sample outside) with ota_d's mirror at four times its area, where testmode is -0.672 % (tt) and -0.678 % (slow_cold). The target stays **missed** (entry 27) |
| F5 (a common vcm and vin source to out, 0 dB +- 0.1 dB) | ota_d's pair at W 0.7 L 14 (an eighth of the gate area on y and vcm through tmsw, its n-well about a third): small-pair run, least gain -0.040 / -0.030 / -0.085 dB at tt / slow_cold / fast_hot (-0.040 / -0.025 / -0.103 before, CI's make records), inside +-0.1 dB; but the same run's trim search found no operating point at slow_cold (docs/failures.md, entry 28), so the pair is not merged and F5 stays **missed** on main by 0.003 dB |
| R5 (test-mode error, extracted) | small-pair run (not merged): -0.394 % (tt), -0.235 % (fast_hot), no value at slow_cold (entry 28), against -0.434 / -0.492 / -0.188 % on main (CI's sign-off run of 99757b5). R5's remedy (fewer gates on ota's mirror, or more gain in g1) is not applied: the mirror-area runs show the error's dependence on that node (-0.572 % at tt with four times the area, entry 27), and fewer gates would widen R1's spread |
| R7 (runs that finish), the operating point at slow_cold | the search's failure on changed circuits (the doublet, the smaller ota_d pair) read on one deck: a NaN at ibias in Newton's first iteration, then dynamic gmin stepping stalled near 1.48e-11 S, where the conductance at the mirror stacks' 63 and 47 inner nodes moves the mirrors' ratio fast (docs/failures.md, entry 28). main's circuit passes every run of the sign-off and of make mismatch, but the margin is the start's; fewer stack nodes is the fix named, not tried |

## make mismatch on the extracted cells (issue 6, continued)

Runs named in this part:
- **make mismatch, extracted**: `make mismatch` (`signoff sim signoff/notch.toml trim_ac offset testmode_vin20
  --corner tt,slow_cold,fast_hot --samples 30 --out build/mismatch`), 2026-12-25, 14:24 to 15:14 UTC, commit
  562d544, in a worktree of that commit after `make extract`: 30 samples of each bench at each corner.
- **Sample reruns**: the three samples that gave no value in that run, rerun by hand from their own header and
  cells (the sample's seed and corner) on the changes of commit 01f1d24: offset's deck at slow_cold sample 3 with
  cshunt 1 fF, and testmode_vin20 at slow_cold and fast_hot sample 16 with the record to 0.42 s.
- **Test-mode records**: the per-period frequency and swing of the testmode records at each corner (the runs of
  docs/failures.md, entry 22, b21f168 with abstol 5e-14 A) and the kick null's entries of tt sample 17, read with
  notch.tester's own averaging and crossings (docs/failures.md, entry 24).

| Finding | Result (make mismatch, extracted) |
|---|---|
| R1 (the main figure under mismatch; the untrimmed spread) | trimmed attenuation at 60 Hz, 90 samples: 25.38 to 47.31 dB (least at tt sample 1); every sample of every corner gave a value. Codes found 11 to 20 (tt), 15 to 26 (slow_cold), 6 to 14 (fast_hot); least distance from the range's ends 11, 5 and 6 codes (rows trim_code_margin and _corners ask 2). The target sigma(f_pole) <= 1.5 % at mid code stays **missed**: estimated from each sample's trimmed pole scaled by 64 / (48 + code) (the tails scale so; the bench does not fit code 16 in every sample), 3.6 % at tt (57.1 to 65.0 Hz), 4.3 % at slow_cold, 3.2 % at fast_hot, against 2.7 % over 30 schematic samples of the first cut; the estimate carries the trim DAC's own mismatch too (0.12 to 0.15 % of I_t at the major carry, make size) |
| R3 (Q spread) | Q at the trimmed code, 30 samples a corner: 1.23 to 1.99 (tt), 1.18 to 2.08 (slow_cold), 1.27 to 1.90 (fast_hot); 9, 11 and 7 samples outside 1.3 to 1.7: the target stays **missed** (docs/failures.md, entry 13). Gain at 20 and 200 Hz after trim: -0.41 to -0.14 dB in every sample |
| Offset (F4) | 30 samples a corner: -8.56 to +6.72 mV (tt, sigma 3.1 mV), -9.34 to +7.09 mV (slow_cold, 29 samples; sample 3 stalled, docs/failures.md, entry 25; rerun: -1.63 mV), -8.71 to +6.63 mV (fast_hot); limit +-15 mV |
| Test-mode count, vin 20 mV from vcm, after the kick null | f_err: tt -0.779 to +0.185 % (3 of 30 beyond -0.5 %: samples 3, 10, 17), slow_cold -1.069 to +0.423 % (9 of 29 beyond; sample 16's count ran past the 0.32 s record, rerun +0.303 %), fast_hot -0.357 to +0.315 % (29; sample 16 rerun +0.228 %). Swing at the count's end 14.8 to 29.5 mV (tt), 13.5 to 34.1 mV (slow_cold: samples 15, 17 and 30 over 30 mV), 7.6 to 15.3 mV (fast_hot). The kick null took 1 to 4 entries and left 1.2 to 7.7 mV pk-pk; g3's test-mode tail ratio 0.1225 to 0.1259 (F7: 1/8 +- 10 %). Causes: docs/failures.md, entry 24; signoff/pending |
| R7 (runs that finish) | 267 of 270 runs gave a value; the three that did not are entries 24 and 25, fixed in commit 01f1d24 and rerun by hand. op_retries at most 1 (tt) and 2 (slow_cold) a sample |

## The stall removed and the cells extracted (issue 6, continued)

Runs named in this part:
- **Stall hand runs**: the slow_cold testmode deck of code 21 (from `signoff sim signoff/notch.toml testmode
  --corner slow_cold`, commit b3b2487) and the slow_cold power-up deck, run by hand with variants in a scratch
  folder outside the project, not committed (docs/failures.md, entry 21).
- **cshunt run**: `signoff sim signoff/notch.toml testmode testmode_exit adc_load powerup --corner
  tt,slow_cold,fast_hot --samples 0`, 2026-12-25, 11:06 to 11:40 UTC, commit ab5080c, schematic.
- **Extracted run**: `signoff sim signoff/notch.toml buf_loop notch_ac trim_ac offset power noise testmode
  testmode_vin20 testmode_exit tone headroom trim_pvt psrr vin_offset tails adc_load --corner
  tt,slow_cold,fast_hot --samples 0`, 2026-12-25, 12:00 to 12:50 UTC, the benches and cells of commit 0864c94:
  ota, ota_d, bias and buf from their C-only extracted netlists (`make extract`), tmsw from its schematic.
- **Layout of bias**: `signoff run signoff/bias.toml`, 2026-12-25, 11:22 UTC, commit 3ff9684: SIGNOFF PASS (DRC
  clean, LVS match of 360 devices, its tail-unit row on the extracted cell: 0.5836 / 0.5893 / 0.5813 nA at tt /
  slow_cold / fast_hot), 11 s.
- **Fault run**: `signoff sim signoff/notch.toml tails --corner tt,slow_cold,fast_hot` on a copy of commit
  0864c94 with tests/faults/g3_copy_wrong_reference.patch applied and `make extract`: g3_ratio 0.4958 to 0.5070
  at the three corners, beyond the row's 0.4762 (caught at each).

| Finding | Done | Result |
|---|---|---|
| R5 (test-mode error and the zero-pole split, extracted beside schematic) | every row of notch.toml runs on the extracted ota, ota_d, bias and buf; the tail currents are found by their nets (notch.fixture.tail_probe) since an extracted cell's devices are renumbered | test-mode error, extracted run: -0.434 % (tt), -0.494 % (slow_cold), -0.196 % (fast_hot); schematic, cshunt run: -0.467 %, -0.518 %, -0.155 %. Zero-pole split at the trimmed code (trim_ac e_pct), extracted: -0.230 %, -0.263 %, +0.190 %. The error stays inside the locked +-0.5 % nominally, with 0.006 % of margin at slow_cold: R5's remedy (fewer mirror gates in ota, or more gain in g1) is not applied in this commit; ota's linearised doublet (below) lowers it to -0.31 % at tt on the schematic (its branch, not merged) |
| R7 (the step control's stall at ibias) | cause found: nodes with no capacitance of their own (mirror stacks' inner nodes, the devices' internal nodes) moving fast; cshunt 1 fF in the transients (docs/failures.md, entry 21); adc_load as two single-instance runs (its two-instance deck found no operating point at slow_cold) | every test-mode, exit, power-up and adc_load run of the cshunt run and of the extracted run went through at every corner; the power-up no longer needs 10 us steps |
| R8 (the ADC's switched load) on the redesigned bias | the same buffer | adc_sample_error, extracted run: +2.4 / +6.5 / -3.1 uV at tt / slow_cold / fast_hot (limit +-293 uV); each corner's two transients take 24 to 27 minutes |
| R4, F8 (the 50 mV pk-pk tone) | extracted cells; g1 and g2 not yet linearised on main | tone, extracted run: 20.56 / 21.23 / 23.64 dB at tt / slow_cold / fast_hot (19.86 / 20.38 / 25.03 on the schematic, sign-off run of 7640550); the row holds by 0.56 dB at tt. ota as a multi-tanh doublet (two pairs of K = 4 unit ratio, each on its own tail unit; vbp's diode 43 units) gives 45.4 / 33.6 / 29.1 dB on the schematic in its branch (wip-tone, commit 3d05312 and after), which also shows operating-point fallbacks at slow_cold still being worked on: not merged |

Other figures of the extracted run (nominal, tt / slow_cold / fast_hot): untrimmed notch 60.56 / 55.91 / 65.60 Hz,
depth 49.1 / 48.2 / 52.9 dB; trimmed attenuation 30.6 / 43.5 / 27.5 dB (codes 15-16 / 21 / 10-11, margin 15 / 10 /
10 codes), Q 1.54 / 1.52 / 1.55; noise 67.5 / 63.6 / 75.2 uV rms; power 0.483 / 0.398 / 0.598 uW; buffer phase
margin 71.9 / 74.1 / 70.7 deg; PSRR at 60 Hz 72.5 / 78.3 / 52.8 dB; trimmed once across supply and temperature
26.4 / 26.0 / 22.0 dB least (the row's own corner is tt: 26.4 dB); vin 20 mV from vcm 26.1 / 30.4 / 31.0 dB; test
mode's swing 20.2 / 22.4 / 12.2 mV pk-pk, back to within 1 mV of normal mode in 14.3 / 14.7 / 13.8 ms after tm
falls (back_err 0.003 / 0.001 / 0.001 mV); headroom's margin (F10) at slow_cold, its row's corner, 122.6 mV least.

Runs named in this part:
- **Sign-off run**: the `signoff run signoff/notch.toml` inside CI on a clean clone, 2026-12-25, from 08:49 UTC, commit
  7640550: every bench at tt, slow_cold and fast_hot; samples: 30 at tt (trim_ac, offset), 8 at tt
  (testmode_vin20), 10 at slow_cold and at fast_hot (trim_ac, offset, testmode_vin20), and 10 at slow_cold of the
  tone, a row then dropped (below) and sampled again at every corner since issue 12 ("The sampled tone and count
  rows (D1, D2)"). Its table was the README's then.
- **make mismatch** (`make mismatch`: `signoff sim signoff/notch.toml trim_ac offset testmode_vin20 --corner
  tt,slow_cold,fast_hot --samples 30 --out build/mismatch`), 2026-12-25, 07:14 to 08:48 UTC, commit e71745f
  (the circuit of the sign-off run but for test mode's entry edge, 100 us then, 10 us now): 30 samples of
  trim_ac and offset at every corner, complete; testmode_vin20 stopped at 08:48 UTC with 25 of 30 samples
  done at tt, 26 at fast_hot, and at slow_cold 6 done and 23 stopped by ngspice ("timestep too small" at
  node ibias at the 100 us tm edge; docs/failures.md, entry 20), which led to the 10 us edge. The 30 samples at
  every corner with the 10 us edge have not been run; the sign-off run has 8 to 10 a corner.
- **trim_check** (`signoff sim signoff/notch.toml trim_check --corner tt --samples 30`), 2026-12-25, 07:24 to
  07:41 UTC, commit c15afaa (the circuit of e71745f): stopped after 11 of its 30 samples to free the cores
  for make mismatch; the figures below are those 11.
- **First-cut tt samples** (`signoff sim signoff/notch.toml trim_ac --corner tt --samples 30`, 32-code
  sweep), 2026-12-25, 05:56 to 06:16 UTC, commit 5610241 (the redesigned bias before the trim switches' and
  g3's steering changes, with the first-cut buffer).
- **Hand runs**: decks made with notch/spice.py's Setting at each corner (operating points of the whole IP at
  1.08, 1.2 and 1.32 V; the trim DAC's switch currents at codes 15, 16 and 17), under build/, not committed.
- **Sizing**: `make size`, commit 8cbcdc9 and after (the tables with the gates' tunnelling current).
- **Layout**: `signoff run signoff/ota.toml`, `ota_d.toml`, `buf.toml`, 2026-12-25, 08:15 UTC, commit 87c11ad:
  SIGNOFF PASS each.

## Review of the first cut (design-review.md, R1 to R8)

| id | change | test or run | result | run |
|---|---|---|---|---|
| R1 (the main figure under mismatch at slow_cold; the untrimmed spread) | bias redesigned: every copy a ratio of separate unit instances (4:4 input copies, a 64-unit trim reference, 9:9 and 8:9 copies of I_t, 34 and 68 tail units), long NMOS units (W/L 1/200) cascoded from the input's cascode; R2's supply term removed | trim_ac under mismatch at every corner (rows attenuation_60hz_trimmed, attenuation_60hz_trimmed_corners, trim_code_margin, trim_code_margin_corners) | worst trimmed attenuation of 30 samples: 26.6 dB (tt sample 19), 27.2 dB (slow_cold sample 29), 25.6 dB (fast_hot sample 29); codes found 11 to 21 (tt), 16 to 28 (slow_cold), 7 to 14 (fast_hot); least distance from the range's ends 10, 3 and 7 codes (the row asks 2). Sign-off run: nominal 32.5 / 28.3 / 46.5 dB at tt / slow_cold / fast_hot, codes 15 and 16 / 21 and 22 / 10, code margin 15 / 9 / 10; the sampled rows' worst in README's table. The target sigma(f_pole) <= 1.5 % at mid code is **missed**: 2.77 % over 11 tt samples of the final circuit (trim_check: the pole at code 16 from 58.3 to 64.1 Hz; the search's codes equal the 32-code sweep's in all 11), 2.7 % over 30 (first-cut tt samples, 56.2 to 64.0 Hz). The copy chain contributes about 1 %; each OTA's own mirror ratio error eps raises its Gm by eps / 2 (docs/failures.md, entry 13), and the mirrors' area is bounded by their nodes. What the target protects, room in the trim range at every corner, holds | make mismatch; trim_check; first-cut tt samples; sign-off run; sizing |
| R2 (the notch follows the supply) | every NMOS copy cascoded; no count compensation | hand runs of the tails at 1.08 / 1.2 / 1.32 V; the row attenuation_60hz_trimmed_once_pvt (trim_pvt: code found at tt, 1.2 V, 27 C; then held at 1.08 and 1.32 V, 0 and 70 C, iptat following the temperature) | tails 30 %/V before, 1.4 %/V after at tt (0.8 %/V at slow_cold, 5.6 %/V at fast_hot, where the trim units and the gates' tunnelling at dref carry most of it); trim_pvt: 28.2 dB least (70 C); the notch moves -0.19 % at 1.08 V, +0.16 % at 1.32 V, +0.48 % at 0 C and -0.54 % at 70 C against 1.2 V, 27 C (57.5 / 62.4 Hz at 1.08 / 1.32 V on the first cut) | hand runs; sign-off run |
| R3 (Q spread) | g3's chain: an 8:9 copy of I_t with separate units, a 68-unit diode of W 0.3 um L 200 um units (width error 1.3 % against 2.7 % at W 0.15 um) | trim_ac prints Q at every code it fits | Q over 30 samples: 1.28 to 1.84 (tt), 1.19 to 1.88 (slow_cold), 1.34 to 1.80 (fast_hot): the target 1.3 to 1.7 is **missed**; ota_d's compact mirror (sigma(eps) 16 %, its node held near 21 fF for the test-mode error, F2) gives g3 a sigma of 8 % (docs/failures.md, entry 13). The trimmed attenuation holds in every sample (R1) | make mismatch; sizing |
| R4 (input range) | g2 and g3 not linearised; the port keeps vin - vcm within 20 mV | the row attenuation_60hz_vin_offset (vin_offset: trimmed at vin = vcm, then vin's DC at vcm + 20 mV and vcm - 20 mV, AC) at every corner; the 50 mV pk-pk tone rows | at vcm + 20 mV and vcm - 20 mV: 25.2 and 25.0 dB (tt), 28.1 and 27.8 dB (slow_cold), 35.5 and 35.3 dB (fast_hot); the pole moves -0.6 to -1.2 % and Q +5.6 to +11.9 % | sign-off run (as first written; later runs: "The stall removed and the cells extracted", above) |
| R5 (test-mode error before extraction) | ota, ota_d and buf drawn and signed off alone; bias not drawn | testmode on the extracted cells | **not run**: the IP's rows run on the schematic until bias is drawn too (signoff/pending, extracted). Schematic: testmode's f_err -0.46 % (tt) and -0.12 % (fast_hot); at slow_cold the run stopped (docs/failures.md, entry 20) | sign-off run; layout (as first written; later runs: "The stall removed and the cells extracted", above) |
| R6 (supply rejection) | the OTA pairs' n-wells on their tails, pairs W 2 um L 40 um (docs/failures.md, entry 15); bias's PMOS diodes move with vdd by their own Vsg only | the row supply_rejection_60hz (psrr: vdd to out, AC, trimmed code) at every corner, 20 and 200 Hz beside it | 73.3 / 82.1 / 52.7 dB at 60 Hz (tt / slow_cold / fast_hot); 86.3 / 101.1 / 65.3 dB at 20 Hz; 83.0 / 85.5 / 66.0 dB at 200 Hz (37 dB at tt before) | sign-off run |
| R7 (runs that do not finish) | the causes found and fixed: floating drains in the trim DAC, a loop of cascoded copies, gmin, the search's start (docs/failures.md, entry 11); a floating steering node at the tm edge (entry 17); the trim search by bisection (entry 18). Not found: why the step control stalls at ibias on some tm edges (entries 12, 20; the edges were changed instead) | op_retries printed by every command bench; the bisection's codes against the 32-code sweep's (trim_check) | every trim search, offset and AC run at every corner and sample gave a value (op_retries at most 1 a sample, make mismatch); the test-mode transients did not: the step control stalls at ibias on the tm edge in some runs (docs/failures.md, entries 12, 17, 20), listed in signoff/pending; the search takes 5 to 7 AC analyses; its codes equal the 32-code sweep's in the 11 tt samples of the final circuit and the 30 of the first cut | sign-off run; make mismatch; trim_check (as first written; later runs: "The stall removed and the cells extracted", above) |
| R8 (the ADC's switched load) | the buffer's stage 1 at 2 iptat and its load at 12 iptat with a third common-source stack (class A kept) | the row adc_sample_error (adc_load: 2 pF reset to vss and connected through 1 kohm for 50 us each 1 ms, 10 Hz 50 mV pk-pk at vin, against the same IP into a fixed 2 pF) at every corner; buf_loop's phase margin | with the first-cut bias 1.6 / 2.4 / 2.3 uV (tt / slow_cold / fast_hot; the buffer's branch, commit 2246eae); on the redesigned bias the slow_cold run stopped at node ibf (docs/failures.md, entry 20; signoff/pending) and tt and fast_hot had not finished when written; buf_loop: 70.7 / 73.1 / 69.4 deg, unity-gain frequency 52 / 47 / 57 kHz | sign-off run (as first written; later runs: "The stall removed and the cells extracted", above) |

Test mode left as well as entered (issue 6, item 8): testmode_exit, tm up through the tester's driver, the
count, tm down right after the count's window: at tt the output came back within 1 mV 16.2 ms after tm fell (0.24 uV at the end), with 20.3 mV pk-pk at most while tm was high; at slow_cold the run stopped at the tm edge (docs/failures.md, entry 20) (row testmode_exit_level: within 1 mV).

The first circuit fault (issue 6, item 9): tests/faults/g3_copy_wrong_reference.patch, g3's always-on copy
unit on the input array's node instead of I_t's; the tails bench's row g3_tail_ratio catches it at every
corner (caught by the fault check of the sign-off run). The layout fault: tests/faults/ota_mirror_element_missing.patch (a mirror element left out
of ota's drawing), caught by LVS in `signoff run signoff/ota.toml`.

## Found under mismatch, not in a review

- **Test-mode error at tt over 30 samples, vin 20 mV from vcm.** make mismatch: 2 of the 25 tt samples it
  finished read -0.521 % (sample 14) and -0.505 % (sample 23), beyond the -0.5 % of the locked test-mode row
  (which the specification holds nominal at every corner; the project's rows hold it under 8 tt samples and
  10 at each other corner). Nominal: -0.46 % at tt, -0.12 % at fast_hot in the sign-off run (10 us edge); -0.37 % at tt with the 100 us edge. Open in signoff/pending (review:testmode_error_tt_samples).
- **Test-mode entry at slow_cold.** With the 100 us tm edge, 23 of 30 slow_cold samples of testmode_vin20
  stopped in the kick null's first entry (docs/failures.md, entry 20); with 10 us the sign-off run's 10
  slow_cold samples are listed with the test-mode items of signoff/pending where their runs stopped.

## Findings of design-review.md (F1 to F10) on the redesign

| id | test or run | result | run |
|---|---|---|---|
| F1 | trim_ac, every corner, samples | see R1 | sign-off run; make mismatch |
| F2 | testmode at each corner, printing the AC pole and the counted frequency | tt: pole 60.296 Hz, counted 60.020 Hz, -0.458 %; fast_hot: 59.868 and 59.793 Hz, -0.125 %; slow_cold: the run stopped at the tm edge (entry 20) | sign-off run |
| F5 | vcm_ac | -0.040 (tt), -0.025 (slow_cold), -0.103 dB (fast_hot) least gain over 0.5 to 500 Hz (hand-started signoff sim of vcm_ac, commit e71745f, 07:11 UTC); F5 asks +-0.1 dB: missed at fast_hot by 0.003 dB (signoff/pending) | CI's make records |
| F6 | buf_loop on the shipped buf and Cc | phase margin 70.7 / 73.1 / 69.4 deg (limit 45) into 2 pF | sign-off run |
| F7 | testmode prints g3's tail in normal and test mode | g3's tail in test mode over normal mode 0.1247 (signoff sim testmode, commit 9cd4eb8, the same bias; F7 band 0.1125 to 0.1375) | sign-off run |
| F8 | tone (5, 20, 50 mV pk-pk at 60 Hz) and vin_offset (R4) | tone at 5 / 20 / 50 mV pk-pk: 31.2 / 28.1 / 19.9 dB (tt), 42.2 / 33.2 / 20.4 dB (slow_cold), 48.0 / 42.2 / 25.0 dB (fast_hot): the project's 50 mV row **misses** at tt (signoff/pending); the tone under mismatch at slow_cold was a row in commit 7640550 and was dropped from the sign-off, not run to its end (issue 6, item 6, not done; sampled again at every corner since issue 12: "The sampled tone and count rows (D1, D2)"); vin_offset as R4 | sign-off run |
| F9 | noise | 67.6 / 63.7 / 75.4 uV rms (limit 200); shares at tt g2 52 %, g1 24 %, g3 23 %, buffer 0.4 % | sign-off run |
| F10 | headroom, the row ota_vds_margin_slow_cold | least margin at slow_cold 124.1 mV (g3; the row holds it >= 0); at fast_hot g1's and g2's output devices sit 14 mV and g3's 46 mV under 4 U_T + 50 mV (headroom, a hand-started `make records` of commit 7640550, 08:59 UTC), where the wells on the tails leave them the pair's Vsg; `make records` now runs headroom at its row's corner only, since the row judged the other corners too and failed the target | sign-off run; CI's make records |

# The first cut (commit 6c760aa)

Runs named below:
- **Sign-off run**: `signoff run signoff/notch.toml`, 2026-12-25, 00:14 to 00:40 UTC (1562 s for the
  spec check), every bench at tt, slow_cold and fast_hot, mismatch samples at tt (30 for trim_ac and offset, 8 for testmode_vin20); its table is the
  README's. Logs and per-run output in build/signoff/notch/spec/BENCH/CORNER/command.log (not committed).
- **Records**: `make records` (`signoff sim signoff/notch.toml vcm_ac headroom powerup buf_noise --corner
  tt,slow_cold,fast_hot --samples 0 --out build/records`), 2026-12-25, 00:14 UTC; powerup again after its fix (docs/failures.md,
  entry 10), `signoff sim signoff/notch.toml powerup --corner tt,slow_cold,fast_hot`.
- **Sizing**: `make size` (the sizing script's predictions from the gm/ID tables), the same day.
- **pytest**: `make test`, 84 tests, all passed (2026-12-25, and again in CI on a clean clone).
- **CI on a clean clone** (`HOME=$(mktemp -d) bash .ci/run`, 2026-12-25, 00:46 to 01:18 UTC, and again
  01:25 to 01:51 UTC with the tests beside the sign-off run) made the same sign-off table, figure for
  figure, both ending SIGNOFF OPEN with the one open row in signoff/pending.

## Findings of design-review.md

| id | test or run | result | run |
|---|---|---|---|
| F1 (g1 merged: one OTA is feedback and feedforward) | trim_ac, 30 mismatch samples at tt and the nominal run at each corner: attenuation at 60 Hz after trim, code from the AC pole frequency offset 0.5% the unfavourable way | worst of 30 samples 24.9 dB (tt sample 13), median 30.1 dB, best 43.0 dB; nominal: tt 26.9, slow_cold 36.3, fast_hot 42.3 dB; limit 20 dB. The fitted zero sits 0.46% above the pole at every corner (split budget 1.2%); the fitted residue e is -0.05 to -0.32% | sign-off run |
| F2 (test-mode error: ota_d, C1 = 2.25 C2, g1 gain) | testmode at each corner, printing the AC pole and counted frequencies it compares; cells/notch.sp has C1 = 9 and C2 = 4 units of 4 pF | tt: pole 59.729, counted 59.509 Hz, -0.368%; slow_cold: 60.004, 59.769 Hz, -0.392%; fast_hot: 59.880, 59.667 Hz, -0.356%; limit +-0.5%. g1's gain predicted 59.0 / 62.0 / 51.4 dB (tt / slow_cold / fast_hot): the 56 dB budget is missed at fast_hot and stands in signoff/pending | sign-off run; sizing |
| F3 (the count as the tester can make it) | testmode: settled normal mode, then tm and the 1 mV step together, crossings of the settled pre-step output plus 1 mV, rising and falling averaged (notch/tester.py, count_frequency); pytest: 22 counter cases in tests/cases/counter_cases.json (clean and seeded-noisy growing oscillations with the settled level 15 mV off, a threshold 0.5 mV off centre, three that never start, a count cut short, a centre 20 mV off the threshold, four bad time bases) | the count starts 83 to 196 ms after the switch and completes at every corner (row above); every pytest case passes, the never-starting and cut-short records with the TesterError that names what was seen | sign-off run; pytest |
| F4 (attenuation allocation) | trim_ac prints, beside atten_60_db, the codes chosen for f_pole (1 +- 0.5%), the worse one, its f_pole, f_zero, Q and e, and every code's fit | worst sample's terms below | sign-off run |
| F5 (C1 on vcm) | cells/notch.sp returns C1 to vcm; vcm_ac, a recorded AC run of one source common to vcm and vin, to out, 0.5 to 500 Hz, mid code | tt: -0.124 to -0.002 dB; slow_cold: -0.108 to +0.005 dB; fast_hot: -0.181 to -0.026 dB. The test asks 0 dB +- 0.1 dB: **missed** at every corner by up to 0.08 dB. The unnotched -1.5 v_c of the plan is gone; what is left: at tt -0.011 dB at 0.5 Hz, a dip to -0.124 dB at 75.7 Hz, -0.084 dB at 500 Hz. The 500 Hz figure is what C2/(C2 + Cp) gives for Cp about 1% of C2 (0.15 pF from y to ac ground), and the same Cp would put the zero sqrt(1 + Cp/C2), about 0.46%, above the pole, as trim_ac fits it; the biquad raises the error near its pole. Likely parts of Cp, not yet separated by a run: the gates on y (g1, g3 through tmsw, the buffer) to their n-wells at vdd. Open in signoff/pending (review:F5_vcm_common_gain) | records (hand probe of the tt deck for the frequencies) |
| F6 (buf closes its loop at the top) | buf has the port inn; notch.sp ties out to it; buf_loop breaks the loop between out and inn on the shipped buf and the shared Cc (cells/cc.sp) | phase margin tt 66.0, slow_cold 69.1, fast_hot 64.5 deg (limit 45); unity-gain frequency 24 to 29 kHz | sign-off run |
| F7 (g3's test-mode branch switched at the bias level) | testmode prints g3's tail current before and after tm rises | tt 244.7 / 30.72 pA, ratio 0.1256; slow_cold 245.8 / 30.83 pA, 0.1254; fast_hot 249.5 / 31.94 pA, 0.1280; limit 1/8 +- 10% (0.1125 to 0.1375) | sign-off run |
| F8 (input range) | the next issue's (architecture.md, "Build order", step 2). Made here in part: the tone bench runs 5, 20 and 50 mV pk-pk 60 Hz tones at the worse trimmed code, in a transient. The AC run with vin 20 mV from vcm is not built | attenuation of the tone at 5 / 20 / 50 mV pk-pk: tt 46.3 / 36.8 / 21.5 dB; slow_cold 36.9 / 45.3 / 21.3 dB; fast_hot 42.7 / 50.3 / 25.0 dB | sign-off run |
| F9 (noise: mirror flicker counted) | noise at each corner prints the shares of the blocks in the output noise (sum of ngspice's per-device integrated noise, squared) | 66.97 / 63.82 / 73.53 uV rms (tt / slow_cold / fast_hot; limit 200). Shares at tt: g2 52.0%, g1 24.1%, g3 23.7%, buffer 0.3%; the same order at the other corners | sign-off run |
| F10 (headroom) | headroom, a settled transient, prints each OTA's least Vds margin over 4 U_T + 50 mV at every corner; the row ota_vds_margin_slow_cold holds it at slow_cold | least margin tt 97.1 mV (g3), slow_cold 134.7 mV (g3), fast_hot 5.9 mV (g3's mirror, at Vds 0.174 V) | records; sign-off run (slow_cold row) |

### F4: the worst sample's terms

tt sample 13 (the worst of 30, 24.9 dB), from its trim_ac log: codes 17 (for f_pole x 1.005) and 18 (for
f_pole x 0.995); the worse is code 18, f_pole 60.685 Hz, f_zero 60.970 Hz, Q 1.756, e -0.31%. Against the
allocation of F4 (|H| <= 0.089 at Q 1.6): the pole sits 1.14% above 60 Hz (half a step and the 0.5%
test-mode allowance the search adds), the zero 0.47% above the pole (the split's budget is 1.2%), so the
zero is 1.62% from 60 Hz; and Q 1.756 is above the 1.6 of the allocation: g3 is 14% weak against g1 and g2
in this sample. Likely causes, not yet separated by a run: g3's tail is one device of W 0.15 um, L 100 um,
and ota_d's offset (sigma 4.8 mV, make size) unbalances its pair at the operating point, which lowers its
gm in weak inversion. |H| = 2 Q d_zero = 2 x 1.756 x 0.0162 = 0.057,
24.9 dB, as the fit gives. The nominal tt run: code 17, f_pole 60.613 Hz, Q 1.503, e -0.32%, 26.9 dB.

## Review cases of the plan (second review)

The issue that carried these cases asked for them in doc/design_review.rst; the project keeps its review
record in this file, so they stand here.

**1. Reversing g3 kicks the oscillator.** Held for the plan: with vin starting 20 mV above vcm, the swing
that raising tm alone leaves at out was 33.3 to 79.1 mV pk-pk over 8 mismatch samples at tt (testmode_vin20,
kick_unnulled_pp_mv), above the 30 mV limit before any count. Fixed as the case suggests: the tester's
procedure first nulls the kick (notch/tester.py, null_kick; trim_procedure calls it once at mid code):
it adjusts vin's DC until tm alone leaves out under 5 mV pk-pk, in at most five entries (since commit 562d544
it also stops once the kick is under 0.1 mV, where what is left is a part vin's DC does not move:
docs/failures.md, entry 23). The testmode
bench runs the null before its count; the project's rows testmode_error_vin20_mismatch and
testmode_swing_vin20_mismatch (signoff/notch.toml) run it with vin starting 20 mV above vcm, 8 mismatch
samples at tt (signoff runs mismatch samples at the typical corner only). Sign-off run: the null took 3
or 4 entries and left 0.46 to 4.59 mV pk-pk with vin 6.5 mV below to 3.3 mV above vcm; f_err_pct -0.420
to +0.168%, vpp_end_mv 17.7 to 25.0 mV. At vcm (testmode, no offset) the null's first entry already
passed at each corner (0.40 to 3.58 mV pk-pk). pytest covers the null on synthetic records
(tests/cases/null_cases.json: vin 20 mV above vcm, a 7 mV g3 offset, noise, a kick deaf to vin).

**2. A 60 Hz tone at the rated input moves the notch.** Checked by its shortest run, a transient with the
port's full 50 mV pk-pk at 60 Hz at the trimmed codes, at every corner (benches/tone.py). It did not
hold on the transistors: the attenuation for the tone is 21.5 dB (tt), 21.3 dB (slow_cold) and 25.0 dB
(fast_hot), against the 18.9 dB the case estimates. The case is kept as the project's row
attenuation_60hz_tone_50mvpp (at least 20 dB at every corner), which holds; the 0.25 pF from y to vcm is
not added. The margin at slow_cold is 1.3 dB.

## Found in the runs, not in a review

- **Trim range at the corners.** The untrimmed pole is at 59.73 Hz (tt), 50.39 Hz (slow_cold) and 72.27 Hz
  (fast_hot) at mid code, so the codes found are 16 to 17, 29 and 4 (trim_ac, sign-off run): two codes
  (about 2.4%) are left at the top at slow_cold and four at the bottom at fast_hot, for mismatch and the
  test-mode error. The design review expected codes 9 to 23; the capacitors' corners (+-10% at wcs and
  bcs, known-traps.md) and the supply's effect on the bias copies account for the rest. Mismatch samples
  run at tt only; a slow_cold sample whose pole sits 2.5% low would fall off the range. For the next
  issue (corners and mismatch).
- **Power-up end level.** powerup comes up at every corner (g1's tail 546 pA at tt), but out settles
  4.1 mV (tt) and 5.9 mV (slow_cold) from the operating point's level; docs/failures.md, entry 10, and
  signoff/pending.

# Corner crossings (design-review D9)

Placed at the end of this record, outside the first cut's part. D9 asks each block's shortest bench to run once,
outside CI, at the crossings that the specification's ranges allow: slow and cold (the locked slow_cold); fast and
hot at low supply (ff, 70 C, 1.08 V); the passives against the transistors (capacitors wcs with ff devices, bcs with
ss devices). The table is of nominal runs; the trim range under mismatch at the passives' crossings is the sampled
run below it. Every figure below is from one of the runs named here; this part replaces the figures of an earlier
crossings run (commit f2655fb, tmsw from its schematic), which the runs here repeat with all five cells extracted.

Runs named in this part, all 2026-12-26, commit b0fe6ee in a worktree of that commit with nothing uncommitted, on
the extracted ota, ota_d, bias, buf and tmsw (`make extract`, which `make crossings` runs first; C1, C2 and Cc the
kit's cap_cmim in cells/notch.sp), at most 3 ngspice runs at once, one thread each, on a machine shared with
other runs:
- **Crossings run**: `make crossings`, 02:54:05 to 02:59:34 UTC (5 min 29 s with `make extract`). The target runs,
  each into build/crossings/NAME/ with its printout in NAME.txt:
  - `signoff sim signoff/CONFIG.toml BENCH --corner slow_cold,fast_hot --at vdd=1.08 --samples 0 -j 3` for ota_gm
    (ota.toml), ota_d_gm (ota_d.toml), bias_tail (bias.toml), buf_ol (buf.toml), tmsw_pass (tmsw.toml), and
    notch_ac and trim_ac (notch.toml). slow_cold's supply is 1.08 V already, so that column is the locked slow_cold
    itself; at fast_hot the supply alone moves: iptat stays 22.87 nA (70 C) and the passives bcs.
  - `signoff sim benches/crossings.toml notch_ac trim_ac ota_gm ota_d_gm bias_tail buf_ol tmsw_pass --samples 0 -j
    3`: fast_hot_wcs (ff, 1.32 V, 70 C, iptat 22.87 nA, res, cap and hbt wcs) and slow_cold_bcs (ss, 1.08 V, 0 C,
    iptat 18.20 nA, res, cap and hbt bcs). benches/crossings.toml is a configuration of kind models with the
    library, cells, netlists and [spice] options of signoff/notch.toml and no rows of its own (`signoff validate`
    reads it clean); it is not in signoff/, so neither make signoff nor .ci/run runs it. It now takes tmsw from its
    extracted netlist like the other cells, and runs tmsw_pass as it runs the other cells' benches.
- **Passives samples**: `signoff sim benches/crossings.toml trim_ac --corner fast_hot_wcs,slow_cold_bcs --samples 10
  -j 3 --out build/crossings/passives_samples`, 02:59:51 to 03:05:03 UTC (5 min 12 s): 10 mismatch samples (seeds
  1 to 10, the kit's *_mismatch sections, cap_wcs_mismatch and cap_bcs_mismatch among them) at each of the two
  corners, 20 runs. `--corner` is needed: with no row, signoff sim samples a bench at one corner only, the typical
  one, or where none is typical the first listed. Checked by `signoff sim benches/crossings.toml tmsw_pass --samples
  2 -j 2` (same commit, into a scratch folder under build/): both samples ran at fast_hot_wcs, none at
  slow_cold_bcs.
- **First crossings run**: `make crossings`, 02:44:09 to 02:49:36 UTC, on the Makefile and benches/crossings.toml
  of commit b0fe6ee and the notch/spice.py before it: trim_ac at slow_cold_bcs stopped at code 10 with "Transient op
  failed, timestep too small" and gave no value; every other run gave the figures below, digit for digit. Cause
  and fix, with two hand runs of that deck: docs/failures.md, entry 33 (the fallback's failure now gets the second
  start from ngspice's own start, as entry 6 meant).

Each figure is judged against its row: the cell rows of signoff/ota.toml, ota_d.toml, bias.toml, buf.toml and
tmsw.toml; the locked rows of signoff/notch.limits.toml for notch_ac (notch 54 to 66 Hz at mid code, a row held at
tt only) and trim_ac (attenuation at 60 Hz >= 20 dB, gain at 20 and 200 Hz within +-1 dB); and the project's
trim_code_margin (at least 2 codes from either end). Wall time is each run's, from its run folder's first file to
its last.

Crossings run (nominal):

| bench (row) | slow_cold: ss, 1.08 V, 0 C, passives wcs | fast_hot at 1.08 V: ff, 70 C, passives bcs | fast_hot_wcs: ff, 1.32 V, 70 C, passives wcs | slow_cold_bcs: ss, 1.08 V, 0 C, passives bcs |
|---|---|---|---|---|
| ota_gm (7 to 11 nS) | 10.051 nS, met (0.6 s) | 7.925 nS, met (0.5 s) | 7.961 nS, met (0.4 s) | 10.051 nS, met (0.5 s) |
| ota_d_gm (3.1 to 4.9 nS) | 4.407 nS, met (0.4 s) | 3.220 nS, met, 0.12 nS above the floor (0.4 s) | 3.225 nS, met (0.4 s) | 4.407 nS, met (0.4 s) |
| bias_tail (0.56 to 0.62 nA) | 0.5893 nA, met (1.2 s) | 0.5728 nA, met, 0.013 nA (2.3 %) above the floor (1.3 s) | 0.5813 nA, met (4.6 s) | 0.5893 nA, met (1.2 s) |
| buf_ol, pm_deg (60 to 85 deg) | 74.11 deg, met; ugf 47.6 kHz, a0 102.2 dB (0.6 s) | 70.64 deg, met; ugf 56.9 kHz, a0 90.9 dB (0.5 s) | 73.02 deg, met; ugf 47.3 kHz, a0 91.0 dB (0.5 s) | 71.88 deg, met; ugf 57.6 kHz, a0 102.2 dB (0.6 s) |
| tmsw_pass, err_uv (at most 100 uV) | 0.0033 uV, met (0.6 s) | 0.137 uV, met (0.6 s) | 0.074 uV, met (0.6 s) | 0.0033 uV, met (0.6 s) |
| notch_ac, f_notch_hz at mid code (54 to 66 Hz, row at tt only) | 55.91 Hz, inside; depth 48.2 dB (12.7 s) | 64.77 Hz, inside; depth 52.5 dB (9.8 s) | **53.74 Hz, 0.26 Hz under the band**; depth 48.4 dB (9.6 s) | **68.23 Hz, 2.23 Hz over the band**; depth 45.5 dB (12.7 s) |
| trim_ac, atten_60_db (>= 20 dB) | 43.26 dB, met (45.5 s) | 25.70 dB, met (47.5 s) | 28.68 dB, met (37.0 s) | 25.73 dB, met (246.7 s, of which 191.5 s the first start at code 10) |
| trim_ac, gain_20_rel_db / gain_200_rel_db (+-1 dB) | -0.252 / -0.255 dB, met | -0.242 / -0.281 dB, met | -0.245 / -0.260 dB, met | -0.250 / -0.272 dB, met |
| trim_ac, codes high / low and code_margin (>= 2) | 21 / 21, margin 10, met | 11 / 12, margin 11, met | 24 / 25, margin 6, met | 8 / 9, margin 8, met |
| trim_ac, the worse code's f_pole, f_zero, Q, e | 59.911 Hz, 60.107 Hz, 1.522, -0.263 % | 60.735 Hz, 61.014 Hz, 1.546, +0.190 % | 60.489 Hz, 60.712 Hz, 1.548, +0.190 % | 60.781 Hz, 61.018 Hz, 1.530, -0.342 % |
| trim_ac, op_retries | 0 | 0 | 0 | 1 (code 10, entry 33) |

Passives samples (trim_ac, 10 mismatch samples at each passives crossing; codes high / low, code_margin the least
distance of the two from code 0 or 31):

| sample (seed) | fast_hot_wcs: atten_60_db, codes, code_margin | slow_cold_bcs: atten_60_db, codes, code_margin |
|---|---|---|
| 1 | 31.74 dB, 21 / 22, 9 | 35.76 dB, 6 / 6, 6 |
| 2 | 31.17 dB, 25 / 26, 5 | 34.25 dB, 10 / 10, 10 |
| 3 | 27.97 dB, 24 / 25, 6 | 44.63 dB, 8 / 8, 8 |
| 4 | 37.37 dB, 23 / 23, 8 | 42.11 dB, 7 / 7, 7 |
| 5 | 29.84 dB, 19 / 20, 11 | **25.77 dB, 3 / 4, 3** |
| 6 | 30.72 dB, 26 / 27, **4** | 27.97 dB, 10 / 11, 10 |
| 7 | **25.29 dB**, 23 / 24, 7 | 36.06 dB, 7 / 7, 7 |
| 8 | 33.23 dB, 24 / 25, 6 | 30.84 dB, 8 / 9, 8 |
| 9 | 27.25 dB, 24 / 25, 6 | 37.38 dB, 8 / 8, 8 |
| 10 | 31.70 dB, 26 / 27, **4** | 29.92 dB, 10 / 11, 10 |
| least (row) | 25.29 dB (>= 20, met); codes 19 to 27; margin 4 (>= 2, met) | 25.77 dB (>= 20, met); codes 3 to 11; margin 3 (>= 2, met) |

In the same samples: gain at 20 and 200 Hz after trim -0.289 to -0.160 dB (fast_hot_wcs) and -0.325 to -0.130 dB
(slow_cold_bcs), met; Q at the worse code 1.43 to 1.90 and 1.34 to 2.10, 3 and 4 samples outside design-review
R3's 1.3 to 1.7 (a target already missed at the locked corners and pending as review:R3_q_spread; 2.10 is above
make mismatch's 2.08 at slow_cold); e +0.149 to +0.241 % and -0.434 to -0.298 %; every run gave a value,
op_retries 0 in all 20; wall time 29 to 48 s a sample at fast_hot_wcs and 39 to 59 s at slow_cold_bcs.

Every block works at every crossing: each run of the crossings run converged (trim_ac at slow_cold_bcs at the
second start of one code, entry 33) and each cell row, tmsw's among them, and each trimmed row is met. What the runs
show:
- **tmsw**'s largest error at any crossing is 0.137 uV, under a seven-hundredth of its 100 uV limit, at fast_hot at
  1.08 V (0.074 uV at 1.32 V, fast_hot_wcs, whose devices are fast_hot's): the lower supply drives the on switches'
  gates less (a reading, not checked by a run). Its deck has no kit passive, so slow_cold_bcs gives slow_cold's
  figure.
- **The untrimmed notch leaves 54 to 66 Hz at both passives crossings**: 53.74 Hz at fast_hot_wcs and 68.23 Hz at
  slow_cold_bcs (mid code). The locked row notch_centre_untrimmed binds at tt only, so no row is missed; what the
  spread costs is trim range. At the locked extremes the capacitors' +-10 % (the kit's cap_bcs is 0.9 times
  typical, wcs 1.1) partly offsets the Gm's move with temperature (ota's Gm is 10.05 nS cold, 7.9 nS hot in these
  runs); at the crossings the two add: high Gm with small capacitors at slow_cold_bcs, low Gm with large ones at
  fast_hot_wcs.
- **The trim range under mismatch there holds**: over 10 samples a crossing the codes found are 19 to 27
  (fast_hot_wcs) and 3 to 11 (slow_cold_bcs), the least margin 4 and 3 codes (the row asks 2), the least trimmed
  attenuation 25.29 and 25.77 dB. The 10 samples spread the margin with a sigma of 2.2 codes about a mean of 6.6
  (fast_hot_wcs) and 7.7 (slow_cold_bcs); three such sigmas under those means is -0.1 and 1.2 codes, under the row's 2
  (an estimate from these 10 samples, not a run). make mismatch gave 5 and 6 at the locked slow_cold and fast_hot over
  30 samples; 30 samples at the crossings were not run.
- **Low supply at fast_hot** moves the untrimmed notch to 64.77 Hz and the codes to 11 and 12; it leaves the least
  margins of the cell rows: ota_d's Gm 3.9 % and bias's tail copy 2.3 % above their floors (the copy loses about
  1.5 % from fast_hot's 1.32 V; fast_hot_wcs, whose devices and supply are fast_hot's, gives 0.5813 nA).
- With tmsw extracted, trim_ac moves by at most 0.22 dB against the earlier run on its schematic (43.26 against
  43.47 dB at slow_cold) and finds the same codes at every crossing; notch_ac's centre moves by at most 0.011 Hz, and
  the cells' own benches give the same figures.
- ota_gm, ota_d_gm, bias_tail and tmsw_pass have no kit passive in their decks (the extracted capacitances are plain
  C), so their slow_cold_bcs figures equal slow_cold's; the cap corner reaches buf_ol through Cc (a cap_cmim) and
  the IP through C1, C2 and Cc.
- bias_tail's operating point at fast_hot_wcs was found by source stepping after both gmin steppings failed (its
  run.log), as in the earlier run, which found the same at the locked fast_hot: it is the bias deck's at ff, 70 C,
  1.32 V, not the crossing's.

The earlier run's proposal (a pending entry review:D9_trim_margin_crossings, for the trim range under mismatch at
the passives' crossings) is answered by the passives samples: every sample holds the code margin and the trimmed
attenuation, so no pending entry is needed for it. Its estimate, codes up to 29 or 30 at fast_hot_wcs, was not borne
out (27 the highest); slow_cold_bcs, at code 3, came nearer its end. The samples are records, not rows: keeping them as a
row like trim_code_margin_corners needs the crossed corners in a configuration that CI runs.

Not run, and why:
- Mismatch samples of any bench but trim_ac, and of trim_ac at the low-supply crossing (fast_hot at 1.08 V; the
  locked slow_cold's are make mismatch's, commit 562d544, on the cells before tmsw was extracted): D9 asks the
  shortest benches once; the open question was the trim range at the passives' crossings.
- 30 samples at the passives' crossings, as make mismatch runs at the locked corners: 10 were asked for.
- The other benches (buf_loop, testmode, noise, offset and the rest) and other crossings (ss at 1.32 V, ff at 0 C):
  not among D9's shortest benches and crossings.

pytest after the change to notch/spice.py, same commit: 147 passed without the integration test (`python3 -m pytest
-q tests -k "not integration"`), and the integration test (tests/test_trim_integration.py, schematic at tt) passed
alone in 7 min 12 s, 03:06 to 03:13 UTC.

# PTAT input range and ADC acquisition window (records)

Two records, not rows: benches/ptat_range.py and benches/acq_window.py are [[bench]] entries of signoff/notch.toml
that no [[spec]] names, so neither `signoff run` nor CI runs them. Both ran nominal at the three locked corners on
the extracted ota, ota_d, bias, buf and tmsw (`make extract`, which both targets run first; C1, C2 and Cc from
cells/notch.sp), on 2026-12-26, as one `make ptat acquisition` in a worktree of commit b7f2ab0 with nothing
uncommitted: at most 3 ngspice runs at once, one thread each, on a machine shared with other runs. Mismatch samples
of either bench were not run.

## PTAT input range (make ptat)

- **Run**: `make ptat`, that is `signoff sim signoff/notch.toml ptat_range --corner tt,slow_cold,fast_hot --samples 0
  -j 3 --out build/ptat`, commit b7f2ab0, 09:03 to 09:30 UTC (tt 20 min, slow_cold 26 min, fast_hot 16 min); the
  printout is build/ptat.txt, each factor's line in build/ptat/spec/ptat_range/CORNER/command.log.
- **Bench**: the corner's {iptat} scaled by k in the deck (`.param iptat=` k times the corner's value after signoff's
  header, each factor's source value read back from an operating point of the same deck); at each k the two codes of
  trim_ac's search (notch.trim.sweep: f_pole (1 + 0.005) and f_pole (1 - 0.005) nearest 60 Hz); k stepped by 2 %
  down from 1 and up from 1, at most 25 steps a side, until a code reached 0 or 31. k_low and k_high are the last
  factors whose two codes both lie in 1..30; the figures' resolution is the 2 % step.

| corner | iptat | codes at k = 1 | k_low (codes) | stopped at (codes) | k_high (codes) | stopped at (codes) | op_retries |
|---|---|---|---|---|---|---|---|
| tt | 20.00 nA | 15 / 16 | 0.82, -18 % (29 / 30) | 0.80 (31 / 31) | 1.30, +30 % (1 / 1) | 1.32 (0 / 0) | 0 |
| slow_cold | 18.20 nA | 21 / 21 | 0.90, -10 % (29 / 29) | 0.88 (30 / 31) | 1.40, +40 % (1 / 1) | 1.42 (0 / 1) | 3 |
| fast_hot | 22.87 nA | 10 / 11 | 0.76, -24 % (28 / 29) | 0.74 (30 / 31) | 1.20, +20 % (1 / 1) | 1.22 (0 / 0) | 0 |

- **What the figures say**: nominal at each corner, the trim absorbs a PTAT input from 18 % low to 30 % high at tt,
  10 % low to 40 % high at slow_cold and 24 % low to 20 % high at fast_hot; at all three, from 10 % low to 20 % high.
  The sides are uneven because the code at k = 1 is not mid code at slow_cold (21) and fast_hot (10, 11); the
  spans k_high / k_low, 1.59 / 1.56 / 1.58, are all near the trim range's own, code 31's pole over code 0's at k =
  1: 1.62 / 1.61 / 1.59 (the first run below). Held to trim_code_margin's 2 codes in place of 1, the factors are
  0.84 to 1.26 (tt), 0.90 to 1.38 (slow_cold) and 0.76 to 1.16 (fast_hot), from the same lines.
- **Not run**: mismatch samples. make mismatch (commit 562d544) found codes 11 to 20 at tt, 15 to 26 at slow_cold and 6
  to 14 at fast_hot over 30 samples, up to 4, 6 and 4 codes from the nominal run's; k moves by 1.2 to 2.2 % a code in
  the steps above, so such a sample has up to about 5 to 12 % less room on that side (a reading, not a run).
- **The first run, and its failure**: `make ptat acquisition` at commit d8ec614, 07:57 to 09:00 UTC, with the bench's
  first search, all 32 codes in one ngspice run at each factor (notch.trim.sweep_all; its printout is kept as
  build/ptat_d8ec614.txt; that make was stopped during the ptat runs, which went on to their end, so its acquisition
  step did not run). At slow_cold the bench stopped at k = 0.98 and exited non-zero: the 32-code run's operating point
  fell back to a transient one at codes 0, 1, 6 and 13, and code 0, run on its own, fell back again from the nodeset
  and from ngspice's own start (OperatingPointError; the kind of docs/failures.md, entries 6 and 33). At k = 1 the
  same run had fallen back at codes 3 and 10, which converged from ngspice's own start. tt and fast_hot ran to the end
  and found the same two codes as the search of commit b7f2ab0 at every one of their 27 and 25 factors, hence the
  same k_low and k_high. The bench now uses trim_ac's search, which evaluates only the codes about its picks (commit
  b7f2ab0); at slow_cold 3 of its codes needed the second start, and none failed from both. That run gives the trim
  range at k = 1: code 0's to code 31's pole 45.71 to 73.89 Hz (tt), 42.24 to 68.19 Hz (slow_cold), 50.11 to 79.43 Hz
  (fast_hot).

## ADC acquisition window (make acquisition)

- **Run**: `make acquisition`, that is `signoff sim signoff/notch.toml acq_window --corner tt,slow_cold,fast_hot
  --samples 0 -j 3 --out build/acquisition`, commit b7f2ab0, 09:30 to 10:03 UTC, after make ptat in the same make;
  the printout is build/acquisition.txt, each window's line in build/acquisition/spec/acq_window/CORNER/command.log.
  op_retries 0 at every corner.
- **Bench**: adc_load's (benches/adc_load.py, whose load, signal, read windows and levels() it imports; adc_load's
  printout is unchanged): mid code 16 (not the trimmed code), normal mode, vin = vcm + 10 Hz at 50 mV pk-pk; out into
  the ADC's 2 pF, reset to vss and connected through 1 kohm for a window of W once every 1 ms (reset opens 20 us
  before the window and closes 20 us after it), against the same IP into a fixed 2 pF; one run of the fixed load read
  at every window's end, one run of the switched load a window length. The figure is the signed worst of sample -
  fixed output over the 11 windows read from the sine's trough to its peak, after 10 windows.

| window | tt | slow_cold | fast_hot |
|---|---|---|---|
| 50 us | +2.5 uV | +7.8 uV | -3.7 uV |
| 40 us | +9.4 uV | +8.1 uV | +10.5 uV |
| 30 us | +45.9 uV | -3.0 uV | +71.8 uV |
| 25 us | +43.1 uV | -31.3 uV | +92.5 uV |
| 20 us | -104.2 uV | -93.9 uV | -58.6 uV |
| 15 us | **-412.9 uV** | **+1752 uV** | **-823.6 uV** |
| 10 us | **+14 210 uV** | **+24 480 uV** | **+2 667 uV** |
| 5 us | **+55 110 uV** | **+51 590 uV** | **+36 670 uV** |
| shortest window within 293 uV | 20 us | 20 us | 20 us |

- **What the figures say**: nominal, the buffer settles the ADC's 2 pF to 1 LSB of 12 bits (293 uV) within a 20 us
  window at every corner, with 189 / 199 / 234 uV to spare at tt / slow_cold / fast_hot; at 15 us every corner misses
  (bold). Windows between 15 and 20 us were not run. At 50 us the bench gives adc_load's figures of the sign-off run
  (2.5 / 7.8 / -3.7 uV, README.md, "Results"): the same deck. At 20 us the error moves with the output's level over the
  half period, from the trough's window to the peak's: -43.5 to -104.2 uV at tt, -90.0 to +43.7 uV at slow_cold, +9.5
  to -58.6 uV at fast_hot; at slow_cold and fast_hot the worst error's sign also changes between window lengths (30,
  25 and 20 us). Node y's part of the worst window stays within 1.5 to 3.7 uV from 20 to 50 us, is 0.3 to 7.5 uV at
  15 us and 14 to 84 uV at 10 and 5 us: at 20 us and longer the load barely moves the loop behind the buffer.
- **Not run**: mismatch samples; the trimmed codes (mid code 16, as adc_load); windows between 15 and 20 us.
