# daymark-notch

A 60 Hz power-line notch filter IP for the analog front end of an electrocorticography (ECoG) acquisition
chip, on IHP SG13G2 at 1.2 V (sg13_lv devices). It is a symmetric Gm-C biquad notch of weak-inversion
five-transistor OTAs on cap_cmim integrators, biased from a 20 nA PTAT input and trimmed by five static
pins; a test-mode pin turns the biquad into a slow oscillator at its pole frequency, so a production tester
counts the frequency instead of sweeping it. A two-stage Miller buffer drives the ADC's 2 pF. The main
figure: at least 20 dB at 60 Hz after trim, at every corner and under mismatch.

Status: first cut, the whole circuit as transistors (schematic). Nothing is drawn yet, and the Verilog-A
model is not built; signoff/pending lists what is open.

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
 ibias, t4..t0, tm --> [bias: trim mirror at 20 nA, g3's branch (4/9, or 1/8 of it in test mode) switched
                        at the 10 nA level, scaled down] --> vbp (g1, g2), vbp3 (g3), vbpb (buf)
```

    H(s) = (s^2 + w0^2) / (s^2 + s g3/C2 + w0^2),  w0 = sqrt(g1 g2 / (C1 C2)),  Q = 1.5,  DC gain 0 dB

g1 = g2 = 9 nS, g3 = 4 nS, 0.54 nA a tail at mid code. One OTA, g1, driven by (vin, y), is both the
feedback and the feedforward transconductor, so the zero sits on the pole by construction. The IP is
`.subckt notch vin vcm ibias t0 t1 t2 t3 t4 tm out vdd vss` in cells/notch.sp; its ports are those of
architecture.md, "Ports".

## Results

RESULTS_TABLE

## Commands

The main job, the filter at the typical corner: the trimmed code from the 32 codes' AC pole frequencies,
then the response from 1 Hz to 1 kHz at mid code and at the trimmed code, with its plot in
build/response_tt.png:

    make

The tests (pytest: the tester's trim procedure on synthetic records from tests/cases/, the sizing, and one
integration run of the tester's procedure on the transistor netlist at tt):

    make test

Other targets: `make tables` (gm/ID tables from ngspice sweeps of the kit's models at the three locked
corners, into build/tables/), `make size` (the sizing script's choices and predicted figures), `make
signoff` (`signoff run` on every configuration in signoff/), `make records` (the recorded benches with no
row: vcm_ac, headroom and the power-up transient at every corner), `make plots` (refreshes docs/plots/ from the main job).
.ci/run is the whole CI: it installs what it uses, builds the tables, runs `make test`, `make signoff` and
`make records`, and prints signoff/pending.

## Sign-off

The project needs `signoff`, the machine's sign-off command, with ngspice and the IHP SG13G2 kit under
$PDK_ROOT. `signoff run signoff/notch.toml` runs every bench of signoff/notch.toml at the three locked
corners (tt; slow_cold: ss, 1.08 V, 0 C; fast_hot: ff, 1.32 V, 70 C) and with its mismatch samples, and
holds each figure to the specification's rows (signoff/notch.limits.toml, a locked copy). Its last line is
the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that fails stands in
signoff/pending with its figure and reason; this first cut ends OPEN.

The check's logic parts (a self-checking bench, the Icarus reset test, the OpenROAD flow and the logic
fault) have nothing to judge here: the IP has no logic. The trim and test-mode pins are static levels that
drive switches directly; tmsw's inverter and the steering switch in bias are the only gates.

CI time: CI_TIME

## Layout of the project

| path | what |
|---|---|
| cells/ | one block a file: ota (g1, g2), ota_d (g3), bias, tmsw, buf, and notch (the top, with C1, C2, Cc) |
| benches/ | plain ngspice decks, and command benches where a trim search is needed |
| signoff/ | notch.toml (benches, cells, the project's own rows), notch.limits.toml (locked), pending |
| notch/ | Python: ngspice runs, the AC biquad fit, the AC trim search, the tester's procedure, the main job |
| sizing/ | gm/ID tables and the sizing script |
| tests/ | pytest; tests/cases/ holds the synthetic records the project writes |
| docs/ | review.md (design-review findings and review cases, with their runs), failures.md, datasheet.md, plots/ |
