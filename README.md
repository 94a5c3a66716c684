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

RESULTS_TABLE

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
