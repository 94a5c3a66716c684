# hokfilt

hokfilt is a fully differential switched-capacitor low-pass biquad on IHP SG13G2. It filters a
load-current sense signal ahead of a 10-bit ADC with a 500 kHz Butterworth corner at a 10 MHz clock,
from 1.08 V to 1.32 V and -40 C to 125 C. Two integrators in a loop use op-amp reset switching
(ORST): each OTA output is reset to 0.25 VDD in its off phase, so every switch sits at ground or at
the reset level and none has to conduct at mid-rail. Every block is a transistor-level circuit of
the kit's sg13_lv MOS devices, cap_cmim capacitors and rppd resistors.

```
            vdd                 clk --> clockgen --> phi1 phi1e phi2 phi2e cinj      sample --> ADC
             |
   bias --- cmref (0.375, 0.25, 0.225, 0.1875 VDD)
             |
inp/inn --> input_reset --> C11 -->+-------------+ v1  C21 +-------------+ outp/outn
  (1 kohm   (rppd sections,        | integrator1 |-------->| integrator2 |---+--> 1 pF ADC
  source)    shunts on phi1)       | active phi1 |         | active phi2 |   |
                           C12 <---+ CI1, Cinj1  |         | CI2, CQ2    |   |
                            ^      +-------------+         +-------------+   |
                            +------------------------------------------------+
```

## Results

Only `signoff run signoff/hokfilt.toml` ending in SIGNOFF PASS is signed off. The figures below
come from the run named under the table, on schematics with estimated wire loads. The model and the
drawn core are not built yet, so no figure comes from either.

Figures from the sign-off run of 2026-12-20 (`signoff run signoff/hokfilt.toml` in `make test` on a clean clone, 00:04 to 00:39 UTC), on schematics:

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| f3db (kHz) | 470 to 530 | 496.4 | 489.4 | 495.4 | met |
| function: DC gain of the impulse response (dB) | -1 to 1 | -0.08 | 0.03 | -0.13 | met |
| function_tt: gain of the fs/64 tone (dB) | -0.5 to 0.5 | -0.12 | | | met |
| thd at -40 C (dBc) | at most -55 | -85.4 | -80.6 | -84.4 | met |
| thd at 125 C (dBc) | at most -55 | -63.4 | -54.5 | -63.8 | missed at slow |
| offset, sigma of 20 mismatch samples (mV) | at most 4 | 1.87 | | | met |
| pm_int1_amplify (deg) | at least 55 | 65.6 | 59.4 | 64.3 | met |
| pm_int1_reset (deg) | at least 55 | 75.5 | 77.6 | 72.7 | met |
| pm_int2_amplify (deg) | at least 55 | 85.1 | 84.5 | 82.0 | met |
| pm_int2_reset (deg) | at least 55 | 90.4 | 93.2 | 86.9 | met |
| cm_pm_int1_amplify (deg) | at least 55 | 69.5 | 75.5 | 63.2 | met |
| cm_pm_int1_reset (deg) | at least 55 | 66.3 | 70.3 | 60.3 | met |
| cm_pm_int2_amplify (deg) | at least 55 | 65.7 | 70.4 | 59.9 | met |
| cm_pm_int2_reset (deg) | at least 55 | 63.9 | 68.2 | 58.1 | met |
| startup_cm, 1 us ramp (us) | at most 3 | 0.15 | 0.15 | 0.23 | met |
| startup_cm, 10 us ramp (us) | at most 3 | 0.65 | 0 | 1.57 | met |
| startup_bias, 1 us ramp (us) | at most 3 | 0.40 | 0.34 | 0.28 | met |
| startup_bias, 10 us ramp (us) | at most 3 | 0 | 0 | 0 | met |
| supply_current at 1.2 V, 27 C (mA) | at most 1.8 | 1.34 | | | met |
| noise (uVrms) | at most 300 | | | | not built |
| model_f3db (%) | at most 3 | | | | not built |
| thd_stretch at tt (dBc) | at most -65 | -81.9 | | | met (stretch) |
| sndr_stretch (dB) | at least 60 | | | | not built (stretch) |

The corners are tt (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, resistors and capacitors wcs) and
fast (ff, 1.32 V, 125 C, bcs). The thd row is also run at the other temperature end of each corner,
and the offset row at tt with fixed-seed mismatch. The run ended SIGNOFF FAIL before the thd miss was
listed as open, so this version is not signed off.

Open items are listed, with their reasons, in `signoff/pending`.

## Use

The project needs ngspice, xschem, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the
project's sign-off command. On a fresh machine two commands do everything:

| command | what it does |
|---|---|
| `make` | installs the Python packages, netlists the schematics and runs the main job: the response and tone benches at the typical corner, printing their figures |
| `make test` | the tests: measurement tests (pytest), the guard benches, `signoff run signoff/hokfilt.toml`, and the list of open items |

`.ci/run` checks the tools, installs what is missing and calls `make test`.

## Layout of the project

| folder | content |
|---|---|
| `cells/` | xschem schematics of the leaf cells |
| `spice/` | integrator1, integrator2 and the top level hokfilt, written above the leaves |
| `benches/` | ngspice decks of the specification rows; `benches/blocks/` holds the block and guard benches |
| `hokfilt/` | measurements (`measure.py`), the bench scripts (`post.py`), a runner for own corner runs (`run.py`) and the guard checks (`guards.py`) |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | pytest tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review table and the design notes |

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | differential input, common mode 0.5 VDD within 0.1 V, 0.8 Vpp full scale, driven through 1 kohm |
| outp, outn | output | differential output, valid at the fall of sample, each loaded by a 1 pF ADC sampling capacitor |
| clk | input | 10 MHz clock; phi1 follows clk high and phi2 clk low |
| sample | output | ADC strobe, an early copy of phi2; the output is taken at its fall |
