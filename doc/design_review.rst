daymark-notch: the design review's table
========================================

One row a finding: F1 to F10 from the review of the plan (design-review.md, first table), C1 and C2 from
the plan's second review (issue 4; docs/review.md, "Review cases of the plan (second review)", cases 1 and
2), R1 to R8 from design-review.md, "Review of the first cut", D1 to D9 from its "Review of the drawn core"
and V1 to V5 from its "The revision read again". The table states no figure of its own: docs/review.md keeps
the runs and their figures, and each row names the sections of docs/review.md where its runs are, by title:
the three titles that end in "(issue 6, continued)" without that ending, and the longest of them, "The
test-mode count's spread found; the mirrors' area, the doublet and a smaller ota_d pair tried", by its first
words. signoff/pending's entries are named by key, docs/failures.md's by entry number.

Severity, of the failing case as the review found it:

- **high**: a binding row of the specification (signoff/notch.limits.toml) can fail, or goes unjudged, in
  conditions the specification allows;
- **medium**: a budget line of architecture.md, a project row of signoff/notch.toml or a test the review
  asks for can fail; no binding row moves;
- **low**: documentation, tooling or process; no figure moves.

Status, first in the last column:

- **closed**: the test or run named shows it;
- **open**: listed in signoff/pending under the key named, or, where it says so, not listed;
- **built, not yet recorded**: the fix and its test are in the project, and no run of the test is recorded
  yet;
- **see signoff/pending**: the row is listed there while a sampled figure misses, with its attempts.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 27 34

   * - id
     - failing case
     - severity
     - fix (or why none)
     - status; test or run that covers it
   * - F1
     - g1 and g5 as two OTAs: the split of their Gm, and mirrors big enough to match it, cost the main
       figure.
     - high
     - One OTA, g1, is both feedback and feedforward (g5 = g1 by construction); four 5T OTAs.
     - **Closed.** Rows ``attenuation_60hz_trimmed`` (30 at tt), ``attenuation_60hz_trimmed_corners``
       (10 at slow_cold, fast_hot), bench trim_ac; make mismatch. docs/review.md: "make mismatch on the
       extracted cells" (R1).
   * - F2
     - The count reads below the AC pole: g_o1 with g3 flipped, g3's mirror delay, growth, tanh.
     - high
     - C1 = 2.25 C2; g1's gain >= 56 dB every corner; g3 in its own cell, ota_d, mirror node <= 20 fF.
     - **Open in part.** Row ``testmode_frequency_error``, bench testmode (prints the pole and the count):
       met at every corner in the extracted run (docs/review.md, "The stall removed and the cells
       extracted", R5). The fix's budget lines are in signoff/pending: ``budget:ota_gain_fast_hot``,
       ``budget:ota_d_mirror_node``.
   * - F3
     - The count as stated cannot run on silicon: tm already high gives a slew-limited cycle; a threshold
       at vcm misses swings centred off it.
     - high
     - tm rises with the 1 mV step from the settled normal-mode state; crossings of the settled pre-step
       output plus 1 mV, rising and falling averaged (notch/tester.py).
     - **Closed.** Bench testmode; tests/test_tester.py (tests/cases/counter_cases.json). docs/review.md:
       "The first cut (commit 6c760aa)", "Findings of design-review.md" (F3).
   * - F4
     - The attenuation allocation spends all of ``|H| = 0.1`` before physics; trim DNL and g3's Q spread
       not counted.
     - high
     - Allocation against ``|H| <= 0.089`` at Q 1.6: half step, DNL 0.1 %, test mode 0.5 %, split 1.2 %,
       e <= 1 %.
     - **Open.** Bench trim_ac prints each code's f_pole, f_zero, Q and e; the worst sample's terms are
       recorded for the first cut only (docs/review.md, "F4: the worst sample's terms"). Two lines of the
       allocation in signoff/pending: ``review:R3_q_spread`` (Q), ``budget:bias_dnl`` (DNL).
   * - F5
     - C1 returned to vss: 60 Hz common to vcm and vin reaches out unnotched.
     - medium
     - C1's bottom plate on vcm; vcm's port carries C1's current.
     - **Open**: signoff/pending, ``review:F5_vcm_common_gain``. Bench vcm_ac (make records), 0 dB +- 0.1 dB
       over 0.5 to 500 Hz. docs/review.md: "Findings of design-review.md (F1 to F10) on the redesign"
       (F5); "The test-mode count's spread found ..." (F5, small-pair run, not merged).
   * - F6
     - buf closes its loop inside the cell: no deck can break it, so buf_loop would judge another circuit.
     - high
     - buf gets an inverting-input port; the top ties out to it; Cc is one cell (cells/cc.sp) that the top
       and the bench share.
     - **Closed.** Row ``buffer_phase_margin``, bench buf_loop, on the shipped buf and Cc; extracted run
       (docs/review.md, "The stall removed and the cells extracted").
   * - F7
     - g3's test-mode tail, switched at the pA level, leaks as much at fast_hot: the 1/8 ratio is lost.
     - high
     - g3's branch switched at the 20 nA level inside bias, then scaled down.
     - **Closed.** Bench testmode prints g3's tail in both modes (1/8 +- 10 %; printed, not a row); make
       mismatch. docs/review.md: "make mismatch on the extracted cells" (test-mode count).
   * - F8
     - A 50 mV pk-pk 60 Hz tone compresses g5 and g2 and drops the zero; vin off vcm moves the notch.
     - high
     - The merged g1 moves zero and pole together; C1 > C2; vin's DC within 20 mV of vcm, a port
       condition (datasheet, "Ports").
     - **Closed nominally.** Rows ``attenuation_60hz_tone_50mvpp`` (bench tone, 5, 20 and 50 mV pk-pk)
       and ``attenuation_60hz_vin_offset`` (bench vin_offset); limits in the datasheet, "Drift once
       trimmed, supply rejection, input range"; extracted run (docs/review.md, "The stall removed and the
       cells extracted", R4, F8). Under mismatch: D1.
   * - F9
     - In weak inversion the NMOS mirror's flicker refers 1:1 to the input; the noise budget left it out.
     - medium
     - The noise budget counts mirror flicker.
     - **Closed.** Row ``noise_out_0p5_500hz``, bench noise (prints each block's share); extracted run
       (docs/review.md, "The stall removed and the cells extracted"); "Findings of design-review.md (F1
       to F10) on the redesign" (F9).
   * - F10
     - The tails' Vds at slow_cold near the PMOS pairs' floor.
     - medium
     - Every Vds >= 4 U_T + 50 mV at slow_cold, an ota budget line.
     - **Closed at slow_cold.** Row ``ota_vds_margin_slow_cold``, bench headroom (make records); extracted
       run (docs/review.md, "The stall removed and the cells extracted"). Under the floor at fast_hot:
       signoff/pending, ``budget:ota_gain_fast_hot``; V4.
   * - C1
     - Case 1, "Reversing g3 kicks the oscillator": with vin 20 mV above vcm, raising tm leaves a swing
       over 30 mV before any count.
     - high
     - The tester's kick null (notch/tester.py, null_kick) before the count, in the bench and in
       trim_procedure.
     - **Open in part.** Rows ``testmode_swing_vin20_mismatch``, ``testmode_swing_vin20_corners``,
       ``testmode_error_vin20_mismatch``, ``testmode_error_vin20_corners`` (bench testmode_vin20);
       tests/test_tester.py (tests/cases/null_cases.json); make mismatch. The error rows are open:
       signoff/pending, ``notch:spec:testmode_error_vin20*``. The swing passes its rows' 10 samples, but
       make mismatch shows slow_cold samples over 30 mV; not in signoff/pending. docs/review.md: "Review
       cases of the plan (second review)"; "make mismatch on the extracted cells"; "The test-mode count's
       spread found ...".
   * - C2
     - Case 2, "A 60 Hz tone at the rated input moves the notch": tanh compression at 50 mV pk-pk
       pulls the notch off 60 Hz.
     - high
     - None in the circuit then: the case was kept as a row (the 0.25 pF from y to vcm not added). The
       zero's place is now the revision's (D1).
     - **Closed nominally.** Row ``attenuation_60hz_tone_50mvpp``, bench tone; extracted run (docs/review.md,
       "The stall removed and the cells extracted", R4, F8); "Review cases of the plan (second review)".
       Under mismatch: D1.
   * - R1
     - The main figure failed at slow_cold under mismatch; the untrimmed pole spread wide at tt; the
       sign-off sampled tt only.
     - high
     - Bias redesigned: copies of separate unit instances, long cascoded NMOS units; R2's supply term
       removed; rows sampled at every corner; the thick-oxide mirrors (D3, V2).
     - **Closed.** make mismatch (30 tt samples, trim_ac): sigma(f_pole) at mid code within R1's 1.5 %. Rows
       ``attenuation_60hz_trimmed(_corners)``, ``trim_code_margin(_corners)``, bench trim_ac; bench
       trim_check. docs/review.md: "Thick-oxide mirrors, the zero's place and real sources (issue 13)",
       "make mismatch (R1, R3)"; "make mismatch on the extracted cells"; "Review of the first cut
       (design-review.md, R1 to R8)".
   * - R2
     - At a fixed code the notch follows the supply: copies whose Vds follows vdd feed diodes that do not.
     - high
     - Every NMOS copy cascoded; the count compensation dropped.
     - **Closed.** Row ``attenuation_60hz_trimmed_once_pvt``, bench trim_pvt. docs/review.md: "Review of the
       first cut (design-review.md, R1 to R8)"; "The stall removed and the cells extracted" (extracted run).
   * - R3
     - Q spread past F4's allocation: g3's chain and ota_d's mirror are small.
     - medium
     - g3's chain larger (an 8:9 copy of I_t, a 68-unit diode). ota_d's mirror: D3.
     - **Open**: signoff/pending, ``review:R3_q_spread``. Bench trim_ac prints Q; make mismatch.
       docs/review.md: "Thick-oxide mirrors, the zero's place and real sources (issue 13)", "make mismatch
       (R1, R3)"; "make mismatch on the extracted cells"; "Review of the first cut (design-review.md, R1 to
       R8)"; "The test-mode count's spread found ..." (mirror-area runs).
   * - R4
     - vin 20 mV from vcm moves the pole and Q after trim; the benches ran vin at vcm only.
     - high
     - vin - vcm within 20 mV stated as a port condition (datasheet, "Ports"); g2 and g3 not linearised.
     - **Closed.** Row ``attenuation_60hz_vin_offset``, bench vin_offset, every corner. docs/review.md:
       "Review of the first cut (design-review.md, R1 to R8)"; "The stall removed and the cells
       extracted" (extracted run).
   * - R5
     - The test-mode error near its limit at slow_cold before the drawn mirrors add capacitance; ota_d
       over its 20 fF.
     - high
     - ota and ota_d drawn and extracted first. The remedy for a crossing (fewer mirror gates, more gain
       in g1) not applied.
     - **Closed nominally.** Row ``testmode_frequency_error`` on the extracted cells, bench testmode;
       extracted run (docs/review.md, "The stall removed and the cells extracted", R5). ota_d's node:
       signoff/pending, ``budget:ota_d_mirror_node``. Under mismatch: C1, D2.
   * - R6
     - Supply rejection at 60 Hz low: the pairs' n-wells at vdd under y and n1.
     - medium
     - The pairs' wells tied to their tails.
     - **Closed.** Row ``supply_rejection_60hz``, bench psrr. docs/review.md: "Review of the first cut
       (design-review.md, R1 to R8)"; "The stall removed and the cells extracted" (extracted run).
   * - R7
     - Sampled runs that do not finish at slow_cold ("timestep too small" at ibias); slow trim sweeps.
     - high
     - Causes found and fixed (docs/failures.md, entries 11, 17, 21, 25); cshunt 1 fF in the transients;
       the trim search by bisection (entry 18).
     - **Closed on main's circuit.** make mismatch (every run a value, three after a fix, rerun by hand);
       op_retries printed by every command bench; bench trim_check. docs/review.md: "make mismatch on the
       extracted cells"; "The stall removed and the cells extracted". The search still fails at slow_cold
       on changed OTAs (entry 28): D3.
   * - R8
     - The ADC's switched 2 pF: buf's class-A output slews the reset capacitor and the sample misses.
     - medium
     - buf's stage 1 and output load biased higher (class A kept); the datasheet states the 50 us window.
     - **Closed.** Row ``adc_sample_error``, bench adc_load; row ``buffer_phase_margin``; extracted run
       (docs/review.md, "The stall removed and the cells extracted"). Its supply cost: signoff/pending,
       ``budget:buf_supply_fast_hot``.
   * - D1
     - The trimmed part misses 20 dB for the rated 50 mV pk-pk tone under mismatch; the sampled row was
       dropped and not pending.
     - high
     - Tighter pole and Q spreads from the thick-oxide mirrors (D3); the zero placed above the pole by 0.20 pF
       from y to vcm, 0.150 pF on y and 0.050 pF on g3's inverting input (cells/notch.sp, xcz and xcx); rows
       sampled at every corner.
     - **Closed.** Rows ``attenuation_60hz_tone_mismatch`` (10 at tt) and ``attenuation_60hz_tone_corners`` (10 at
       slow_cold, fast_hot), bench tone, run in CI: met at every corner; make mismatch runs 30 a corner.
       docs/review.md: "Thick-oxide mirrors, the zero's place and real sources (issue 13)", "The tone and the zero's place (D1, V1)"; docs/failures.md, entries 42
       and 43.
   * - D2
     - The count at the specification's own entry (vin at vcm, 1 mV step) misses under mismatch; nothing
       sampled it there.
     - high
     - Sampled test-mode rows at vin = vcm: built. g3's offset narrowed by ota_d's thick-oxide mirror; the
       count's systematic terms offset by the share of the zero's capacitor on g3's inverting input, which y
       carries in normal mode only (+0.15 %).
     - **See signoff/pending** (``notch:spec:testmode_error_*`` while a sampled count misses, with its attempts).
       Rows ``testmode_frequency_error`` (locked), ``testmode_error_mismatch``, ``testmode_error_corners``,
       ``testmode_swing_mismatch``, ``testmode_swing_corners``, ``testmode_error_vin20_*``, bench testmode and
       testmode_vin20, run in CI; make mismatch runs 30 a corner. docs/review.md: "Thick-oxide mirrors, the zero's place and real sources (issue 13)", "The count (D2)";
       docs/failures.md, entry 44.
   * - D3
     - Mirrors as series stacks of minimum-length sg13_lv_nmos: the operating point fails at slow_cold
       when an OTA changes; their matching costs node capacitance.
     - high
     - One sg13_hv_nmos a side in ota (W 3.2 L 12.6) and ota_d (W 1.2 L 4.8), drawn under ThickGateOx in
       common-centroid quads with dummies; each converging alone first (bench cell_op).
     - **Closed.** Rows ``ota_converges_nodeset``, ``ota_converges_own``, ``ota_d_converges_nodeset``,
       ``ota_d_converges_own`` (bench cell_op, every corner, CI); signoff/ota.toml and ota_d.toml SIGNOFF PASS;
       trim_ac under samples at every corner (R1, R3: make mismatch), testmode, noise and headroom at every
       corner. docs/review.md: "Thick-oxide mirrors, the zero's place and real sources (issue 13)", "The mirrors alone (D3, V5)" and "make mismatch (R1, R3)";
       docs/failures.md, entries 38 to 41.
   * - D4
     - tmsw not drawn: the rows the specification judges extracted were "met on the schematic"; no
       release.
     - high
     - tmsw drawn (layout/draw.py), with its own configuration of kind analog and one row.
     - **Closed.** signoff/tmsw.toml, row ``tmsw_pass`` (bench tmsw_pass): SIGNOFF PASS; signoff/notch.toml
       runs tmsw from its extracted netlist, no schematic cell left, so its rows print "met" or "missed".
       docs/review.md: "tmsw drawn (D4)" and "The sampled tone and count rows (D1, D2)" (the CI run).
   * - D5
     - The specification's two kit rules (LU.b; wide-line spacing on Metal1 to Metal5 and TopMetal2) not
       measured by the project's own script.
     - low
     - layout/rules.py measures both on every drawn GDS, with its tests.
     - **Closed.** Bench rules in signoff/notch.toml, rows ``latchup_tie_distance_CELL`` and
       ``wide_line_space_margin_CELL`` for ota, ota_d, bias, buf and tmsw, run in CI; tests/test_rules.py
       (both sides of each limit; a missing or garbled file fails). docs/review.md: "The kit's two rules
       measured (D5)".
   * - D6
     - The benches drive vin and vcm from ideal sources; the undrawn top carries no wire capacitance.
     - high
     - vin and vcm each through 100 kohm in notch/fixture.py and every bench deck; estimated wire capacitance on
       n1, y, vbp, vbp3, vbpb, cc, out, g3p and g3n in cells/notch.sp from a floorplan (run lengths in its
       comments); the port tables state 100 kohm as the largest source impedance supported.
     - **Closed.** Every row of signoff/notch.toml runs with them (the CI run). docs/review.md: "Thick-oxide mirrors, the zero's place and real sources (issue 13)", "Wiring and
       sources (D6)". model_yield's 16000 model instances share ideal sources (docs/failures.md, entry 45).
   * - D7
     - On a fresh machine make and make layout stop on missing Python packages; machine paths in
       project files.
     - low
     - make setup: make and make test install the pyproject's packages and require $PDK_ROOT,
       $PYTHON_EXE and ngspice; machine paths removed.
     - **Closed.** make, then make test, on a clean clone with an empty HOME and a Python with none of the
       project's packages: both passed. docs/review.md: "A fresh machine (D7)".
   * - D8
     - CI past its 30-minute aim; adc_load's two long transients take most of it.
     - low
     - A shorter adc_load: the same row and conditions, 10 windows to settle, then 11 read over the half
       period from trough to peak (62 ms in place of 142 ms); the tone's 50 mV run shortened to 120 ms; the
       count's transient to 0.26 s unless its count needs the full 0.42 s.
     - **See the README** ("Sign-off"): CI's time from the final CI run, with each bench's share. docs/review.md:
       "adc_load from a settled start (D8)" and "CI's time (D8)"; docs/failures.md, entry 32.
   * - D9
     - The specification's crossing runs (slow and cold; fast and hot at low supply; passives against the
       transistors) never made.
     - high
     - Run once, outside CI: make crossings (benches/crossings.toml).
     - **Closed.** make crossings (tmsw's row included) and trim_ac with 10 samples at each passives
       crossing; docs/review.md: "Corner crossings (design-review D9)". Every row met there; docs/failures.md,
       entry 33 (a fallback not given its second start, fixed).
   * - V1
     - A doublet for g1 and g2 fails the operating point by itself; the specification names 5T OTAs.
     - high
     - No doublet; the tone met by the spreads and the zero's place; the OTAs stay 5T.
     - **Closed.** cells/ota.sp and ota_d.sp are five-transistor OTAs; the tone rows are met at every corner
       under samples. docs/review.md: "Thick-oxide mirrors, the zero's place and real sources (issue 13)", "The tone and the zero's place (D1, V1)".
   * - V2
     - From g1's and g2's mirrors alone, the hv mirror first proposed still misses R1's sigma(f_pole)
       1.5 %.
     - medium
     - The plan's 40 um2 a side (W 3.2 L 12.6). make size predicts sigma(eps) above the 3.5 % line at every
       corner; the area that meets it puts the mirror pole under its 10 kHz line.
     - **Open** as a budget line: signoff/pending, ``budget:ota_mirror_sigma_eps``. What it protects, R1's
       sigma(f_pole), is met (make mismatch; R1). docs/review.md: "Thick-oxide mirrors, the zero's place and real sources (issue 13)", "The budget lines (V2, V3, V4)"; docs/failures.md, entry 39.
   * - V3
     - ota's sigma(Vos) budget line (1.5 mV) already missed.
     - medium
     - The offset row binds; the line recomputed from the thick-oxide mirror in make size.
     - **Closed.** make size: sigma(Vos) within its 1.5 mV line at every corner; rows ``offset_untrimmed``,
       ``offset_untrimmed_corners``. docs/review.md: "Thick-oxide mirrors, the zero's place and real sources (issue 13)", "The budget lines (V2, V3, V4)".
   * - V4
     - At fast_hot the output device's Vsd is under its floor and g1's gain misses the 56 dB line, with
       or without the hv mirror.
     - medium
     - The Vds line at every corner in make size; A1 carried into F2's term (-0.25 / A1).
     - **Open.** signoff/pending, ``budget:ota_gain_fast_hot`` and ``budget:ota_vds_fast_hot``; the test-mode
       row at fast_hot holds. docs/review.md: "Thick-oxide mirrors, the zero's place and real sources (issue 13)", "The budget lines (V2, V3, V4)"; bench headroom at every
       corner there.
   * - V5
     - sg13_hv_nmos is not in the sizing tables, built from the kit's sg13_lv models.
     - low
     - sg13_hv_nmos tables beside the sg13_lv ones (sizing/gmid.py), with the gate-to-bulk overlap measured
       by an AC run at each corner.
     - **Closed.** make tables, make size; tests/test_sizing.py. docs/review.md: "Thick-oxide mirrors, the zero's place and real sources (issue 13)", "The mirrors alone (D3,
       V5)".

Notes on the table:

- make mismatch runs trim_ac, offset, testmode, testmode_vin20 and tone at every corner (30 samples); the whole
  target last ran at commit 587eee9, with the thick-oxide mirrors (docs/review.md, "make mismatch (R1, R3)").
- "make mismatch" in the table is the make target; where a row of this issue cites what it showed, that is the
  run of 587eee9; older rows cite docs/review.md's run "make mismatch, extracted" (commit 562d544). "extracted
  run" is docs/review.md's "Extracted run" (commit 0864c94).
