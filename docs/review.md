# daymark-notch: design-review findings and review cases, with their runs

Each finding of design-review.md (F1 to F10) and each case of the second review of the plan, with the
test or run that shows it closed, its result, and the run that made the result. All figures are on the
schematic (transistors, cap_cmim capacitors; nothing is drawn yet).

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
it adjusts vin's DC until tm alone leaves out under 5 mV pk-pk, in at most five entries. The testmode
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
