# daymark-notch: design failures met, their causes and their fixes

Each entry: what failed, why, and what changed. Figures name the run that made them
(`signoff sim signoff/notch.toml BENCH --corner C`, schematic, unless another command is named).

## 1. NMOS leakage at ff/70 C: the OTA mirrors and bias copies (first cut)
- **Failed:** a first OTA with its mirror as one long NMOS (W 0.15 um, L 100 um) held the mirror diode at
  44 mV at fast_hot and gave a systematic output offset of -16.6 mV (offset bench, hand run of the first
  cut at fast_hot).
- **Cause:** sg13_lv NMOS conducts a large current at Vgs = 0 at ff/70 C, and long or narrow devices do
  not reduce it in proportion: Id(Vgs = 0, Vds = 0.95 V) is 0.64 nA for W 1 um L 30 um and 0.49 nA for
  W 0.15 um L 30 um (hand run of one device each, ngspice, fast_hot). The OTA branches carry 0.27 nA, so
  the mirror sat near Vgs = 0, out of saturation. Minimum-length devices, with their pocket implants, have
  the highest threshold: a series stack of 8 x (W 0.15 um, L 0.13 um) passes 17 pA, of 32 x (W 1 um,
  L 0.13 um) 12 pA at Vgs = 0, fast_hot.
- **Fix:** every low-current NMOS mirror is a series stack of minimum-length devices (ota, ota_d, buf, g3's
  branch in bias), each element its own instance for its own mismatch draw.

## 2. Untrimmed notch at 82.7 Hz, Q 1.23 (first cut)
- **Failed:** notch_ac at tt, first cut: f_notch 82.7 Hz, Q 1.23.
- **Cause:** each NMOS 1:1 copy from a diode at about 0.2 V into a PMOS diode at about 0.95 V gains about
  1.17 (DIBL and channel-length modulation); vbp passes through two such copies, vbp3 through three.
- **Fix:** the vbp diode has 51 tail units (from 37) and the vbp3 diode 44 (from 36), so that a tail unit
  carries 0.54 nA at mid code and g3's tail is 4/9 of g1's. (Superseded for vbp3 by entry 5.)

## 3. Two instances named xmp3 in bias
- **Failed:** the trim did not move the notch as expected at the first AC sweep of the codes.
- **Cause:** a trim bit and the vbp3 diode had the same instance name; ngspice kept one of them.
- **Fix:** the bit units are xmb0..xmb4. Parameters named `ln` or `wn` also collide with ngspice
  functions and are not used.

## 4. Test-mode frequency error -0.67% at tt; zero-pole residue -0.72%
- **Failed:** testmode at tt: f_err_pct -0.67 (row: within +-0.5%); notch_ac depth 39.5 dB (stretch row 40).
- **Cause:** the OTA mirror was two stacks of 32 elements of W 2 um: about 0.25 to 0.3 pF on the mirror
  node (gate overlap of 64 devices), twice the budget of architecture.md ("Blocks", ota: 0.15 pF). Its delay
  is excess phase in g1 and g2: it splits the zero from the pole (fitted residue e = -0.72%) and adds to
  the test-mode growth, so the swing at the window's end was larger and tanh compression pulled the count
  low.
- **Fix:** 16-element stacks (node about 0.13 pF). testmode at tt: f_err_pct -0.49, vpp_end_mv 21.6;
  notch_ac at tt: depth 49.6 dB; trim_ac at tt: e -0.22%.

## 5. g3's test-mode ratio off 1/8 at fast_hot (design-review F7)
- **Failed:** g3's tail current in test mode over normal mode was 0.139 at tt and 0.194 to 0.305 at
  fast_hot (limit of F7: 1/8 +- 10%); at fast_hot the oscillation grew too fast: testmode at fast_hot
  f_err_pct -5.4, vpp_end_mv 139.
- **Causes, three:** (a) the PMOS switch that cut the branch had its gate at vdd and its source pulled up
  to vdd: at Vgs = 0 a minimum-length PMOS passed about 1.3 nA at ff/70 C, as much as the test-mode branch;
  (b) the n3 diode (W 1 um, L 30 um) sat at Vgs = 47 mV in test mode at fast_hot, under 2 U_T, so the diode
  was out of saturation while its copy was not (current ratio set by 1 - exp(-Vds / U_T)); (c) the same
  for the vbp3 PMOS diode of W 2 um L 20 um units at 37 pA a unit.
- **Fix:** the switched part is steered: a PMOS switch into n3 (hard off in test mode, its gate 0.9 V
  above its source) and two NMOS in series dumping to vss; the n3 diode and its copy are stacks of
  32 x (W 1 um, L 0.13 um) (Vgs 0.22 V at fast_hot in test mode); the vbp3 diode and ota_d's tail are units
  of W 0.15 um L 100 um (0.8 pA at Vgs = 0, fast_hot). Bias alone, hand run at each corner: ratio 0.1255
  (tt), 0.1280 (fast_hot), 0.1253 (slow_cold).

## 6. A mismatch sample's operating point fell back to a transient one
- **Failed:** trim_ac under mismatch, the whole sign-off run of 2026-12-24 (the second): 4 of 30 tt samples
  stopped with "the response is not a notch biquad near 60 Hz"; in tt sample 1, code 15's response was flat
  at -0.08 dB while codes 14 and 16 were notches.
- **Cause:** at that code, Newton, gmin stepping and source stepping all failed, and ngspice fell back to
  its transient operating point, which runs 10 us by default (ngspice's README.optran), far short of this
  circuit's settling (known-traps.md, "ngspice"); the AC analysis linearised the circuit about that state.
  Every operating point of the sweep needed dynamic gmin stepping; the long series stacks of the mirrors
  (64, 48 and 32 elements) came with it, and with the 16-element stacks of the earlier cut no sample failed.
  Which code fails moves with the start: tt sample 2 of a later run (`signoff sim signoff/notch.toml
  trim_ac --corner tt --samples 30`, 2026-12-24) failed at code 23 from the nodeset below and converged
  from ngspice's own start, in a fresh run of the same deck; a nodeset alone gave 3 failures in 30 samples, abstol 1e-14 gave 8 in 30,
  rshunt 1e15 ohm 1 in 30.
- **Fix:** a fallback to a transient operating point now fails the run (notch/spice.py,
  OperatingPointError) instead of passing a wrong state on. Every command bench starts the search from a
  nodeset at the settled levels (n1, y and out at 0.4 V), and where that fails runs the same deck once more
  from ngspice's own start (notch/fixture.py, run); the trim sweep then runs each code on its own so that
  the failing code is the one retried. Both starts seek the same operating point of the same circuit; a
  second failure stands as a failed run. rshunt 1e15 ohm in every run (1 fA at 1 V against the 30 pA of
  the smallest branch). tt sample 2 then gave code 23 from the second start and 30.8 dB.

## 7. Timestep too small at the test-mode edge
- **Failed:** testmode_vin20 under mismatch: 6 of 8 tt samples stopped with "timestep too small" within
  25 us of the tm edge (signoff sim, schematic).
- **Cause:** the current tolerance abstol was ngspice's default, 1 pA, against test-mode branches of
  30 pA and a switched node (gs in bias) that rises while tm does; the step control stalled there. With
  edges of 10 us, 100 us or 1 ms, trap, maxord 2, a looser reltol, gmin, itl4 or rshunt the stop came
  back (hand runs of one sample's deck).
- **Fix:** abstol 1e-14 A in the test-mode transient's deck (notch/fixture.py, run_testmode); the two
  failing samples' decks ran through in 20 s each. Set for every run instead, it made the AC sweep's
  operating points fail more often (entry 6) and the sweep slower, so the other runs keep the default.

## 8. buf_loop's operating point fell back to a transient one at slow_cold
- **Failed:** the whole sign-off run of 2026-12-24 (the third, `signoff run signoff/notch.toml`): buf_loop
  at slow_cold printed pm_deg 280.67 with the unity-gain frequency at 5.4 Hz, and signoff noted that an
  operating point of the bench converged only by ngspice's transient fallback.
- **Cause:** Newton, gmin stepping and source stepping all failed from ngspice's own start (the loop of
  the buffer's 103 dB gain closed through the ideal copy of out); the fallback's 10 us transient left the
  buffer far from its operating point, and the AC analysis linearised that state.
- **Fix:** the deck starts the search at the loop's settled level (`.nodeset` of out, fb and inn at
  0.4 V). `signoff sim signoff/notch.toml buf_loop --corner slow_cold`: the operating point converged by
  dynamic gmin stepping, pm_deg 69.08, ugf_hz 24408.

## 9. Timestep too small at the test-mode edge at slow_cold
- **Failed:** the same run: testmode at slow_cold stopped in the tester's first null entry (code 29, tm
  alone) with "timestep too small" 29 us into the 100 us tm edge.
- **Cause:** the step control stalls where tm's straight ramp drives the switches of tmsw and bias through
  their thresholds (entry 7). In hand runs of that deck, the stop came and went with the edge: a 10 us or
  a 1 ms ramp ran through, 100 us stopped, and abstol 1e-13 or the default, or no nodeset, stopped too.
- **Fix:** tm reaches its pin through a driver of 1 Mohm into 20 pF (a 20 us time constant after the
  100 us ramp), as a tester's pin driver would; the edge has no corner for the step control to stall on.
  The failing deck ran through with 10, 20 and 50 pF. The pin is static in every other run.

## 10. The power-up transient stalled at slow_cold and fast_hot; its end level is off the operating point
- **Failed:** `make records` of 2026-12-25: powerup stopped with "timestep too small" at slow_cold (0.57 ms
  into the 1 ms supply ramp) and at fast_hot (at the first time point, from uic), both at node ibias.
- **Cause:** as in entries 7 and 9, the step control stalls where the pA-level branches turn on; the uic
  start, with every node at 0 V against vin and vcm at 0.4 V, failed at its first point. Hand runs of the
  slow_cold deck: without uic it still stopped (0.49 to 0.62 ms, also with a 20 us step limit, a 100 us or
  10 ms ramp, trap, or vntol 1e-5); with abstol 1e-14 A it ran through.
- **Fix:** the supply ramps from the operating point at zero supply (no uic), with abstol 1e-14 A in the
  deck. `signoff sim signoff/notch.toml powerup --corner tt,slow_cold,fast_hot`: it runs at all three.
- **Open:** the level out settles to is off the operating point's: vout_err_mv 4.10 (tt), 5.94
  (slow_cold), -0.28 (fast_hot), against 0.035, 0.068 and -0.283 mV from the offset deck (an operating
  point, then 300 ms). At tt the end state held to 1 uV over a 3 s run; an operating point started from
  that state (every node's voltage as a nodeset) went back to 400.04 mV, so the end state is not a DC
  solution of the same netlist. A transient from all nodes at 0 V (uic, default abstol, before this fix)
  had ended at 0.04 mV at tt. Its cause is not found; it stands in signoff/pending.

## 11. The operating point's search failed after the bias redesign (design-review R7)
- **Failed:** with the redesigned bias (issue 6), ngspice's operating point fell back to a transient one in
  the bias alone at tt, in notch_ac and headroom at slow_cold, and in test mode in the tails bench at tt and
  slow_cold (`signoff sim signoff/notch.toml notch_ac headroom --corner slow_cold`, hand runs of the bias
  with one OTA as a load). The fallback's 10 us cannot settle the bias's arrays (about 36 pF of gate at nt), so
  the runs that followed read a wrong state.
- **Causes, four, found one at a time:** (a) the trim DAC's off bits left their units' drains floating
  between an off PMOS unit and an off switch, with no DC path but rshunt; (b) a replica branch that made the
  cascodes' gate from the trim reference, which itself flowed through a cascode on that gate: a loop of copies
  that can rest at zero current; (c) gmin at ngspice's default 1e-12 S, as large as the pA branches it shunts
  (with 1e-15 the bias with ota_d converged at tt, where it had not); (d) the start: the nodeset held n1, y
  and out only, and every bias node started at 0 V. A start with the bias chain's main nodes at a diode's drop
  from their rail converged where the same deck had failed; `.option noopiter` also converged there but makes
  every later operating point (after alter) start again from zero, so it was dropped.
- **Fix:** steering DAC (each bit dumped to vss by a PMOS when off, so no drain floats); every cascode's gate
  on ibias, the input's own cascode (no loop); gmin 1e-15 in every run ([spice] options, notch/spice.py);
  benches/nodeset.sp, one nodeset of n1, y, out and the bias chain, included by every deck of the whole IP and
  read by notch/fixture.py. Test mode's operating point (an unstable equilibrium) was still not found from
  normal mode's in the tails bench at tt and slow_cold; that bench keeps to normal mode, and test mode's 1/8 is
  read from the testmode bench's transient (F7). After the fixes, the sign-off decks and the trim searches of
  the mismatch runs reported below ran without a fallback (each command bench prints op_retries).

## 12. The power-up transient stalled at ibias at slow_cold
- **Failed:** powerup at slow_cold, after the redesign: "timestep too small" at node ibias 0.2 ms after the
  1 ms ramp (`signoff sim signoff/notch.toml powerup --corner tt,slow_cold,fast_hot`); tt and fast_hot ran.
  abstol 1e-13 and 1e-15, chgtol, itl4, trap, ramps of 0.1 and 10 ms and a start from uic all stalled.
- **Cause, in part:** at the stall vbp3 had risen to within 0.5 mV of ibias, the gate of g3's copies'
  cascodes, whose drains sit on vbp3; at slow_cold vbp3 settles about 15 mV below ibias, so the cascodes' top
  elements spend the settling near Vgd = 0. Why the step control stalls there was not found.
- **Fix:** steps of at most 10 us (the deck ran through in 630 s; 20 and 50 us stalled), over 150 ms instead
  of 300 ms (out settles in 68 to 79 ms). Not a circuit fix; the end level now matches the operating point's
  (0.078 mV at tt against 0.075 mV from the offset deck), which closes entry 10's open point at tt.

## 13. The OTAs' own mirrors set the pole's and Q's spread (design-review R1, R3)
- **Failed:** after the bias redesign (copy chain predicted at 1.0 %), `signoff sim signoff/notch.toml trim_ac
  --corner tt --samples 30` (commit 85e62f8) gave the pole at code 16 from 56.2 to 64.0 Hz (sigma about 2.7 %)
  and Q from 1.28 to 1.84, against the targets of 1.5 % and 1.3 to 1.7.
- **Cause:** at DC each OTA's output current is zero (g1 into C1 alone; g2 and g3 against each other), so a
  mirror ratio error eps unbalances the pair to I2 = (1 + eps) I1, and Gm = I_tail (1 + eps) / ((2 + eps) n U_T):
  eps / 2 high. In weak inversion eps = dVth / (n U_T): ota's 64 x (0.5 / 0.13) stacks (4.2 um2) give
  sigma(eps) 7.3 %, ota_d's compact 48 x (0.15 / 0.13) (0.94 um2) 16 %. sizing/size.py now carries this term
  and predicts sigma(pole) 2.8 % and sigma(Q) 8.6 % at tt, as measured.
- **Not fixed:** the mirror's area is bounded by its node: the ota mirror node budget (0.15 pF, a pole at
  10 kHz for the excess phase of g1 and g2) and ota_d's (20 fF, the test-mode error, F2). ota_d at ota's mirror
  size predicts sigma(Q) about 5 % but adds about 66 fF to g3's mirror node; the test-mode error, -0.42 % at
  slow_cold with 21 fF, would pass -0.5 %. Long NMOS leak too much at ff/70 C (entry 1), so the area must come
  from minimum-length elements. Both targets stay open (docs/review.md, R1 and R3; signoff/pending). What the
  targets protect holds in every sample run: the trim reaches every sample with 3 or more codes to spare, and
  the trimmed attenuation is 25 dB or more (docs/review.md).

## 14. The bias copies followed the supply (design-review R2)
- **Failed:** at a fixed code the first cut's tails moved 30 %/V with vdd (a hand run of the whole IP, ops at
  1.08, 1.2 and 1.32 V, tt): each NMOS copy from a diode at 0.2 V into a PMOS diode at vdd - 0.35 V gained
  15 %/V; the PMOS copies (L 20 um) 0.2 to 0.4 %/V. Long NMOS units alone (W/L 1/200) still gave 7 %/V a copy.
- **Cause:** DIBL and channel-length modulation in weak inversion, where a threshold shift scales the current
  by exp(dVth / (n U_T)).
- **Fix:** every NMOS copy cascoded (four minimum-length devices in series), gates on the input's cascode.
  The same runs: 1.4 %/V at tt and 0.8 %/V at slow_cold; 5.6 %/V at fast_hot, where the PMOS trim units and
  the gates' tunnelling current at dref carry most of it. trim_pvt at tt (trimmed once, then 1.08 and 1.32 V):
  the notch moves -0.16 % and +0.13 %.

## 15. Pair wells on their tails at fast_hot (design-review R6)
- **Failed:** with the pairs' n-wells moved from vdd to their tails (W 4 um L 10 um pairs), notch_ac at
  fast_hot gave a DC gain of +0.36 dB and a depth of 23 dB.
- **Cause:** without the body effect the pair's Vsg at 0.28 nA fell to about 0.07 V at ff/70 C; the output
  device's Vsd, the tail's level above the output at 0.4 V, is that Vsg, so it left saturation. Junction leaks
  were ruled out (zero junction areas gave the same). W 0.5 um L 100 um (W/L 1/200) raised Vsg but took the
  pair into moderate inversion (gm 19 % low, the notch at 48.6 Hz at tt).
- **Fix:** pairs of W 2 um L 40 um (W/L 1/20, still weak inversion): notch_ac 60.4 / 55.7 / 65.8 Hz at
  tt / slow_cold / fast_hot, depth 48 to 52 dB; psrr at tt 73.3 dB at 60 Hz (from 37 dB). The wells on the
  tails raise n, so vbp's diode went from 36 to 34 units to keep 9 nS. The least Vds margin at fast_hot is
  negative (-14 mV on g1's and g2's output devices, headroom bench); the F10 line holds at slow_cold.

## 16. Trim DAC steps at fast_hot (architecture.md, bias DNL)
- **Failed:** the tails bench's major-carry step (code 15 to 16, 1/63 = 1.587 % by count) was 0.79 % at
  fast_hot with minimum switches and dumps, 0.86 % with dumps sized by bit, 1.85 % with single switches sized by
  bit (the fixed part's 7.2 um switch); tt and slow_cold were within 0.1 % of I_t.
- **Cause:** currents that do not scale with the bit enter its drain at ff/70 C: the dumps' drain junctions
  (about 30 pA each) and, most, the on switches' gate tunnelling, their gates at vdd over a channel at nt:
  2.3 % of a bit's current for a minimum device and 5 % for a wide one (hand operating points at fast_hot,
  codes 15, 16 and 17, each switch's current against its units').
- **Fix:** bit k's switch and dump are 2^k parallel minimum devices, and the fixed part goes straight into nt:
  the extra current is then 2.3 % of every bit alike, a gain on the code's part. Steps 1.59 / 1.58 / 1.52 % at
  tt / slow_cold / fast_hot (tails bench).

## 17. The test-mode edge stalled the step control at ibias after the redesign
- **Failed:** testmode at tt and slow_cold: "timestep too small" at node ibias as tm rose (20.045 ms, tm at
  0.32 V); fast_hot ran. abstol, trap, reltol, vntol, itl4 and gmin did not help; a 1 us edge did.
- **Cause:** g3's test-mode cut steered seven units' drain node gs between vbp3 (a PMOS switch on tm) and vdd
  (a PMOS switch on tm's complement): as tm rose the first switch turned off before the second turned on (its
  source sits at vbp3, 0.6 to 0.9 V), and gs was left to the units. With both switches held, the deck ran.
- **Fix:** a steering pair of cascodes on the seven units: one into vbp3 with its gate on ibias, one to vdd with
  its gate on tm. In test mode tm's gate sits vdd - ibias (0.4 V or more) above the other and takes all the
  current; in between the two share it, so no node floats. The inverter and both switches went. testmode ran at
  every corner: f_err -0.37 / -0.42 / -0.05 %, g3's test-mode ratio 0.1247.
- **Also (the test-mode exit, issue 6 item 8):** with the first steering, tm's fall through a 100 us ramp
  stalled 84 us in at tt and 69 us in at slow_cold; notch/fixture.py lowers tm's source over 10 us (FALL), then
  through the driver's 20 us. Kept: it is the tester's edge.

## 18. The 32-code trim sweep fell back at single codes
- **Failed:** the one-run 32-code sweep's operating point fell back at one code in 3 of 30 tt samples (codes
  31, 3 and 7) on the first cut, and at code 2 at tt nominal; each code then ran alone, slowly.
- **Cause:** as entry 6.
- **Fix:** the trim search bisects on the fitted pole frequency, one code a run (5 to 7 AC analyses a search),
  and where the 32-code sweep is still used (sweep_all, trim_check) only the failing code reruns. `signoff sim
  signoff/notch.toml trim_check --corner tt --samples 30` (first cut, 05:17 to 05:45 UTC): the search's codes
  equal the sweep's in all 30 samples; a code run alone gives the same fitted pole as in the 32-code run to all
  digits written.

## 19. Gate tunnelling current in the sizing tables
- **Failed:** `make size` derived 35.2 units for vbp's diode against the cell's 34.
- **Cause:** the tables held channel current only; the gates of the long NMOS arrays leak about 1 % of the
  current at ni and nt at tt and 3.7 % at fast_hot (an operating point of the IP showed 19.82 nA in the input
  diode for 20 nA).
- **Fix:** the tables hold igs + igd + igb, and size.py takes each node's gate current off its diode: g1's
  tail 0.583 nA predicted against 0.584 nA simulated at tt.

## 20. The test-mode entry stalled at slow_cold under mismatch, vin 20 mV from vcm
- **Failed:** make mismatch (commit e71745f): testmode_vin20 at slow_cold stopped with "timestep too small"
  at node ibias, 50 to 71 us into the 100 us tm ramp of the kick null's first entry (tm alone, vin 20 mV
  above vcm), in 23 of 30 samples; tt and fast_hot ran (25 and 26 samples done when the run was stopped).
  The nominal testmode and testmode_vin20 decks had run at every corner.
- **Cause:** not found. As in entries 7, 9, 12 and 17, the step control stalls at ibias, the cascodes' gate,
  while tm passes through the steering pair's range; here after entry 17's fix, with the 100 us ramp and the
  tester's 1 Mohm, 20 pF driver. Hand runs of the first failing deck (slow_cold sample 1): the 100 us ramp
  stalled; a 10 us ramp, a 1 ms ramp and a 1 kohm driver ran through.
- **Not fixed:** notch/fixture.py's EDGE is now 10 us (a tester's pin edge; the driver's 20 us stays), which ran the
  failing deck through; in the sign-off run of commit 7640550 the same stall then stopped the nominal testmode
  and testmode_exit runs at slow_cold and one tt sample of testmode_vin20. The stall moves with the edge's
  shape and is not removed by it. Hand runs of the slow_cold testmode deck: with g3's steering cascode's gate
  held at 0, or with tmsw's inverter held, it ran through; 1 or 5 pF on ibias, or 0.2 pF on c3b, did not
  help. The runs that stop are listed in signoff/pending; the cause is the next issue's first item.
- **The same stall without a tm edge:** adc_load at slow_cold (commit 7640550) stopped 0.6 ms into its run at
  node ibf, the fixed-load instance's ibias; the power-up needed steps of 10 us at slow_cold (entry 12). Every
  stall seen with the redesigned bias is at slow_cold or on a tm edge, and at an ibias node, the cascodes' gate
  over the input's diode-connected cascode stack.

## 21. The step control's stall at ibias: nodes with no capacitance of their own
- **Failed:** the stalls of entries 12, 17 and 20 ("timestep too small", trouble with node ibias or ibf) at the
  test-mode entry and exit, the power-up and the ADC's switched load, at slow_cold and in some tt samples.
- **Cause, found by hand runs of the failing decks** (the slow_cold testmode deck of code 21, which stalled 19 us
  into tm's edge; the slow_cold power-up deck, which stalled 0.21 ms after the ramp): the node ngspice names is not
  where the trouble is. Dumping every node up to the stall showed, in the power-up, the OTAs' 64-element mirror
  stacks turning on (their inner nodes moving 0.13 V between the last two points), and at the tm edge tmsw's
  inverter switching (tmb falling 0.5 V in 2 us) while g3's inputs were pulled. Every node that moved has almost no
  capacitance: the stacks' inner nodes and the devices' internal nodes (PSP's gp, si and noi). The same decks ran
  through with the mirror stacks replaced by single long devices (power-up), with the PSP gate current switched
  off in a copy of the model cards (power-up; not a product change, a test of the cause), and, unchanged, with
  ngspice's cshunt of 1 fF from every node to ground (both decks; 0.1 fF and 0.01 fF still stalled). Single-device
  cascodes (all seven ncas stacks, or only g3's steering pair) and cascodes 8 times wider (ibias 70 mV lower) did
  not remove the power-up's stall: the cascodes were not the cause that entry 12 suspected.
- **Fix:** the stalling transients (notch/fixture.py TRAN_OPTIONS: testmode, testmode_vin20, testmode_exit, adc_load;
  benches/powerup.sp) set cshunt 1e-15 F beside abstol 1e-14 A. 1 fF is below the wiring of any drawn node (the
  extracted cells hold 30 to 2,700 fF of wiring in all). The power-up no longer needs 10 us steps. The AC, noise
  and operating-point benches, and the tone's transient (it never stalled), are unchanged. `signoff sim signoff/notch.toml testmode testmode_exit powerup
  --corner tt,slow_cold,fast_hot` (schematic, commit ab5080c): every run went through; the test-mode error
  -0.467 % (tt), -0.518 % (slow_cold, beyond the locked +-0.5 %), -0.155 % (fast_hot): cshunt moved tt's by
  -0.009 % (from -0.458 %), through ota_d's mirror node (21 fF, design-review F2).
- **Also met on the way:**
  - adc_load's deck with both instances (the fixed and the switched load) found no operating point at slow_cold
    (Newton, gmin and source stepping failed; its transient start then failed too), while each instance alone in
    notch.fixture's circuit converges. adc_load is now a command bench (benches/adc_load.py) of two runs that
    differ only by the load.
  - testmode_exit at fast_hot: the run with the exit counted its window 0.29 ms later than the run without it
    (the second run's source has the fall's breakpoints, so the step control's points differ), past the bench's
    0.1 ms agreement. The bench now lowers tm 1 ms after the count's window (the tester stops its counter first)
    and requires the second count to end before tm falls.

## 22. A test-mode deck's operating point fell back under mismatch (abstol 1e-14 A)
- **Failed:** `signoff sim signoff/notch.toml testmode_vin20 --corner tt --samples 8` (extracted cells, commit
  b21f168): in tt sample 7 the first entry of the kick null (code 15, vin 20 mV above vcm) found no operating point
  from the nodeset or from ngspice's own start (Newton, gmin and source stepping failed; the transient fallback ran).
- **Cause:** the transients' abstol of 1e-14 A (entry 7). The same deck with `op` in place of its transient fell
  back at 1e-14 A and converged by dynamic gmin stepping at 5e-14 A, 1e-13 A and the default; gminsteps 200 or
  itl1 1000 at 1e-14 A still fell back (hand runs of the sample's deck). The AC decks, at the default, converged
  at that code.
- **Tried:** cshunt 1 fF alone, at the default abstol (`signoff sim signoff/notch.toml testmode testmode_exit
  --corner tt,slow_cold,fast_hot`): testmode_exit at tt stopped with "timestep too small" at node ibias 18 us
  after tm's fall. Both 1 fF and a current tolerance below the 30 pA branches are needed.
- **Fix:** TRAN_OPTIONS abstol 5e-14 A with cshunt 1 fF (notch/fixture.py). The same two runs: testmode and
  testmode_exit ran through at every corner, f_err -0.434 % (tt), -0.492 % (slow_cold), -0.188 % (fast_hot)
  against -0.434, -0.494 and -0.196 % at 1e-14 A; testmode_vin20's 8 tt samples all found their operating points
  (sample 7: f_err +0.186 %). The power-up deck keeps 1e-14 A (it starts from the zero-supply solution).

## 23. The kick null stopped above 5 mV pk-pk with the kick at zero
- **Failed:** the same run (entry 22): tt samples 2 and 3 stopped in notch.tester.null_kick ("the kick was not
  nulled under 5 mV pk-pk in 5 entries"). Sample 2: the kick went +23.1, +19.0, -1.69, +0.026, -0.002 mV and the
  swing stayed at 5.03 mV pk-pk over the last two entries; sample 3's at 5.32 mV.
- **Cause:** the null moves one knob, vin's DC, and that knob moves only the kick (the fitted sine over the first
  period). The fitted cosine of sample 2's entries stayed at -1.1 to -1.9 mV while the kick went from +23 mV to 0
  over 26 mV of vin's DC; its growth over three periods is the 5 mV left.
- **Fix:** the null also stops once the kick is under 0.1 mV and returns the swing that is left; the test-mode
  rows judge the count that follows it (tests/cases/null_cases.json, case cosine_vin_cannot_move).

## 24. The test-mode count under mismatch: beyond -0.5 % in tt and slow_cold samples
- **Failed:** make mismatch of commit 562d544 (extracted cells; docs/review.md, "make mismatch on the extracted
  cells"): testmode_vin20's f_err beyond -0.5 % in 3 of 30 tt samples (worst -0.779 %, sample 17) and in slow_cold
  samples (worst -1.069 %, sample 17), its swing over 30 mV pk-pk in slow_cold samples 15 and 17 (33.9 and 34.1 mV),
  and the count of sample 16 at slow_cold and at fast_hot did not complete within the record.
- **Causes, read off the records of that run** (each counted period's frequency against its swing; the entries with
  tm alone):
  - tanh compression over the count's window: at tt nominal the period-by-period frequency is 0.25 % under the AC
    pole while the swing is under 5 mV pk-pk, 0.29 % at 5.7 mV, 0.52 % at 15.7 mV and 0.69 % at 20.2 mV (slow_cold:
    0.21 %, 0.25 %, 0.46 %, 0.61 %). The count, from the first swing above 5 mV over five periods that grow 1.3
    times each, averages about -0.2 % of compression on top of the small-signal -0.25 %.
  - what the kick null leaves: once the kick is nulled (entry 23), raising tm alone still drops y by 1.3 to 1.5 mV
    within 0.5 ms (tt sample 17), a charge of about 22 fC into C2's 16 pF that vin's DC does not move. Its source is
    g3's tail step: in test mode g3's tail falls to 1/8, its pair's Vsg by about n U_T ln 8 (70 mV), and the pair's
    gates see that step through their capacitance to the n-well, which is on the tail (R6); the    gates are y and
    vcm. Shown by three entries with tm alone at tt, code 16, no mismatch, on the schematic
    (notch.fixture.run_testmode from copies of the cells, 2026-12-25, commit 01f1d24's cells): y 1 ms after tm rises
    -0.75 mV, swing over three periods 3.16 mV pk-pk with the kick at -0.10 mV (ota_d as it is); -0.13 mV and 0.53
    mV pk-pk with the pair's n-well on vdd; -0.15 mV and 0.78 mV pk-pk with the pair at W 0.7 um L 14 um (the same
    W/L, an eighth of the area). In samples where this start is over 5 mV pk-pk (tt sample 17: 7.45 mV) the count
    starts at once and runs at a larger swing (29.5 mV at its end), where the compression is larger.
  - vin's DC at the count: the count is taken at vin's nulled level (vcm + 20 mV + the null's offset) and compared
    with the AC pole at vin = vcm; f_err correlates with that level (0.52 at tt, 0.66 at slow_cold over the
    samples): +0.14 to +0.42 % where the null left vin 11 to 20 mV above vcm.
  - slow_cold sample 16: the null left a start of 0.42 mV pk-pk, the oscillation took 12 periods to reach 5 mV, and
    the fifth counted period's rising crossing fell after the record's end (0.32 s). Fixed: the record runs to 0.42
    s (notch/fixture.py T_END); both samples 16, rerun by hand with their sample's header and cells from that run:
    +0.303 % (slow_cold, 17.6 mV pk-pk at the end) and +0.228 % (fast_hot, 9.7 mV).
- **The spread's cause, measured** (2026-12-25, after the entries above): the records of the same make mismatch run,
  read period by period (each period's frequency from consecutive rising and consecutive falling crossings of the
  count's level, with its pk-pk), fitted as f = f0 + k vpp^2 over the periods between 1 and 25 mV pk-pk. f0, the
  small-signal test-mode frequency, against the sample's AC pole: tt -0.432 to +0.354 % (mean -0.126, sigma 0.191),
  slow_cold -0.545 to +0.730 % (mean -0.072, sigma 0.292), fast_hot -0.263 to +0.333 % (sigma 0.131). The
  compression at 20 mV pk-pk is nearly the same in every sample (median -0.437 % at tt, -0.529 % at slow_cold,
  -0.329 % at fast_hot), and the count's error less f0's (the compression over the count's window) spreads by
  0.057 / 0.123 / 0.014 % only. f_err's spread is the small-signal part's: f_err against f0 correlates 0.87 over
  the 88 samples with a count.
  Then six of those samples' decks rerun by hand (their header and extracted cells, at their trimmed code; AC from
  30 to 120 Hz, the biquad fitted without the sign checks): the normal-mode pole at vin = vcm (A, the row's
  reference), the normal-mode pole at the count's nulled vin (B), and the test-mode poles at that vin (tm held
  high; the fitted d0 and d1 give the growing oscillation's frequency sqrt(d0 - d1^2 / 4)):
  tt 17: B - A -0.133 %, test -0.342 %; tt 30: +0.581, +0.405; tt 7: +0.402, +0.376; tt 5: -0.142, -0.244;
  tt 2: +0.288, +0.119; slow_cold 17: -0.246, -0.444 (each against A). The test mode oscillates 0.03 to 0.21 %
  under the normal-mode pole at the same vin (the negative damping's sqrt(1 - (d1 / 2 w0)^2) is about -0.1 % of it),
  and that normal-mode pole moves by -0.25 to +0.58 % between vcm and the nulled level. The pole's dependence on
  vin's DC is g2's and g3's tanh: at DC g3 carries g3 (y - vcm), which g2 must source, so g2 sits off its centre
  by 4/9 of y - vcm plus the offsets (vin_offset at tt: -1.0 % at vcm + 20 mV and -0.87 % at vcm - 20 mV, a
  parabola whose top each sample's offsets move). The null moves vin to wherever the kick is zero, -10 to +20 mV
  from vcm, and the count reads the pole there.
- **Not fixed** (attempts on the test-mode error: entry 4's 16-element stacks, nominal; the cshunt and extracted
  runs of entry 21; the smaller ota_d pair above, whose 10 slow_cold schematic samples kept the spread, drawn but
  not merged (entry 28); ota_d's mirror at four times the area,
  entry 27, which narrows the spread but moves it by -0.2 %; ota's doublet, entry 26, which removes the cause but
  whose operating point ngspice does not find at slow_cold): the rows
  stay in signoff/pending with the figures of the sign-off run. What would fix it: g2 (and g1, for the compression)
  linearised, so that the pole stays put between vcm and the nulled level (entry 26), with an operating point that
  every start finds. Taking the row's AC reference at the nulled vin was not done: the tester trims for the notch at
  the vin level in use, vcm, and the pole there is what the count must predict.

## 25. The offset deck stalled at ibias in a slow_cold sample
- **Failed:** make mismatch of commit 562d544: offset at slow_cold sample 3 stopped with "timestep too small"
  at node ibias 0.6 ms into its transient; the 89 other samples ran.
- **Cause:** the deck's operating point fell back to ngspice's transient start (dynamic and true gmin stepping
  failed), and the transient from that state stalled: the deck had none of the transients' options of
  entry 21.
- **Fix:** cshunt 1 fF in benches/offset.sp. The sample's deck, run by hand with the option added, converged by
  dynamic gmin stepping and ran through: vos -1.628 mV (the same with abstol 5e-14 A as well).

## 26. ota's doublet removes the test-mode spread, but its operating point is not found at slow_cold
- **Tried:** ota as a multi-tanh doublet (two PMOS pairs of W 1 L 80 units with K = 4, each on its own tail unit;
  vbp's diode 43 units), the branch wip-tone of an earlier session, carried onto main's extracted flow in branch
  doublet (commit 3c10d7b: both of g1's tail units read by the tails bench, bias drawn with the 43-unit diode,
  bias_tail's limits at I_t / 43; signoff/ota.toml and signoff/bias.toml end SIGNOFF PASS with it).
- **What it does to entry 24's cause** (schematic, wip-tone at 1f21828 with the transients' abstol at 1e-13 A):
  vin_offset at tt moves the pole by -0.155 % and +0.100 % at vcm + 20 mV and vcm - 20 mV (main's schematic, the
  same day: -1.002 % and -0.866 %), and attenuates 44.3 and 43.3 dB there (25.2 and 25.0); testmode_vin20 at tt
  (`signoff sim signoff/notch.toml testmode_vin20 --corner tt --schematic`, 10 samples): f_err -0.318 to -0.244 %
  in the 6 samples that counted (main's schematic: -0.500 to +0.055 % over its 10); the other 4 stopped in the
  branch's kick null, which does not have entry 23's stop. On the extracted cells (branch doublet, `signoff sim
  signoff/notch.toml testmode --corner tt,slow_cold,fast_hot`): -0.313 % at tt, -0.224 % at fast_hot (main:
  -0.434 and -0.188 %).
- **Failed:** at slow_cold the trim search's AC deck at code 20 fell back to a transient operating point from the
  nodeset and from ngspice's own start (Newton, dynamic and true gmin stepping and source stepping all failed), so
  the bench stopped (entry 6). Run by hand on that deck, each alone: abstol 1e-13 and 1e-11 A, gmin 1e-12 and 1e-13
  S, gminsteps 50, gminsteps and srcsteps 100, itl1 2000, the KLU solver, pivrel 1e-5 with pivtol 1e-22: all fell
  back. The nodeset with the doublets' tails at 0.65 V and mirror nodes at 0.25 V converged at code 20 and fell back
  at code 15; noopiter converged at codes 19 to 22 and fell back at 15 and 23; the deck as it is fell back at codes
  20 and 21 and converged at 15, 19, 22 and 23. The start decides it, and a state read off a fallback is not settled
  (vbp3 at 1.077 V, buf's tail at 0.25 V in the code 20 fallback); what makes the search fail is entry 28's.
- **Not merged:** the rows cannot run at slow_cold with it. Branch doublet holds it for the next attempt.

## 27. The mirrors' area against R1's and R3's targets (design-review R1, R3)
- **Tried**, on the schematic, 30 tt samples each with the same seeds (`signoff sim signoff/notch.toml trim_ac --corner
  tt --samples 30 --schematic`, 2026-12-25, main's cells of commit 99757b5 with one change each, kept in the branches
  wip-mirror-ota-2x, wip-mirror-ota-4x and wip-mirror-otad-4x; the pole at code 16
  estimated as in docs/review.md, from the fitted code nearest 16 scaled by 64 / (48 + code); e is trim_ac's
  zero-pole residue; testmode is `signoff sim signoff/notch.toml testmode --corner tt,slow_cold --schematic`):
  - the cells as they are: pole sigma 2.76 % (56.36 to 64.28 Hz), Q 1.276 to 1.835 (sigma 8.5 %, 5 samples outside
    1.3 to 1.7), e -0.29 to -0.16 %, trimmed attenuation 26.59 dB least; testmode -0.467 % (tt), -0.518 %
    (slow_cold; entry 24's schematic runs).
  - ota's mirror stacks at twice the gate area (128 elements of W 0.5 um, W/L halved): pole sigma 1.99 % (58.10 to
    63.27 Hz), Q 1.205 to 1.818 (5 outside), e -0.74 to -0.54 %, 25.82 dB least.
  - ota's mirror stacks at four times the area (128 elements of W 1 um, the same W/L): pole sigma 1.57 % (58.49 to
    62.68 Hz), still over R1's 1.5 %; Q 1.226 to 1.828 (5 outside); e -1.57 to -1.31 % against F4's 1 %, trimmed
    attenuation 25.09 dB least, the mirror node about 0.52 pF against its 0.15 pF budget, and testmode -0.572 % (tt) and -0.543 %
    (slow_cold, where 3 operating points needed the second start): the locked +-0.5 % is missed.
  - ota_d's mirror stacks at four times the area (96 elements of W 0.3 um, the same W/L): Q 1.354 to 1.712 (sigma
    5.5 %, one sample at 1.712 outside), pole sigma 2.46 %; testmode -0.672 % (tt) and -0.678 % (slow_cold), the
    locked +-0.5 % missed by the mirror node's delay (F2: about 84 fF against 21 fF). Its testmode_vin20 over 10 tt
    samples: f_err -0.790 to -0.295 % (sigma 0.142; the cells as they are, the same seeds: -0.500 to +0.055 %, sigma
    0.177), the nulled vin -5.6 to +4.1 mV from vcm (-6.7 to +3.8 mV): g3's smaller offset narrows entry 24's spread.
- **Cause:** the pole's and Q's spreads are the mirrors' ratio errors (entry 13): the runs at one and four times
  ota's area fit sigma^2 = (2.62 %)^2 / (area ratio) + (0.86 %)^2 (the bias copies and the trim DAC the second
  term), which gives 2.05 % at twice the area (1.99 % run), so R1's 1.5 % needs about 4.6 times ota's mirror area;
  R3's band needs more than four times ota_d's. That area is gate capacitance on the mirror nodes, whose delay is excess phase
  in g1 and g2 (e, F4) and the test-mode error (F2, R5); at the areas that meet R1 and R3 the locked test-mode row
  fails at nominal.
- **Not fixed:** the cells keep their mirrors; R1's and R3's targets stay in signoff/pending with these runs. What
  they protect holds in every sample run (trim range left, trimmed attenuation). A mirror whose matching does not
  cost node capacitance (in weak inversion the ratio error is dVth / (n U_T) whatever the current) would need another
  topology; none was tried.

## 28. ota_d's smaller pair, drawn, fails the operating point at slow_cold; why the search fails there
- **Tried:** ota_d's pair at W 0.7 L 14 um (entry 24: y drops 0.15 mV at tm's edge instead of 0.75 mV), drawn in
  branch wip-otad-pair (commit 280f13c: the same common-centroid quad of two W 0.35 L 14 fingers a side; signoff/ota_d
  .toml and signoff/ota.toml end SIGNOFF PASS, ota's drawing unchanged polygon for polygon). Extracted (`signoff sim
  signoff/notch.toml testmode vcm_ac noise tone offset testmode_exit psrr --corner tt,slow_cold,fast_hot --samples 0`
  after `make extract`): vcm_ac's least gain -0.040 / -0.030 / -0.085 dB at tt / slow_cold / fast_hot, inside F5's
  +-0.1 dB (-0.103 dB at fast_hot before); testmode -0.394 % (tt) and -0.235 % (fast_hot); noise 68.1 and 75.3 uV rms;
  tone 20.58 and 23.79 dB; psrr 73.1 and 52.9 dB at 60 Hz.
- **Failed:** at slow_cold every bench that searches the trim stopped: the AC deck at code 15 fell back to a transient
  operating point from both starts (entry 6), so noise, tone, psrr, testmode and testmode_exit gave no value there.
  Not merged.
- **Why the search fails at slow_cold, found in part** (that deck, run by hand): ngspice's first Newton iteration
  gives NaN at node ibias, so the search goes to dynamic gmin stepping, which stepped its diagonal gmin down from
  1e-3 S and stalled at 1.483e-11 S, its steps shrinking to nothing, then true gmin and source stepping failed too.
  Where it stalled the solution moves fast with the conductance on every node: the same deck with rshunt at 5e10,
  6.8e10 and 1e11 ohm in place of 1e15 converged each time, and put g1's mirror node d1 at 0.162 V (5e10) and 0.232 V
  (6.8e10), y 53 mV above vin at 6.8e10: each series stack of the mirrors loses current at its 63 (ota) or 47 (ota_d)
  inner nodes. Entry 6 saw the same search fail with the long stacks, and no sample fail with the 16-element stacks
  of the earlier cut. From the deck's converged op at 27 C, the op at 0 C failed; steps of 7 and 6 K converged down
  to 14 C and failed at 9 C; with the devices' gmin at 1e-12 S the op at 0 C converged, and from that solution the op
  at 1e-15 S failed. Tried and failed on the deck: a diode from ibias to vdd (the NaN stays), optran 1 1 1 100u 300m
  and 600m (the pseudo-transient stops with "timestep too small" and NaN). Not found: why Newton does not converge at
  1e-15 S near a solution that exists. Fewer stack nodes (elements of a longer L that still leak less than the branch
  at fast_hot, entry 1) is the change this points to; not tried.

## 29. tmsw's pass bench read round-off, then signoff refused its figure
- **Failed:** the first deck of signoff/tmsw.toml read g3p and g3n as levels; `meas` keeps seven digits, so a 0.4 V
  level hides anything under about 0.1 uV and the figure was round-off (5.6e-11 V or 0.1 uV). Then signoff refused the
  true figure, 0.074 uV against a 100 uV limit, as "not printed in uV" (its check for a missing unit prefix).
- **Fix:** the deck measures each output minus the source it should follow, in uV (benches/tmsw_pass.sp); the bench
  lists err_uv in as_printed, with the reason beside it (signoff/tmsw.toml).

## 30. A bias deck needed source stepping at ff, 70 C
- **Seen:** bias_tail at the crossing of ff devices with wcs capacitors, and at the locked fast_hot alike
  (`signoff sim signoff/bias.toml bias_tail --corner fast_hot`), finds its operating point only by source stepping
  after both gmin steppings fail; the figure (0.5813 nA) is the same at both and within its row.
- **Not changed:** the deck's operating point is found and the row is met; recorded in docs/review.md, "Corner
  crossings (design-review D9)".

## 31. The sampled rows ran every sample while a bench was being designed
- **Failed:** with the tone and count rows sampled (issue 12), `signoff sim signoff/notch.toml tone --corner tt` ran
  the ten samples too, eight at once, beside other runs, and oversubscribed the machine's cores; the runs were stopped.
- **Fix:** single-corner design runs pass `--samples 0` (or the count wanted) and `-j`; `make crossings` does so.

## 32. adc_load took 24 to 27 minutes a corner in CI (design-review D8)
- **Cause, from a run:** every window of the switched load costs about 8 s of the step control (four switch edges and
  the buffer's recovery), and the bench ran 142 windows, the first 50 only to let the load's disturbance settle. Read at
  every window from the first (tt, a one-off run outside the project), node y's share of the error reached its level,
  3 to 4.5 uV, within 5 windows, and the whole error stayed within 0.5 to 3.7 uV from there on.
- **Fix:** the same load, window and signal (the row's conditions); 10 windows first, then 11 windows read 5 ms apart
  over the half period from the sine's trough to its peak, its phase chosen so: 62 ms in place of 142 ms
  (benches/adc_load.py; docs/review.md, "adc_load from a settled start (D8)").

## 33. A transient fallback that stopped was not given the second start
- **Failed:** `make crossings` of 2026-12-26 (the first run of design-review D9 with tmsw extracted, the Makefile and
  benches/crossings.toml of this entry's commit and notch/spice.py before it): trim_ac at slow_cold_bcs (ss, 1.08 V,
  0 C, passives bcs; benches/crossings.toml) stopped at code 10 of its search with "Transient op failed, timestep too
  small"; codes 15, 7, 11, 9 and 8 had converged.
- **Cause:** the operating point's search failed as in entry 28 (NaN at ibias on the first Newton iteration; dynamic
  gmin, true gmin and source stepping failed), and the transient fallback then stopped too. notch/spice.py read a
  fallback as OperatingPointError only where no error followed it, so this case was a plain SpiceError and
  notch/fixture.run never ran the deck from ngspice's own start, as entry 6's fix means it to. Hand runs of that
  deck (the run folder copied, 2026-12-26): from the nodeset it stopped the same way again after 3 min 23 s; without
  the nodeset it converged by dynamic gmin stepping in 5.3 s.
- **Fix:** a log in which the transient fallback started is an OperatingPointError whether the fallback converged
  or stopped (notch/spice.py, Setting.run), so the second start runs; a second failure still stands.
  tests/test_spice_log.py reads logs shortened from these runs (tests/cases/spice_log_cases.json). The crossing
  runs after the fix: docs/review.md, "Corner crossings (design-review D9)".

## 34. The locked test-mode row missed at slow_cold once tmsw was drawn
- **Failed:** in the CI run of commit 5bc088a, the first with tmsw extracted, testmode at slow_cold gave -0.5077 %
  against +-0.5 % (-0.4915 % in every earlier run, tmsw schematic); tt -0.4174 % (-0.4342 before), fast_hot
  -0.2204 % (-0.1884).
- **Cause, in part:** the same bench at slow_cold, nominal, once on the extracted tmsw and once on a copy of
  signoff/notch.toml that keeps tmsw schematic (both with the count's 0.26 s run), gave -0.5077 % and -0.4915 %:
  the drawn switch cell moves the count by -0.016 % (f_pole +0.007 %, f_test -0.010 %). The extraction adds the
  devices' junction areas (zero in the schematic) and 6 fF of wiring, a few tens of aF of it unequal on g3p and g3n
  (g3p to tmb 88 aF, g3n to tmb 32 aF). How these move the count is not traced; the row had 0.01 % of margin.
- **Not fixed here:** the issue changes no circuit; the row stands in signoff/pending. The test-mode budget's fix,
  the thick-oxide mirrors with 0.1 % of room at every corner, is the next issue's.

## 35. A count at vin = vcm did not complete within its 0.42 s record
- **Failed:** in the CI run of commit 5bc088a, testmode at fast_hot sample 7 (vin at vcm, the kick nulled first) gave
  no value: the oscillation's first swing above 5 mV pk-pk came at 0.3425 s, and the record ended at 0.42 s with four
  rising and five falling crossings of the six each that five periods need (TesterError). A kick nulled well leaves
  the 1 mV step a small start, which grows about 1.3 times a period.
- **Fix:** benches/testmode.py runs the entry a third time, to notch.fixture.T_LONG (0.7 s), when the count does not
  complete by 0.42 s; the deck is the same but for its end. The rerun: docs/review.md, "The sampled tone and count
  rows (D1, D2)".

## 36. The model's notch 2.4 % below the transistors' with Gm from a tanh fitted over the whole sweep
- **Failed:** model_match at tt (notch/model.py as first written, run by hand outside signoff on the schematic
  cells, 2026-12-26): the model's notch at 59.02 Hz against the transistors' 60.45 Hz, -2.37 % against +-2 %.
- **Cause:** each OTA's Gm came from a tanh fitted by least squares to its output current over +-0.3 V. A real
  5T OTA's curve is not a tanh to the per cent: the fit compromised between centre and knee, and its Gm came out
  1.9 % below the slope at the centre (g1 8.92 against 9.08 nS; g3 and g3 in test mode likewise), and w0 follows
  g1 and g2.
- **Fix:** Gm is the slope where the output current crosses zero, from a cubic through the points within 30 mV of
  the centre (the small-signal Gm that the filter's AC sees); Vos is that crossing; VL = I_sat / Gm keeps the tanh's
  saturation at the tail current (notch.model.tanh_fit). model_match then gave +0.12 % (tt), +0.02 % (slow_cold) and
  +0.20 % (fast_hot) in the same hand runs.

## 37. The model's block runs: operating points that fell back, and runs too slow for CI
- **Failed:** (a) the nominal block run with the bias instances and every fixture in one deck fell back to a
  transient operating point at slow_cold and fast_hot, though each part converged alone (7 hand runs at slow_cold:
  540 to 1261 iterations each); (b) its DC sweep started at -0.3 V, where gmin stepping failed and source stepping
  took 46 s; (c) ota_d at its 31 pA test-mode tail ran through gmin and source stepping (3733 iterations); (d) the
  mismatch run with 30 instances of ota, ota_d, buf and bias in one deck took 10 minutes at tt and had not converged
  after 8 minutes at slow_cold; (e) wrdata took 30 s for each 500 vectors of the yield's 16000 model instances.
- **Cause:** one Newton iteration over thousands of pA-level nodes: the whole system steps through gmin together,
  and a part that needs it (ota_d's test-mode tail, a far sweep start) holds up all the others.
- **Fix:** the bias runs alone (notch.model.tails, every code in one run) and the fixtures take its output voltages
  from ideal sources; the sweep runs from 0 V up and from 0 V down; every OTA's tail node has a nodeset at 0.6 V (the
  test-mode ota_d then took 472 iterations); the mismatch runs hold 10 instances of one block each, each with a seed
  of its own; the model's runs write binary rawfiles (notch.model.read_raw). A whole model_yield took 300 s at tt
  outside signoff before the mismatch runs were split.

## 38. ota_d's test-mode operating point alone: two starts that failed
- **Failed:** cell_op (benches/cell_op.py) on the schematic cells with the thick-oxide mirrors, 2026-12-26: ota_d on
  vbp3 with tm high (its tail at 1/8, 31 pA) found no operating point from ngspice's own start at tt (dynamic and
  true gmin stepping and source stepping all failed, then the transient fallback), nor from the normal-mode nodeset
  at slow_cold. The 48-element stack of the cell before failed the same starts, and both starts at slow_cold. Every
  normal-mode start (ota, ota_d) converged at every corner.
- **Cause:** at 15 pA a branch the test-mode nodes have almost no conductance of their own, and the normal-mode
  nodeset (vbp3 at vdd - 0.5 V, the tail at 0.6 V) is far from test mode's levels (vbp3 at vdd - 0.28 V at tt).
- **Fix, in part:** the test-mode decks carry the options every test-mode run carries (notch.fixture.TRAN_OPTIONS:
  abstol 5e-14 A, cshunt 1 fF; the IP is in test mode only in transients, which use them), and the test-mode nodeset
  holds test mode's own levels (vbp3 at vdd - 0.3 V, the mirror node at 0.3 V, the tail left free). Then all six
  starts converged at every corner on the schematic (`signoff sim signoff/notch.toml cell_op --corner
  tt,slow_cold,fast_hot --samples 0 --schematic`). On the extracted cells (the CI run of commit 5363954) the
  test-mode start from ngspice's own levels still fell back at tt; with abstol alone, or itl1 500 in place of
  TRAN_OPTIONS, it converged there but the nodeset start failed at tt and fast_hot, and on the schematic the own
  start failed at tt (hand runs of cell_op on copies of the project, 2026-12-26). No option set converged from both
  starts on both netlists. The rows judge normal mode, where the IP's operating points are sought (every start
  converged at every corner, on both netlists); test mode's starts are printed as a record that no row judges.

## 39. ota's 40 um2 thick-oxide mirror: sigma(eps) 4.4 %, not 3.5 %
- **Failed:** architecture.md's line for ota's mirror, sigma(eps) <= 3.5 % at about 40 um2 a side (design-review
  V2): make size predicts 4.39 / 4.84 / 3.79 % (tt / slow_cold / fast_hot) for W 3.2 L 12.6, and 400 mirror samples
  on the kit's mismatch sections at tt gave 4.33 % (a run outside the project's benches, with the sizing).
- **Cause:** the plan scaled 3.5 % from a 25-seed run that read 4.1 % at 29 um2, a low draw. In weak inversion
  sigma(eps)^2 times the mirror pole is fixed by the device at a given current: 3.5 % at slow_cold needs about
  77 um2 a side, and the pole then falls to about 6.7 kHz, under the 10 kHz line.
- **Fix:** none within both lines: the area stays at the plan's 40 um2, which meets the pole (11.7 / 12.2 /
  10.6 kHz) and the node (112 fF against 150 fF). The miss is listed (signoff/pending, budget:ota_mirror_sigma_eps);
  what it protects, R1's pole spread, is measured by make mismatch (docs/review.md, "make mismatch (R1, R3)").

## 40. ota_d's drawn mirror node over its 20 fF
- **Failed:** ota_d's mirror node d1 on the extracted cell: 23.7 / 23.3 / 24.6 fF (tt / slow_cold / fast_hot; 1/Z of
  d1 at 10 Hz in the cell's own bench) against architecture.md's 20 fF with wiring; the schematic's devices alone
  give 18.0 fF.
- **Cause:** the hv device's gate-to-bulk overlap (1.2 fF a device, which the model's reported Cgg leaves out; make
  size's tables now measure it) and 4.4 fF of wiring: the pair's drain column, the mirror's poly and Metal1.
- **Fix:** the rows 0.44 um apart (the least the gate contacts allow) and out's crossing moved off the gap took the
  wiring from 5.0 to 4.4 fF. The rest needs a smaller device, which the ratio error forbids (sigma(eps) 11.7 %
  already). The node's term in the count, C_m / (2 C2), is 0.07 %; the miss is listed (budget:ota_d_mirror_node).

## 41. The layout fault no longer applied
- **Failed:** signoff/ota.toml's fault check, after the mirrors were redrawn: "1 out of 1 hunk FAILED" for
  tests/faults/ota_mirror_element_missing.patch.
- **Cause:** the patch edited the stack's gate loop, which the single thick-oxide device no longer has.
- **Fix:** a new planted fault, tests/faults/ota_mirror_thick_oxide_missing.patch: one of xm4's two fingers drawn
  without ThickGateOx. DRC passes it and Magic extracts an sg13_lv_nmos there; LVS catches it ("sg13_lv_nmos: 1 in
  the layout, 0 in the schematic").

## 42. The rated tone missed 20 dB nominal once the wiring and the 100 kohm sources were in
- **Failed:** tone at tt, nominal, 2026-12-26: 19.75 dB on the schematic cells with the thick-oxide mirrors, the
  estimated wiring and the 100 kohm sources (10 samples: 19.37 to 23.98 dB); 20.36 dB on the extracted cells
  (trim_ac's zero 0.50 % above its pole). The stacks' cells gave 20.55 dB.
- **Cause:** the rated 50 mV pk-pk tone compresses g1 and g2, and the notch moves down by about 2.45 % from its
  small-signal place (5 mV: 33.8 dB, 20 mV: 29.7 dB, 50 mV: 20.4 dB at the same codes); with the zero only 0.5 %
  above the trimmed pole, the compressed notch sits 1.9 to 3 % below 60 Hz.
- **Fix:** the zero's capacitor (architecture.md, "The tone at the rated input"), y to vcm. Entry 43 records its
  choice.

## 43. The zero's capacitor: the tone against the small-signal depth
- **Failed:** with the zero's capacitor at 0.25 pF (architecture.md's figure), trim_ac at tt fell to 22.71 dB
  nominal and 20.88 dB in the worst of 10 samples, and the split f_zero / f_pole came to +1.26 %, past F4's 1.2 %
  (`signoff sim signoff/notch.toml tone trim_ac --corner tt --samples 10` on a copy of the project with xcz at
  0.25 pF, extracted cells, 2026-12-26).
- **Cause:** the trim sets the pole, and the small-signal notch sits at the zero: each 0.1 pF from y moves it
  0.31 % above the pole, on top of the 0.50 % that y's gates and wiring give. The same move that keeps the 50 mV
  tone's compressed notch near 60 Hz takes the small-signal notch away from it; at code 17 the zero sat at
  61.44 Hz (+2.4 %).
- **Fix:** a smaller capacitor. The same runs at 0.18 pF: split +1.05 %, trim_ac 31.02 dB nominal and 23.43 dB
  worst of 10, the tone 25.69 dB nominal and 21.36 dB worst of 10 (at 0.25 pF: 22.29 dB). 0.20 pF is taken between
  them (+1.1 %), a little above 0.18 pF because the tone compresses more at 0 C (U_T 9 % lower); its figures at
  every corner are the sign-off run's (docs/review.md, "Thick-oxide mirrors, the zero's place and real sources").

## 44. The count 0.43 % under the pole at tt and 0.45 % at slow_cold with the thick-oxide mirrors
- **Failed:** the issue's aim of 0.1 % of room under the locked +-0.5 %: testmode_frequency_error -0.427 / -0.445 /
  -0.187 % (tt / slow_cold / fast_hot), and under samples testmode_error_corners down to -0.547 % and
  testmode_error_vin20_corners to -0.551 % at slow_cold (3 of 10 each beyond -0.5 %) (the CI run of commit
  5363954, zero's capacitor 0.20 pF on y).
- **Cause:** the count reads the pole through terms that all read low (architecture.md, F2): g1's and g2's tanh
  compression by the swing that grows over the window (about -0.25 %: df/f = -(A_y^2 + A_n1^2) / (8 VL^2) with A_n1
  = 0.67 A_y and VL about 60 mV), the growth itself (1 - sqrt(1 - zeta^2) at zeta = 1 / (2 * 8 Q), -0.09 %), ota_d's
  mirror node (C_m / (2 C_y), -0.07 %) and g1's output conductance with g3 reversed (-0.01 % at tt, -0.1 % at
  fast_hot). The window (five periods from 5 mV pk-pk) and g3's 1/8 are the specification's.
- **Fix:** capacitance that y carries in normal mode only: 0.050 pF of the zero's 0.20 pF moves from y to g3's
  inverting input g3n, which tmsw joins to y in normal mode and to vcm in test mode (cells/notch.sp, xcx). Normal
  mode is unchanged (trim_ac at tt: f_pole 59.864 against 59.868 Hz, f_zero 60.530 against 60.534 Hz); the count
  rises by Cx / (2 C_y), +0.15 %: testmode at tt -0.272 % (`signoff sim signoff/notch.toml trim_ac testmode --corner
  tt --samples 0`, 2026-12-26). Its figures at every corner and under samples are the sign-off run's.

## 45. CI at 46 minutes after the thick-oxide mirrors
- **Failed:** the CI run of commit 5363954 (clean clone, empty HOME): green but 46 minutes, notch's spec check 2599 s,
  against the 30-minute aim. The run folders' file times give 331 core-minutes: testmode 76, tone 74, testmode_vin20
  70, trim_ac 40, model_yield 26.
- **Cause:** (a) every deck's operating point (about 1000 iterations of dynamic gmin stepping from the nodeset of
  benches/nodeset.sp) took 5.5 s of a 7.8 s trim-search run (`rusage all` on a trim_code22 deck of the CI run: 1022
  iterations), and a trim search is 7 to 9 such runs, in about 150 benches; (b) model_yield's AC with each of its
  16000 model instances fed through its own two 100 kohm resistors took 2 min at slow_cold against 18 s with the
  shared ideal sources (the same deck by hand, both ways).
- **Fix:** (a) each run folder's first deck finds the IP's settled levels once (notch.fixture.warm_start: one
  operating point, save all, write); every later deck of that folder starts from them as a nodeset (about 200 nodes;
  the PSP devices' inner nodes take none), and from benches/nodeset.sp, then ngspice's own start, where that falls
  back. The same trim_code22 deck then took 4 Newton iterations and 2.4 s; a trim search at tt took 14 s against
  34 s. Figures moved within the solver's tolerance (trim_ac at tt: f_pole 59.8642 Hz with the warm start). (b)
  model_yield keeps the shared ideal sources (benches/model_yield.py says so); model_match and model_thd keep each
  instance's own.
- **Tried, not taken:** the tone's transient with its largest step at 50 or 100 us in place of 20 us (2.6 and 5.6
  times faster) moved the 50 mV attenuation at tt from 25.698 dB to 25.487 and 25.538 dB, and the 20 mV record by
  0.6 dB; at 10 us it read 25.726 dB (5 mV 31.138, 20 mV 36.397 dB against 31.247 and 36.415 at 20 us): 20 us is
  within 0.03 dB of the finer step, 50 us is not, and the step stays 20 us (`signoff sim signoff/notch.toml tone
  --corner tt --samples 0` on copies of the project, 2026-12-26).

## 46. The trim DAC's major carry at fast_hot on its limit, within the operating point's precision
- **Failed:** trim_step_major_carry at fast_hot: 1.4795 % against at least 1.487 % in the sign-off run of commit
  392fc72 (each folder's operating points started from its settled levels); the CI run of commit 5363954 read
  1.5049 % for the same circuit from benches/nodeset.sp's start.
- **Cause:** the row is a ratio of two tail currents near 0.65 nA, to 1e-4; ngspice's default abstol (1 pA) and reltol
  (1e-4) let the operating point stop 2e-4 apart depending on where its search starts. With abstol at 1e-15 A and
  reltol at 1e-6 the search failed from every start (7 minutes, then the transient fallback).
- **Fix, in part:** the tails bench sets abstol to 10 fA (benches/tails.py): 1.5592 / 1.5875 / 1.4724 % (tt /
  slow_cold / fast_hot). The step at fast_hot sits on the limit (1.47 to 1.50 % over the three starts and
  tolerances): listed in signoff/pending while it misses.
