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
