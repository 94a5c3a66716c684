# hokfilt

hokfilt is a fully differential switched-capacitor low-pass biquad on IHP SG13G2. It filters a
load-current sense signal ahead of a 10-bit ADC with a 500 kHz Butterworth corner at a 10 MHz clock,
from 1.08 V to 1.32 V and -40 C to 125 C. Two integrators in a loop use op-amp reset switching
(ORST): each OTA output is reset to 0.32 VDD in its off phase, so every switch sits at ground or at
the reset level and none has to conduct at mid-rail. Every block is a transistor-level circuit of
the kit's sg13_lv MOS devices, cap_cmim capacitors and rppd resistors.

```
            vdd                 clk --> clockgen --> phi1 phi1e phi2 phi2e cinj      sample --> ADC
             |
   bias --- cmref (0.375, 0.32, 0.225, 0.08 VDD)
             |
inp/inn --> input_reset --> C11 -->+-------------+ v1  C21 +-------------+ outp/outn
  (1 kohm   (rppd sections,        | integrator1 |-------->| integrator2 |---+--> 1 pF ADC
  source)    shunts on phi1)       | active phi1 |         | active phi2 |   |
                           C12 <---+ CI1, Cinj1  |         | CI2, CQ2    |   |
                            ^      +-------------+         +-------------+   |
                            +------------------------------------------------+
```

## Results

Only a `signoff run` that ends in SIGNOFF PASS is signed off.

The table below was measured on the circuit of commit a264a9e, in its sign-off run (`make test`
on a clean clone, through `.ci/run` with an empty HOME). Commit 5278375 then changed the bias, the
OTA and CMFB cells and the cinj driver and added the locked corner fast_low (ff, 1.08 V, 125 C,
bcs passives), so the table is not that of the present circuit and has no fast_low column. In that
run integrator 1 was drawn and simulated extracted (capacitance only) in every bench of
`signoff/hokfilt.toml` except the hold bench, which took switches1 from its schematic, and the rest
of the filter was simulated from its schematics. signoff labels these rows "on the schematic",
because most cells of the run are schematics. The datasheet gives every row with its terms.

| row | limit | tt | slow | fast | view | status |
|---|---|---|---|---|---|---|
| f3db (kHz) | 470 to 530 | 500.8 | 497.3 | 500.1 | transistors | met |
| function: DC gain of the impulse response (dB) | -1 to 1 | -0.30 | -0.24 | -0.37 | transistors | met |
| function_tt: gain of the fs/64 tone (dB) | -0.5 to 0.5 | -0.34 |  |  | transistors | met |
| thd at -40 C (dBc) | at most -55 | -85.3 | -67.2 | -84.8 | transistors | met |
| thd at 125 C (dBc) | at most -55 | -67.2 | -66.7 | -68.7 | transistors | met |
| offset, sigma of 20 mismatch samples (mV) | at most 4 | 1.26 | 1.53 | 1.15 | transistors | met |
| noise at 125 C (uVrms, estimate) | at most 300 | 268.9 | 254.4 | 288.5 | model | met |
| pm_int1_amplify (deg) | at least 55 | 76.6 | 68.7 | 74.6 | transistors | met |
| pm_int1_reset (deg) | at least 55 | 75.4 | 79.4 | 70.2 | transistors | met |
| pm_int2_amplify (deg) | at least 55 | 95.6 | 96.0 | 90.6 | transistors | met |
| pm_int2_reset (deg) | at least 55 | 94.2 | 99.0 | 87.5 | transistors | met |
| cm_pm_int1_amplify (deg) | at least 55 | 75.7 | 80.9 | 68.5 | transistors | met |
| cm_pm_int1_reset (deg) | at least 55 | 72.9 | 77.0 | 65.6 | transistors | met |
| cm_pm_int2_amplify (deg) | at least 55 | 76.3 | 80.3 | 69.3 | transistors | met |
| cm_pm_int2_reset (deg) | at least 55 | 73.5 | 77.7 | 66.1 | transistors | met |
| startup_cm, 1 us and 10 us ramps (us) | at most 3 | 0.25, 0.75 | 0.15, 0.00 | 0.33, 1.77 | transistors | met |
| startup_bias, 1 us and 10 us ramps (us) | at most 3 | 0.40, 0.00 | 0.34, 0.00 | 0.27, 0.00 | transistors | met |
| supply_current at 1.2 V, 27 C (mA) | at most 1.8 | 1.74 |  |  | transistors | met |
| model_f3db: model against transistors (%) | at most 3 | -0.57 | 0.19 | -0.60 | model | met |
| thd_stretch (dBc) | at most -65 | -81.7 |  |  | transistors | met (stretch) |
| sndr_stretch: model SNDR at 0.8 Vpp (dB) | at least 60 | 61.5 | 62.9 | 59.7 | model | missed at fast (stretch) |

The corners are tt (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, resistors and capacitors wcs) and
fast (ff, 1.32 V, 125 C, bcs). The thd row runs at both temperature ends of each corner, the
offset row with 20 fixed-seed mismatch samples at each corner, and the noise row at 125 C. The
project's own rows, from the same run, all held: the clock generator's gap (1.26 to 1.59 ns), early
phases (0.98 to 1.18 ns), cinj fall (1.00 to 1.31 ns) and strobe lead (1.07 to 1.20 ns) at every
corner, with the whole filter as the generator's load; the step error of integrator 1 (-0.34 to
0.01%) and integrator 2 (-0.13 to 0.01%) at every corner, from the model bench's step run; the S1
hold loss at fast (at most 0.0041% of CI1 and 0.0193% of CI2, at 1.08 V); the recovery from both
outputs at vdd at slow (0.60 and 0.55 us); and the largest shift of a held level in the stability
bench (0.9, 8.4 and 9.0 mV at tt, slow and fast, against 20 mV).

On the present circuit the tone at fast_low meets the thd row at both temperature ends: -69.7 dBc
at 125 C (thd bench, sign-off run of commit 67ea045, integrator 1 extracted) and -78.1 dBc at
-40 C (tone bench on the schematic of commit 5278375, whose cells are the present ones,
results/tone_reltol.csv). Every row and aim that the present circuit does not meet is listed with
its figure and the run that made it in `signoff/pending`, which `make test` prints at its end.

Both OTAs are low-noise designs: a weak-inversion PMOS pair of 288/0.5 um a side on a 260 uA tail,
4 pF Miller capacitors, and the whole first-stage load under the CMFB with a bleed of about 5 uA.
On the circuit of commit a264a9e, whose nulling resistors were 1.2 kohm against the present
780 ohm, the noise estimate, drawn with the measured correlation of each OTA's two samples in a
phase, was 268.9, 254.4 and 288.5 uVrms at tt, slow and fast (125 C) against the specification's
300 uVrms. In that run the planted faults with the OTA's Miller capacitors at a tenth
(stability), clockgen's gap delays at minimum length (clock gap) and the Miller capacitors at a
quarter (noise) were caught. The fault with the input pair at a quarter of its width does not move
the noise estimate enough to be caught and stays a listed miss (design notes, "Noise fault without
effect").

That run ended `SIGNOFF OPEN hokfilt (not signed off): 1 passed; open: faults`, the open item
being that fault. `make test` took 40.8 minutes on 8 cores and about 260 CPU-minutes summed over
the run folders, on a machine where each tone run took 15 minutes, and a second clean-clone run, of
commit 2814a56 (the same code), took 32.8 minutes and about 200 CPU-minutes with the same figures.
The fourth corner has since lengthened the run (`signoff/pending`, ci_aim_30min). The tone,
response and model runs use reltol 1e-4, the offset, start-up and forced-start runs 1e-3, the
start-up records end 4 us after the supply reaches 1.08 V, and no bench repeats another's run
except the model's impulse run.

In the same run the drawn core of that circuit (`signoff run signoff/integrator1.toml`) had zero
DRC errors and matched its schematic in LVS. It measured 180.7 x 233.3 um (42,141 um2) and
extracted to 142 transistors. Its amplify loop alone (pm_amplify, extracted) had 76.6, 68.7 and
74.6 degrees of phase margin at tt, slow and fast, the planted layout fault (one CI1 unit on the
wrong plates) failed LVS, and that run ended SIGNOFF PASS. The core drawn again for the present
cells (commit a29ab2a), shown below, extracts to 172 transistors.

![integrator 1 drawn in Magic, rendered by layout/render.py](doc/integrator1_layout.png)

The sweep targets (see Use) have not run on the present circuit yet, and `make ramp` has not run
at all. On the present circuit's schematic every clock row holds at the four locked and twelve
crossed corners (design notes, "Injection latch"). `make crossed` last ran on commit 31d0589, whose circuit is that of the table above
(results/crossed.csv). Every clock row held at the twelve crossed corners, and the tone met the
row at the eleven of them other than ff, 1.08 V, 125 C, which is now the locked corner fast_low
given above. With the filter as the clock generator's load, the clock rows held at all twelve on
commit a264a9e (`signoff sim sweeps/crossed.toml clockgen` at each). `make mismatch`,
`make incm`, `make thd-mismatch` and `make spectra` ran on commit a264a9e. Every stability row
held with mismatch, but the output common mode of a held state shifted up to 24.8 mV and one of
three start-up samples never settled within 20 mV. The tone held at the four points that
`make incm` ran (tt with the input common mode 0.1 V high and low, slow at -40 C with it 0.1 V
high and fast at 125 C with it 0.1 V low, -68.8 dBc at worst) and with mismatch at tt, 125 C
(-64.6 dBc at worst). The model's long spectrum at tt gave an SNDR of 61.0 to 61.7 dB over 100
mismatch draws of the OTA transfers and noise (model, without settling errors or reset residues).

The plots below are generated by `python3 -m hokfilt.plot` from the response, tone and model runs
at tt of the sign-off run of commit a264a9e, the circuit of the table above. The response follows
the ideal capacitor ratios closely, with f3db 500.8 kHz. THD of the tone at 27 C is -81.7 dBc. The
datasheet holds the other plots.

![frequency response at tt](doc/response_tt.png)

![tone spectrum at tt](doc/spectrum_tt.png)

## Use

The project needs ngspice, xschem, Magic, a Python with KLayout's module (`$PYTHON_EXE`), the IHP
SG13G2 kit under `$PDK_ROOT` and `signoff`, the project's sign-off command. Only a `signoff run`
that ends in SIGNOFF PASS is signed off. On a fresh machine two commands do everything:

| command | what it does |
|---|---|
| `make` | installs the Python packages, netlists the schematics, draws integrator 1 and runs the main job: the response bench and the tone at 27 C at the typical corner through `signoff sim`, printing their figures, and plots them under `build/main/` |
| `make test` | the tests: measurement tests (pytest), the layout, `signoff run` on `signoff/integrator1.toml` and `signoff/hokfilt.toml`, and the list of open items |

`.ci/run` checks the tools, installs what is missing and calls `make test`.

Runs too long for CI are make targets. Each clears its build folder, reruns every point it lists
and writes its figures, failures included, to a results file that begins with the commit and the
view it ran on, and is committed with the target.

| command | what it runs | results |
|---|---|---|
| `make crossed` | the clock generator, the tone, the model bench (settling and the model's agreement) and the bias bench at the twelve crossed corners of `sweeps/crossed.toml`, each at its own temperature (`CROSSED_ONLY="name ..."` runs only those, and the results file then holds only them) | `results/crossed.csv`, `results/crossed.log` |
| `make incm` | the tone at both ends of the input common-mode range, 0.5 VDD within 0.1 V | `results/incm.csv`, `results/incm.log` |
| `make mismatch` | the stability and start-up benches with 20 fixed-seed mismatch samples at tt, from `sweeps/mismatch.toml` | `results/mismatch.csv`, `results/mismatch.log` |
| `make ramp` | the start-up bench with a 100 us supply ramp, as from a soft-starting regulator, at the four locked corners | `results/ramp.csv`, `results/ramp.log` |
| `make spectra` | the model's long spectrum (4096 cycles, seeded noise) with 100 fixed-seed mismatch draws of the OTA transfers and noise at tt, from `sweeps/spectra.toml` | `results/spectra.csv`, `results/spectra.log` |
| `make thd-mismatch` | the tone at tt, 125 C on the extracted core with fixed-seed mismatch (`THD_SAMPLES`, 6 by default) | `results/thd_mismatch.csv`, `results/thd_mismatch.log` |
| `make plots` | the main job, then the model, noise and start-up benches at tt, and the plots of the README and the datasheet in `doc/` | the PNG files in `doc/` |
| `make layout` | the GDS of integrator 1 under `build/layout/` | |
| `make doc/integrator1_layout.png` | the picture of the drawn core, rendered by `layout/render.py` from the built GDS | `doc/integrator1_layout.png` |

## Layout of the project

| folder | content |
|---|---|
| `cells/` | xschem schematics of the leaf cells |
| `spice/` | integrator1, integrator2 and the top level hokfilt, written above the leaves |
| `layout/` | the Magic script that draws integrator 1 |
| `benches/` | ngspice decks of the specification rows; `benches/blocks/` holds the block benches of the project's own rows, `benches/model/` the decks that the model and noise benches run |
| `hokfilt/` | measurements (`measure.py`), the bench scripts (`post.py`), the error and noise model (`model.py`), its block simulations (`blocks.py`), the model, noise and spectrum benches (`command.py`) and the plots (`plot.py`) |
| `signoff/` | the two configurations that CI runs, the locked limits and the open items |
| `sweeps/` | the configurations of the longer runs outside CI (crossed corners, mismatch, long spectra) |
| `results/` | the results files of those runs, and the tone bench's figures at two tolerances |
| `tests/` | pytest tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table, the design notes and the plots |

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | differential input, common mode 0.5 VDD within 0.1 V, 0.8 Vpp full scale, driven through 1 kohm (the benches add 200 fF on each pin for the driving stage's output, pad and wire) |
| outp, outn | output | differential output, valid at the fall of sample, each loaded by a 1 pF ADC sampling capacitor |
| clk | input | 10 MHz clock; phi1 follows clk high and phi2 clk low |
| sample | output | ADC strobe, rises with phi2 and falls 0.5 to 2 ns before phi2e; the output is taken at its fall |
