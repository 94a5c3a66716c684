hokfilt datasheet
=================

hokfilt is a fully differential switched-capacitor low-pass biquad for IHP SG13G2. It has a
Butterworth response with its -3 dB corner at 500 kHz for a 10 MHz clock, runs from 1.08 V to
1.32 V over -40 C to 125 C, and drives the 1 pF sampling capacitors of a 10-bit ADC. Both
integrators use op-amp reset switching (ORST): in its off phase each OTA output is driven to the
reset level of 0.32 VDD, so every switch of the signal path sits at ground or at that level and
none has to conduct at mid-rail. All circuits are transistor level in the kit's sg13_lv MOS
devices, cap_cmim capacitors and rppd resistors. Integrator 1 is drawn in Magic.

Block diagram
-------------

::

               vdd   clk --> clockgen --> phi1 phi1e phi2 phi2e cinj          sample --> ADC
                |
      bias --- cmref (0.375, 0.32, 0.225, 0.08 VDD)
                |
   inp/inn --> input_reset --> C11 -->+-------------+ v1  C21 +-------------+ outp/outn
                                      | integrator1 |-------->| integrator2 |---+--> 1 pF ADC
                                      | amplifies   |         | amplifies   |   |
                                      | in phi1     |         | in phi2     |   |
                              C12 <---+ CI1, Cinj1  |         | CI2, CQ2    |   |
                               ^      +-------------+         +-------------+   |
                               +------------------------------------------------+

Each integrator is a two-stage Miller OTA with its own switched CMFB, a reset network (an rppd
resistor in series with an NMOS switch from each output to the opposite summing node, and one
across the summing nodes) and the switch S1, which joins the summing node to the floating plate
of CI while the integrator amplifies. Both integrators use the same OTA, CMFB and switch cells.
The OTA is sized for noise: a weak-inversion PMOS pair of 288/0.5 um a side on a 260 uA tail,
4 pF Miller capacitors with 780 ohm nulling resistors, and a second stage of
220 uA a side whose driver is a minimum-length device, so that the first-stage loads keep their
saturation at ff, 1.08 V, 125 C. Its whole first-stage load is under the CMFB, and a bleed of
about 5 uA into each first-stage node keeps a start with both outputs high from holding.

The bias generator's beta-multiplier core runs in weak inversion, so its current goes as T / R.
Each OTA takes two lines from it, each a 20 uA NMOS sink at tt. A PTAT line feeds the tail
diode, whose PMOS gate also sets the CMFB's tail and the bleeds in like fingers, so the pair's
transconductance stays near its typical value and the first stage's current balance is a finger
ratio. A constant line (58% PTAT, 42% a weak-inversion VGS over rppd) feeds the second-stage
diode. At the four locked and twelve crossed corners the bias bench on the schematic of commit
5278375 reads the constant line within 0.917 to 1.147 of typical and the pair's transconductance
at 0.869 of typical at its lowest (ss, 1.08 V, 125 C, wcs passives). Each CMFB has a fast path, a
compare pair whose diode mirrors into the loads, and a slow path, a small amplifier on the sensed
common mode against vrefcm that trims the current of the cmc diode and takes out the mismatch of
the mirrors and the pair. The cmref ladders give the common-mode references.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V
   * - inp, inn
     - input
     - differential input, common mode 0.5 VDD within 0.1 V, full scale 0.8 Vpp differential;
       tracked by C11 in phi2 through the rppd sections of input_reset
   * - outp, outn
     - output
     - differential output, valid in phi2 and taken at the fall of sample; reset to 0.32 VDD in phi1
   * - clk
     - input
     - 10 MHz clock, 50% duty; phi1 follows clk high, phi2 clk low
   * - sample
     - output
     - ADC strobe, high in phi2, falls before phi2e so the output is taken while integrator 2
       still amplifies

The benches drive each input through 1 kohm with 200 fF on the pin (the driving stage's output,
its pad and its wire), the clock with 200 ps edges, and load each output with 1 pF of cap_cmim
whose top plate is switched to 0.25 VDD while sample is high and to vss in phi1. In the start-up
bench the clock's high level follows the ramping supply.

Operation
---------

With U(n) the input and W(n) the output, both taken at the fall of sample,

.. math::

   H(z) = \frac{C_{11}}{C_{12}} \frac{k z}{z^2 - (1 + r - k) z + r}, \qquad
   k = \frac{C_{12}}{C_{I1}} \frac{C_{21}}{C_{I2} + C_{Q2}}, \qquad r = \frac{C_{I2}}{C_{I2} + C_{Q2}}

.. list-table:: Capacitors (units of 250 fF a side)
   :header-rows: 1

   * - C11
     - C12
     - CI1
     - Cinj1
     - C21
     - CI2
     - CQ2
   * - 4
     - 4
     - 22
     - 2.2
     - 6
     - 9
     - 5

These ratios give 499 kHz, Q 0.706 and 0 dB DC gain with ideal parts.

In phi1 integrator 1 amplifies. C11's input plate, which tracked the input in phi2, is pulled to
vss, and C12's far plate follows integrator 2's output from its held value to the reset level, so
both charges land on CI1 through S1. Integrator 2 resets: its outputs go to 0.32 VDD through the
reset network, while CI2 floats and keeps its charge. In phi2 the roles swap. Integrator 1's
output returns to the reset level, which moves C21's charge onto CI2, and CQ2 takes its share of
the new output, which makes the second integrator lossy. The ADC takes the output at the fall of
sample, before phi2e opens integrator 1's reset network. Cinj1, driven by cinj, cancels the
common-mode step that C11 and C12 put on integrator 1's summing node.

Clock phases over one period, in the order of their edges::

                     phi2 (clk low)                  phi1 (clk high)
   clk      _______________________________/---------------------------------\_____
   phi2     ----------------------------------\__________________________________/--
   phi2e    ---------------------------------\____________________________________/-
   sample   --------------------------------\_____________________________________/-
   cinj     -----------------------------------\_/----------------------------------
   phi1     ______________________________________/-----------------------------\___
   phi1e    ______________________________________/----------------------------\____

.. list-table:: Clock generator timing (circuit and sign-off run of commit a264a9e, at tt, slow and fast)
   :header-rows: 1

   * - interval
     - limit (own rows)
     - figure
   * - gap between either phase pair
     - at least 0.7 ns
     - 1.26 to 1.59 ns
   * - phi1e and phi2e fall ahead of phi1 and phi2
     - 0.5 to 2 ns
     - 0.98 to 1.18 ns
   * - cinj falls after phi2e
     - 0.5 to 2 ns
     - 1.00 to 1.31 ns
   * - sample falls ahead of phi2e
     - 0.5 to 2 ns
     - 1.07 to 1.20 ns

Levels
------

.. list-table::
   :header-rows: 1

   * - level
     - value
   * - supply
     - 1.08 V to 1.32 V
   * - input common mode
     - 0.5 VDD within 0.1 V
   * - output common mode, amplify phase
     - 0.375 VDD
   * - reset level of every OTA output and summing node
     - 0.32 VDD
   * - full scale
     - 0.8 Vpp differential
   * - supply current at 1.2 V, 27 C
     - 1.656 mA (tone bench, sign-off run of commit 67ea045)

Electrical characteristics
--------------------------

The corners are tt (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, resistors and capacitors wcs) and
fast (ff, 1.32 V, 125 C, bcs). The table was measured on the circuit of commit a264a9e, in its
sign-off run (`make test` on a clean clone), with integrator 1 drawn and simulated extracted
(capacitance only) and the rest of the filter from its schematics. Commit 5278375 then changed the
bias, the OTA and CMFB cells and the cinj driver and added the locked corner fast_low (ff, 1.08 V,
125 C, bcs passives), so the table is not that of the present circuit and has no column for
fast_low. Model and noise figures come from the model and noise benches of the same run, which
simulate their blocks through the run's netlists.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
     - view
     - status
   * - f3db (kHz)
     - 470 to 530
     - 500.8
     - 497.3
     - 500.1
     - transistors
     - met
   * - function: DC gain of the impulse response (dB)
     - -1 to 1
     - -0.30
     - -0.24
     - -0.37
     - transistors
     - met
   * - function_tt: gain of the fs/64 tone (dB)
     - -0.5 to 0.5
     - -0.34
     -
     -
     - transistors
     - met
   * - thd at -40 C (dBc)
     - at most -55
     - -85.3
     - -67.2
     - -84.8
     - transistors
     - met
   * - thd at 125 C (dBc)
     - at most -55
     - -67.2
     - -66.7
     - -68.7
     - transistors
     - met
   * - offset, sigma of 20 mismatch samples (mV)
     - at most 4
     - 1.26
     - 1.53
     - 1.15
     - transistors
     - met
   * - noise at 125 C (uVrms, estimate)
     - at most 300
     - 268.9
     - 254.4
     - 288.5
     - model
     - met
   * - pm_int1_amplify (deg)
     - at least 55
     - 76.6
     - 68.7
     - 74.6
     - transistors
     - met
   * - pm_int1_reset (deg)
     - at least 55
     - 75.4
     - 79.4
     - 70.2
     - transistors
     - met
   * - pm_int2_amplify (deg)
     - at least 55
     - 95.6
     - 96.0
     - 90.6
     - transistors
     - met
   * - pm_int2_reset (deg)
     - at least 55
     - 94.2
     - 99.0
     - 87.5
     - transistors
     - met
   * - cm_pm_int1_amplify (deg)
     - at least 55
     - 75.7
     - 80.9
     - 68.5
     - transistors
     - met
   * - cm_pm_int1_reset (deg)
     - at least 55
     - 72.9
     - 77.0
     - 65.6
     - transistors
     - met
   * - cm_pm_int2_amplify (deg)
     - at least 55
     - 76.3
     - 80.3
     - 69.3
     - transistors
     - met
   * - cm_pm_int2_reset (deg)
     - at least 55
     - 73.5
     - 77.7
     - 66.1
     - transistors
     - met
   * - startup_cm, 1 us and 10 us ramps (us)
     - at most 3
     - 0.25, 0.75
     - 0.15, 0.00
     - 0.33, 1.77
     - transistors
     - met
   * - startup_bias, 1 us and 10 us ramps (us)
     - at most 3
     - 0.40, 0.00
     - 0.34, 0.00
     - 0.27, 0.00
     - transistors
     - met
   * - supply_current at 1.2 V, 27 C (mA)
     - at most 1.8
     - 1.74
     -
     -
     - transistors
     - met
   * - model_f3db: model against transistors (%)
     - at most 3
     - -0.57
     - 0.19
     - -0.60
     - model
     - met
   * - thd_stretch (dBc)
     - at most -65
     - -81.7
     -
     -
     - transistors
     - met (stretch)
   * - sndr_stretch: model SNDR at 0.8 Vpp (dB)
     - at least 60
     - 61.5
     - 62.9
     - 59.7
     - model
     - missed at fast (stretch)

In the same run the drawn core of that circuit had zero DRC errors and matched its schematic in
LVS. It measured 180.7 x 233.3 um (42,141 um2) and extracted to 142 transistors. The core drawn
again for the present cells (commit a29ab2a), shown below, extracts to 172 transistors.

On the present circuit THD at fast_low is -69.7 dBc at 125 C (thd bench, sign-off run of commit
67ea045, integrator 1 extracted) and -78.1 dBc at -40 C (tone bench on the schematic of commit
5278375, whose cells are the present ones, results/tone_reltol.csv), both within the row.

The longer runs were made on the circuit of the table, not on the present one. THD at the twelve
crossed corners (ss, ff, sf and fs at both supply ends and both temperature ends, `make crossed`
on commit 31d0589, whose circuit is that of the table, integrator 1 extracted, results/crossed.csv)
met the row at the eleven corners other than ff, 1.08 V, 125 C, which is now fast_low and given
above. sf and fs at 1.08 V, 125 C gave -59.1 and -60.1 dBc, and every other of those corners
-66.7 dBc or better. With six fixed-seed mismatch samples at tt, 125 C (`make thd-mismatch` on
commit a264a9e, integrator 1 extracted, results/thd_mismatch.log) THD was -69.9 to -64.6 dBc
(sigma 2.0 dB) against -67.2 dBc without mismatch. With the input common mode 0.1 V off 0.5 VDD
(`make incm` on the same commit, results/incm.csv) THD was -81.7 and -81.6 dBc at tt, -74.2 dBc
at slow, -40 C (0.1 V high) and -68.8 dBc at fast, 125 C (0.1 V low). The other end of the input
common-mode range was not run at slow or fast.

.. image:: integrator1_layout.png
   :alt: integrator 1 drawn in Magic, rendered by layout/render.py

Error and noise model
---------------------

The model (hokfilt.model) is the filter's charge balance, one clock phase at a time. On the
summing and hold nodes of the amplifying integrator,

.. math::

   (C_I + C_Q)\,v + (C_I + C_s)\,g(v) = C_I\,s + Q

where s is the state that CI kept through the reset, Q the charge of the capacitors whose far
plates step, C_s every capacitance on the summing node but CI, and g(v) the summing-node voltage
that the OTA needs for the output v. CI keeps s' = v + g(v) for the next cycle. An output that
falls short of its settled value by e v at the sampling instant leaves the share C_s / (C_I + C_s)
of that error in the state. Each term comes from a simulation at the corner of the run:

.. list-table::
   :header-rows: 1

   * - term
     - source
   * - capacitors
     - every cap_cmim and wire capacitance of the simulated netlist, integrator 1 extracted, each MIM
       size valued by an AC run of the kit's model at the corner
   * - finite gain g(v)
     - DC sweep of each OTA held in its amplify phase, 5 mV each way from the drive that balances
       it, its summing nodes at the common mode that the step run shows, fitted as a polynomial
       over 0.5 V of output
   * - incomplete settling
     - the model bench's step run at 10 MHz against the same step with 200 ns phases, whose step
       errors are also the settle_int1 and settle_int2 rows; the model's settling errors are those
       that give the same step errors, measured the same way
   * - reset residue and common-mode step
     - summing-node levels at the end of each phase in the 10 MHz step run; the residue is fitted
       against both integrators' outputs
   * - OTA noise
     - .noise of both integrators held in each phase, each output loaded with the capacitor of the
       stage it drives, integrated from 1 kHz to 10 GHz at the output, across CI and at the
       summing node
   * - kT/C
     - C11's plate, sampled twice a cycle by switches outside any OTA loop

Terms that come from one OTA in one phase (the output and CI in the amplify phase, the output and
the summing node in reset) are correlated. .noise gives no cross-spectra, so the noise bench runs
.noise once more on the sum and once on the difference of each such pair of probes, and draws the
pair with its covariance, var(a + b) - var(a - b) = 4 cov(a, b). Cinj1's driver noise is common mode and is left out. The ADC's own kT/C is not the filter's and is
left out.

The noise figure is an estimate: .noise of each held clock phase, each sample taken as white from
cycle to cycle, plus kT/C, folded to the output through the charge model. ngspice has no periodic
noise analysis and its devices make no noise in transient. The noise bench checks that the rppd
resistors make thermal noise in .noise. Counting the OTA's 1/f noise in full in both phases,
where the reset stores part of it, errs high.

The model bench runs the capacitor, step, block and impulse simulations at its corner and prints
the model's terms with its figures. The table was measured on the circuit of commit a264a9e, in
its sign-off run, with integrator 1 extracted:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - OTA DC gain, integrator 1 and 2 (dB)
     - 57.3, 57.2
     - 58.5, 58.4
     - 53.3, 53.0
   * - step error of the transistors, integrator 1 and 2 (%)
     - 0.01, 0.01
     - -0.34, -0.13
     - -0.00, -0.00
   * - the model's settling error, integrator 1 and 2 (% of the output short)
     - -0.00, -0.01
     - 0.20, -0.21
     - -0.00, -0.00
   * - common-mode step of the summing node, integrator 1 and 2 (mV)
     - -2.2, -14.9
     - -2.8, -12.1
     - -1.5, -16.7
   * - -3 dB frequency of the capacitors alone (kHz)
     - 499.6
     - 499.6
     - 499.7
   * - -3 dB frequency of the model (kHz)
     - 497.9
     - 498.3
     - 497.1
   * - -3 dB frequency of the transistors, 40 cycles of the impulse (kHz)
     - 500.8
     - 497.3
     - 500.1
   * - model_f3db (%)
     - -0.57
     - 0.19
     - -0.60
   * - THD of the model without noise (dBc)
     - -89.5
     - -93.7
     - -75.0
   * - SNDR of the model, 4096 cycles (dB)
     - 61.5
     - 62.9
     - 59.7

The reset residues are under 0.07% of either output at every corner. The model reads
-0.60 to 0.19% from the transistors' -3 dB frequency. At the fast corner that
circuit's OTA gain fell to 53 dB, which set the model's THD there. The present OTA's gain is
53.0, 54.5, 50.7 and 48.8 dB at tt, slow, fast and fast_low (model bench's transfer sweep,
sign-off run of commit 67ea045).
With 100 fixed-seed mismatch draws of the OTA transfers and noise at tt (`make spectra` on commit
a264a9e, the circuit of the table, results/spectra.log; model, without settling errors or reset
residues) the long spectrum gave an SNDR of 60.98 to 61.67 dB (sigma 0.15 dB), a THD without noise of -91.0 to -87.4 dBc and
an output noise estimate of 238.7 to 246.6 uVrms at 27 C.

Noise
-----

Output noise at 125 C, each term's share at the output in uVrms and the correlation of each pair
(model estimate on the circuit of commit a264a9e, from its sign-off run, integrator 1
extracted):

.. list-table::
   :header-rows: 1

   * - term
     - tt
     - slow
     - fast
   * - integrator 1, amplify phase: output
     - 103.9
     - 104.2
     - 106.4
   * - integrator 1, amplify phase: CI
     - 92.1
     - 81.1
     - 106.1
   * - integrator 1, amplify phase, drawn together
     - 133.1
     - 127.1
     - 143.6
   * - correlation of those two
     - 0.55
     - 0.50
     - 0.58
   * - integrator 1, reset: output
     - 105.4
     - 97.6
     - 112.6
   * - integrator 1, reset: summing node
     - 78.6
     - 74.8
     - 82.9
   * - integrator 1, reset, drawn together
     - 128.5
     - 120.2
     - 136.8
   * - correlation of those two
     - 0.31
     - 0.31
     - 0.30
   * - integrator 2, amplify phase: output
     - 158.4
     - 151.1
     - 169.2
   * - integrator 2, amplify phase: CI
     - 57.7
     - 50.7
     - 67.8
   * - integrator 2, amplify phase, drawn together
     - 167.5
     - 158.7
     - 180.8
   * - correlation of those two
     - 0.39
     - 0.30
     - 0.47
   * - integrator 2, reset: output
     - 95.8
     - 89.2
     - 102.3
   * - integrator 2, reset: summing node
     - 88.8
     - 85.5
     - 92.3
   * - integrator 2, reset, drawn together
     - 87.2
     - 82.3
     - 92.6
   * - correlation of those two
     - 0.66
     - 0.66
     - 0.65
   * - C11's plate, each of two samplings
     - 34.6
     - 33.0
     - 36.4
   * - output_uvrms (limit 300)
     - 268.9
     - 254.4
     - 288.5

On the present circuit the total is 259.2, 254.6, 272.5 and 272.8 uVrms at tt, slow, fast and
fast_low (sign-off run of commit 67ea045, integrator 1 extracted).

The OTAs set the noise. Integrator 2's amplify-phase noise reaches the ADC with no filtering. Each
OTA's sampled noise goes as kT over the feedback factor times its Miller capacitance, times the
excess of its other devices over the input pair (design notes, "Low-noise OTA" and the entries
after it). The nulling resistors add to it: their length is a trade between settling at the slow
corner and this row (design notes, "Noise with a minimum-length driver"). A pair drawn together can
share less than either of its terms alone, where the two reach the output with opposite signs.

.. image:: noise_density.png
   :alt: output noise density of each held phase at tt, 125 C

Curves
------

`python3 -m hokfilt.plot` draws these. The committed ones come from these runs of the sign-off run
of commit a264a9e, on the circuit of the tables above:

.. list-table::
   :header-rows: 1

   * - plot
     - run
   * - frequency response
     - the response bench and the model bench at tt (transistors, integrator 1 extracted, and
       model) and the capacitor ratios
   * - tone spectrum
     - the thd bench at tt (transistors, 128 cycles)
   * - model spectrum
     - the model bench at tt: 4096 cycles with seeded noise
   * - start-up
     - the startup bench at tt, 1 us ramp (transistors, integrator 1 extracted)
   * - noise density
     - the noise bench at tt, 125 C: the eight held-phase outputs

.. image:: response_tt.png
   :alt: frequency response at tt: transistors, model and ideal capacitor ratios

.. image:: spectrum_tt.png
   :alt: tone spectrum at tt, transistors

.. image:: model_spectrum_tt.png
   :alt: model spectrum with noise at tt

.. image:: startup_tt.png
   :alt: output common mode after a 1 us supply ramp at tt
