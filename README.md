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

Only a `signoff run` that ends in SIGNOFF PASS is signed off. The transistor figures below come
from the sign-off run of 2026-12-20 (`make test` on a clean clone of commit 3990673, 15:00 to
16:21 UTC); the circuit has not changed since. Integrator 1 is drawn and simulated extracted
(capacitance only) in every bench of `signoff/hokfilt.toml`, and the rest of the filter is
simulated from its schematics. signoff labels these rows "on the schematic", because most cells
of the run are schematics. The model and noise figures come from `signoff sim` runs of the model
and noise benches at each corner, from 19:26 UTC the same day, with integrator 1 extracted. The
datasheet (doc/datasheet.rst) gives every row with its terms and the runs behind it.

| row | limit | tt | slow | fast | view | status |
|---|---|---|---|---|---|---|
| f3db (kHz) | 470 to 530 | 502.0 | 494.6 | 501.8 | transistors | met |
| function: DC gain of the impulse response (dB) | -1 to 1 | -0.24 | -0.12 | -0.31 | transistors | met |
| function_tt: gain of the fs/64 tone (dB) | -0.5 to 0.5 | -0.30 |  |  | transistors | met |
| thd at -40 C (dBc) | at most -55 | -87.1 | -74.8 | -86.1 | transistors | met |
| thd at 125 C (dBc) | at most -55 | -69.9 | -65.9 | -73.6 | transistors | met |
| offset, sigma of 20 mismatch samples (mV) | at most 4 | 1.95 | 1.95 | 1.84 | transistors | met |
| noise at 125 C (uVrms, estimate) | at most 300 | 416 | 397 | 441 | model | missed |
| pm_int1_amplify (deg) | at least 55 | 67.5 | 60.5 | 66.3 | transistors | met |
| pm_int1_reset (deg) | at least 55 | 71.2 | 74.3 | 67.4 | transistors | met |
| pm_int2_amplify (deg) | at least 55 | 85.2 | 84.1 | 82.0 | transistors | met |
| pm_int2_reset (deg) | at least 55 | 87.5 | 91.6 | 83.6 | transistors | met |
| cm_pm_int1_amplify (deg) | at least 55 | 64.0 | 71.5 | 57.1 | transistors | met |
| cm_pm_int1_reset (deg) | at least 55 | 62.3 | 67.3 | 55.3 | transistors | met |
| cm_pm_int2_amplify (deg) | at least 55 | 64.8 | 69.6 | 58.8 | transistors | met |
| cm_pm_int2_reset (deg) | at least 55 | 63.0 | 67.6 | 56.5 | transistors | met |
| startup_cm, 1 us and 10 us ramps (us) | at most 3 | 0.15, 0.45 | 0.15, 0.00 | 0.23, 1.27 | transistors | met |
| startup_bias, 1 us and 10 us ramps (us) | at most 3 | 0.40, 0.00 | 0.34, 0.00 | 0.27, 0.00 | transistors | met |
| supply_current at 1.2 V, 27 C (mA) | at most 1.8 | 1.35 |  |  | transistors | met |
| model_f3db: model against transistors (%) | at most 3 | -0.96 | -0.38 | -1.03 | model | met |
| thd_stretch (dBc) | at most -65 | -83.7 |  |  | transistors | met (stretch) |
| sndr_stretch: model SNDR at 0.8 Vpp (dB) | at least 60 | 57.8 | 59.2 | 56.1 | model | missed (stretch) |

The corners are tt (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, resistors and capacitors wcs) and
fast (ff, 1.32 V, 125 C, bcs). The thd row runs at both temperature ends of each corner, the
offset row with 20 fixed-seed mismatch samples at each corner, and the noise row at 125 C. The
project's own rows, from the same run, all hold: the clock generator's gap (1.28 to 1.66 ns), early
phases, cinj fall and strobe lead (1.04 to 1.16 ns) at every corner, the settling error of
integrator 1 (-0.35 to -0.01%) and integrator 2 (-0.10 to -0.01%) at every corner, the S1 hold loss
at fast (at most 0.004% of CI1 and 0.019% of CI2, at 1.08 V), and the recovery from both outputs at
vdd at slow (0.40 and 0.25 us). Both planted circuit faults of that run (ota2's Miller capacitors
at a tenth, and clockgen's gap delays at minimum length) are caught.

The noise estimate misses the specification's 300 uVrms at every corner. The OTAs' sampled noise
is about five times that of their input pairs, and integrator 2's reaches the ADC unfiltered. Three
attempts on the OTAs reached 318 uVrms at best, each at the cost of settling, swing or
common-mode margin (design notes, "Output noise above the specification"; review table, R17). The
model's SNDR misses its 60 dB stretch row for the same reason. The third planted circuit fault
(ota2's input pair at a quarter of its width) aims at the noise row, so it cannot be caught while
that row is missed.

The run of 3990673 ended `SIGNOFF OPEN hokfilt (not signed off): 1 passed; open: spec`, with 27 of
29 rows met and the noise and model_f3db rows open because the model was not built then. `make
test` took 79 minutes on 8 cores (548 CPU-minutes), against the 45-minute budget of the review
table (R5) and the specification's 30-minute aim; that miss is listed in `signoff/pending`.

The drawn core (`signoff run signoff/integrator1.toml`, same run) has zero DRC errors and matches
its schematic in LVS. It measures 323.7 x 177.9 um (57,566 um2), of which the capacitor array
takes 147.7 x 177.9 um. Its amplify loop alone (pm_amplify, extracted) has 60.5 to 67.5 degrees of
phase margin over the three corners, and the planted layout fault (one CI1 unit on the wrong
plates) fails LVS. That run ended SIGNOFF PASS.

![integrator 1 drawn in Magic, rendered by layout/render.py](doc/integrator1_layout.png)

Open items are listed, with their reasons, in `signoff/pending`.

The plots below are generated by `python3 -m hokfilt.plot` (`make plots`). The response and tone
curves come from the response and tone runs at tt of the sign-off run above, the model's curve from
the model bench at tt (19:26 UTC). The response follows the ideal capacitor ratios closely, with
f3db 502.0 kHz, 0.6% above them. THD of the tone at 27 C is -83.7 dBc. The datasheet holds the
other plots.

![frequency response at tt](doc/response_tt.png)

![tone spectrum at tt](doc/spectrum_tt.png)

## Use

The project needs ngspice, xschem, Magic, a Python with KLayout's module (`$PYTHON_EXE`), the IHP
SG13G2 kit under `$PDK_ROOT` and `signoff`, the project's sign-off command. Only a `signoff run`
that ends in SIGNOFF PASS is signed off. On a fresh machine two commands do everything:

| command | what it does |
|---|---|
| `make` | installs the Python packages, netlists the schematics and runs the main job: the response and tone benches at the typical corner through `signoff sim`, printing their figures, and plots them under `build/main/` |
| `make test` | the tests: measurement tests (pytest), the layout, `signoff run` on `signoff/integrator1.toml` and `signoff/hokfilt.toml`, and the list of open items |

`.ci/run` checks the tools, installs what is missing and calls `make test`.

Runs too long for CI are make targets. Each writes its figures, failures included, to a results
file that is committed with the target.

| command | what it runs | results |
|---|---|---|
| `make crossed` | the clock generator and the tone at the twelve crossed corners of `signoff/crossed.toml`, each at its own temperature (`CROSSED_ONLY="name ..."` runs some of them and keeps the others' rows) | `results/crossed.csv`, `results/crossed.log` |
| `make incm` | the tone at both ends of the input common-mode range, 0.5 VDD within 0.1 V | `results/incm.csv`, `results/incm.log` |
| `make mismatch` | the stability and start-up benches with fixed-seed mismatch at tt | `results/mismatch.csv`, `results/mismatch.log` |
| `make spectra` | the model's long spectrum (4096 cycles, seeded noise) with 100 fixed-seed mismatch draws of the OTA transfers and noise at tt, from `signoff/spectra.toml` | `results/spectra.csv`, `results/spectra.log` |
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
| `signoff/` | the sign-off configurations, the locked limits, the crossed corners and the open items |
| `tests/` | pytest tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table, the design notes and the plots |

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | differential input, common mode 0.5 VDD within 0.1 V, 0.8 Vpp full scale, driven through 1 kohm |
| outp, outn | output | differential output, valid at the fall of sample, each loaded by a 1 pF ADC sampling capacitor |
| clk | input | 10 MHz clock; phi1 follows clk high and phi2 clk low |
| sample | output | ADC strobe, rises with phi2 and falls 0.5 to 2 ns before phi2e; the output is taken at its fall |
