# daymark-notch

A 60 Hz power-line notch filter IP for the analog front end of an electrocorticography (ECoG) acquisition
chip, on IHP SG13G2 at 1.2 V (sg13_lv devices). It is a symmetric Gm-C biquad notch of weak-inversion
five-transistor OTAs on cap_cmim integrators, biased from a 20 nA PTAT input and trimmed by five static
pins; a test-mode pin turns the biquad into a slow oscillator at its pole frequency, so a production tester
counts the frequency instead of sweeping it. A two-stage Miller buffer drives the ADC's 2 pF. The main
figure: at least 20 dB at 60 Hz after trim, at every corner and under mismatch.

Status: the whole circuit as transistors, with its bias chain redesigned for matching and supply (issue 6,
Part A; design-review.md, "Review of the first cut"), every sampled row run at every corner, and three of the
four leaf cells drawn: ota (g1, g2), ota_d (g3) and buf are drawn with gdstk (layout/draw.py) and each signed
off alone (signoff/ota.toml, ota_d.toml, buf.toml: SIGNOFF PASS). bias is not drawn yet, so the IP's rows
are still judged on the schematic; the Verilog-A model is not built. signoff/pending lists what is open.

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

## Results

Made by the sign-off run of 2026-12-25, 00:14 to 00:40 UTC (`signoff run signoff/notch.toml`), copied
from the table it writes (build/signoff/notch/spec/table.md); every figure is on the schematic. Rows with
samples give the worst of their mismatch samples at tt (30, or 8 for the test-mode rows with vin 20 mV
above vcm), nominal runs at each corner for the rest. The last four rows are the project's own
(signoff/notch.toml). The model rows are not built yet (signoff/pending).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| frequency of the \|H\| minimum at mid code 16, untrimmed; extracted once the core is drawn | at least 54, at most 66 | 60.024 | Hz | tt | 60.024 | 60.024 | met on the schematic |
| gain at DC minus gain at 60 Hz; code from the AC pole frequency, offset by the worst test-mode error (0.5%) in the unfavourable direction | at least 20 | 24.905 | dB | tt sample 13 | 24.905 | 43.021 | met on the schematic |
| gain at 20 Hz relative to DC gain, trimmed code | at least -1, at most 1 | -0.27752 | dB | fast_hot | -0.27752 | -0.25241 | met on the schematic |
| gain at 200 Hz relative to DC gain, trimmed code | at least -1, at most 1 | -0.29832 | dB | fast_hot | -0.29832 | -0.27819 | met on the schematic |
| v(out) - v(vin) at DC, mid code 16, settled in a transient | at least -15, at most 15 | 7.9326 | mV | tt sample 14 | -4.3202 | 7.9326 | met on the schematic |
| .noise at out, 0.5 to 500 Hz, trimmed code; extracted once the core is drawn | at most 200 | 73.533 | uV rms | fast_hot | 63.82 | 73.533 | met on the schematic |
| five periods counted from the first swing above 5 mV pk-pk after a 1 mV input step, against the AC pole frequency, trimmed code | at least -0.5, at most 0.5 | -0.3919 | % | slow_cold | -0.3919 | -0.3558 | met on the schematic |
| output swing over the last counted period | at most 30 | 26.94 | mV pk-pk | fast_hot | 21.75 | 26.94 | met on the schematic |
| vdd x (mean supply current + the PTAT input current) over a settled transient, normal mode | at most 0.8 | 0.30821 | uW | tt | 0.30821 | 0.30821 | met on the schematic |
| loop phase margin of the unity-gain output buffer into the 2 pF ADC input; the check asks each feedback amplifier's stability to be shown | at least 45 | 64.487 | deg | fast_hot | 64.487 | 69.079 | met on the schematic |
| Verilog-A model's notch centre against the transistors', parameters from block runs at the same corner | at least -2, at most 2 |  | % |  |  |  | not measured |
| THD for 50 mV pk-pk at 10 Hz, Verilog-A model; 1% is -40 dB | at most 1 |  | % |  |  |  | not measured (stretch) |
| gain at DC minus gain at the \|H\| minimum, mid code 16; extracted once the core is drawn | at least 40 | 46.383 | dB | tt | 46.383 | 46.383 | met on the schematic (stretch) |
| share of 500 model mismatch samples whose trimmed 60 Hz attenuation is at least 20 dB; the specification's main figure asks for every sample | at least 100 |  | % |  |  |  | not measured (stretch) |
| the testmode row's figure with vin starting 20 mV above vcm and the tester's kick null, under mismatch (the project's own row) | at least -0.5, at most 0.5 | -0.4197 | % | tt sample 3 | -0.4197 | 0.168 | met on the schematic |
| the testmode swing row's figure with vin starting 20 mV above vcm and the tester's kick null, under mismatch (the project's own row) | at most 30 | 24.99 | mV pk-pk | tt sample 2 | 17.67 | 24.99 | met on the schematic |
| gain at DC minus the 60 Hz gain for a 50 mV pk-pk 60 Hz tone, trimmed codes as in trim_ac, transient (the project's own row) | at least 20 | 21.262 | dB | slow_cold | 21.262 | 24.967 | met on the schematic |
| least Vds margin over 4 U_T + 50 mV of the OTAs' devices (g1, g2, g3, buffer stage 1), settled transient (the project's own row) | at least 0 | 134.7 | mV | slow_cold | 134.7 | 134.7 | met on the schematic |

The main job at tt (`make`, the same day): notch 60.02 Hz at mid code, depth 46.4 dB, 46.0 dB at 60 Hz,
-0.26 dB at 20 Hz and -0.28 dB at 200 Hz; the trimmed code is 16. docs/review.md holds the design-review
findings and review cases with their runs; docs/datasheet.md the datasheet.

![response at tt](docs/plots/response_tt.png)

## Commands

The main job, the filter at the typical corner: the trimmed code from a bisection search on the AC pole frequency,
then the response from 1 Hz to 1 kHz at mid code and at the trimmed code, with its plot in
build/response_tt.png:

    make

The tests (pytest: the tester's trim procedure on synthetic records from tests/cases/, the sizing, and one
integration run of the tester's procedure on the transistor netlist at tt):

    make test

The drawn cells (gdstk, layout/draw.py) into build/gds/, and the picture below, docs/plots/layout_ota.png,
rendered by KLayout (layout/plot.py, run with $PYTHON_EXE):

    make layout

Other targets: `make tables` (gm/ID tables from ngspice sweeps of the kit's models at the three locked
corners, into build/tables/), `make size` (the sizing script's choices and predicted figures), `make
signoff` (`signoff run` on every configuration in signoff/), `make records` (the recorded benches with no
row: vcm_ac, headroom, the power-up transient and buf_noise at every corner), `make plots` (refreshes docs/plots/ from the main job).
.ci/run is the whole CI: it installs what it uses, builds the tables, runs `make test` beside `make signoff`
(the tests take one core), then `make records`, and prints signoff/pending.

![ota, drawn](docs/plots/layout_ota.png)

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
`make signoff` builds the GDS first.

The check's logic parts (a self-checking bench, the Icarus reset test, the OpenROAD flow and the logic
fault) have nothing to judge here: the IP has no logic. The trim and test-mode pins are static levels that
drive switches directly; tmsw's inverter and the steering switch in bias are the only gates.

CI time: 26 min on 8 cores (`HOME=$(mktemp -d) bash .ci/run` on a clean clone, 2026-12-25, 01:25 to 01:51
UTC; the spec check of `signoff run` took 1535 s of it, `make test` 618 s beside it). The aim is 30 minutes.

## Layout of the project

| path | what |
|---|---|
| cells/ | one block a file: ota (g1, g2), ota_d (g3), bias, tmsw, buf, and notch (the top, with C1, C2, Cc) |
| benches/ | plain ngspice decks, and command benches where a trim search is needed |
| signoff/ | notch.toml (benches, cells, the project's own rows), notch.limits.toml (locked), ota.toml (the drawn ota alone), pending |
| notch/ | Python: ngspice runs, the AC biquad fit, the AC trim search, the tester's procedure, the main job |
| sizing/ | gm/ID tables and the sizing script |
| tests/ | pytest; tests/cases/ holds the synthetic records the project writes |
| layout/ | draw.py (gdstk: one function a drawn cell, ota so far), plot.py (the layout's picture, KLayout) |
| docs/ | review.md (design-review findings and review cases, with their runs), failures.md, datasheet.md, plots/ |
