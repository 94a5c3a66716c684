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
of CI while the integrator amplifies. The beta-multiplier bias feeds four 10 uA lines, one for each
OTA and one for each CMFB. The cmref ladders give the common-mode references.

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

The benches drive each input through 1 kohm, the clock with 200 ps edges, and load each output
with 1 pF of cap_cmim whose top plate is switched to 0.25 VDD while sample is high and to vss
in phi1.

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

.. list-table:: Clock generator timing (sign-off run of commit 3990673, every corner)
   :header-rows: 1

   * - interval
     - limit (own rows)
     - figure
   * - gap between either phase pair
     - at least 0.7 ns
     - 1.28 to 1.66 ns
   * - phi1e and phi2e fall ahead of phi1 and phi2
     - 0.5 to 2 ns
     - 0.99 to 1.08 ns
   * - cinj falls after phi2e
     - 0.5 to 2 ns
     - 1.01 to 1.31 ns
   * - sample falls ahead of phi2e
     - 0.5 to 2 ns
     - 1.04 to 1.16 ns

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
     - 1.35 mA

Electrical characteristics
--------------------------

The corners are tt (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, resistors and capacitors wcs) and
fast (ff, 1.32 V, 125 C, bcs). Transistor figures come from the sign-off run of commit 3990673
(`make test` on a clean clone, 2026-12-20, 15:00 to 16:21 UTC), with integrator 1 drawn and
simulated extracted (capacitance only) and the rest of the filter from its schematics. The circuit
has not changed since that run. Model and noise figures come from `signoff sim` runs of the model
and noise benches at each corner on 2026-12-20 from 19:26 UTC, with integrator 1 extracted.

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
     - 502.0
     - 494.6
     - 501.8
     - transistors
     - met
   * - function: DC gain of the impulse response (dB)
     - -1 to 1
     - -0.24
     - -0.12
     - -0.31
     - transistors
     - met
   * - function_tt: gain of the fs/64 tone (dB)
     - -0.5 to 0.5
     - -0.30
     -
     -
     - transistors
     - met
   * - thd at -40 C (dBc)
     - at most -55
     - -87.1
     - -74.8
     - -86.1
     - transistors
     - met
   * - thd at 125 C (dBc)
     - at most -55
     - -69.9
     - -65.9
     - -73.6
     - transistors
     - met
   * - offset, sigma of 20 mismatch samples (mV)
     - at most 4
     - 1.95
     - 1.95
     - 1.84
     - transistors
     - met
   * - noise at 125 C (uVrms, estimate)
     - at most 300
     - 416
     - 397
     - 441
     - model
     - missed
   * - pm_int1_amplify (deg)
     - at least 55
     - 67.5
     - 60.5
     - 66.3
     - transistors
     - met
   * - pm_int1_reset (deg)
     - at least 55
     - 71.2
     - 74.3
     - 67.4
     - transistors
     - met
   * - pm_int2_amplify (deg)
     - at least 55
     - 85.2
     - 84.1
     - 82.0
     - transistors
     - met
   * - pm_int2_reset (deg)
     - at least 55
     - 87.5
     - 91.6
     - 83.6
     - transistors
     - met
   * - cm_pm_int1_amplify (deg)
     - at least 55
     - 64.0
     - 71.5
     - 57.1
     - transistors
     - met
   * - cm_pm_int1_reset (deg)
     - at least 55
     - 62.3
     - 67.3
     - 55.3
     - transistors
     - met
   * - cm_pm_int2_amplify (deg)
     - at least 55
     - 64.8
     - 69.6
     - 58.8
     - transistors
     - met
   * - cm_pm_int2_reset (deg)
     - at least 55
     - 63.0
     - 67.6
     - 56.5
     - transistors
     - met
   * - startup_cm, 1 us and 10 us ramps (us)
     - at most 3
     - 0.15, 0.45
     - 0.15, 0.00
     - 0.23, 1.27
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
     - 1.35
     -
     -
     - transistors
     - met
   * - model_f3db: model against transistors (%)
     - at most 3
     - -0.96
     - -0.38
     - -1.03
     - model
     - met
   * - thd_stretch (dBc)
     - at most -65
     - -83.7
     -
     -
     - transistors
     - met (stretch)
   * - sndr_stretch: model SNDR at 0.8 Vpp (dB)
     - at least 60
     - 57.8
     - 59.2
     - 56.1
     - model
     - missed (stretch)

The drawn core of integrator 1 has zero DRC errors and matches its schematic in LVS (sign-off run
of commit 3990673). It measures 323.7 x 177.9 um. THD at the crossed corners (ss, ff, sf and fs at
both supply ends and both temperature ends) meets the row everywhere, the worst being -57.5 dBc at
ff, 1.08 V, 125 C on the schematic (`make crossed`, results file results/crossed.csv). With six
fixed-seed mismatch samples at tt, 125 C, THD is -70.7 to -68.3 dBc against -69.9 dBc without
mismatch (`make thd-mismatch`, 18:39 to 20:12 UTC, integrator 1 extracted, results file
results/thd_mismatch.csv).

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
     - the settling bench's step at 10 MHz against the same step with 200 ns phases; the model's
       settling errors are those that give the same step errors, measured the same way
   * - reset residue and common-mode step
     - summing-node levels at the end of each phase in the 10 MHz step run; the residue is fitted
       against both integrators' outputs
   * - OTA noise
     - .noise of both integrators held in each phase, each output loaded with the capacitor of the
       stage it drives, integrated from 1 kHz to 10 GHz at the output, across CI and at the
       summing node
   * - kT/C
     - C11's plate, sampled twice a cycle by switches outside any OTA loop

The noise of the amplify phase at the output and across CI comes from the same OTA noise and is
drawn together. The other terms are drawn independently, because .noise gives no cross-spectra.
Cinj1's driver noise is common mode and is left out. The ADC's own kT/C is not the filter's and is
left out.

The noise figure is an estimate: .noise of each held clock phase, each sample taken as white from
cycle to cycle, plus kT/C, folded to the output through the charge model. ngspice has no periodic
noise analysis and its devices make no noise in transient. The noise bench checks that the rppd
resistors make thermal noise in .noise. Counting the OTA's 1/f noise in full in both phases,
where the reset stores part of it, errs high.

The model bench runs the capacitor, step, block and impulse simulations at its corner and prints
the model's terms with its figures (model bench runs from 19:26 UTC, integrator 1 extracted):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - OTA DC gain, integrator 1 and 2 (dB)
     - 53.6, 53.6
     - 54.4, 54.3
     - 49.9, 49.8
   * - step error of the transistors, integrator 1 and 2 (%)
     - -0.01, -0.01
     - -0.35, -0.10
     - -0.01, -0.02
   * - the model's settling error, integrator 1 and 2 (% of the output short)
     - 0.01, -0.01
     - 0.35, -0.32
     - 0.00, 0.01
   * - common-mode step of the summing node, integrator 1 and 2 (mV)
     - -4.0, -14.9
     - -2.7, -12.4
     - -5.1, -17.3
   * - -3 dB frequency of the capacitors alone (kHz)
     - 499.7
     - 499.7
     - 499.8
   * - -3 dB frequency of the model (kHz)
     - 497.3
     - 495.7
     - 496.4
   * - -3 dB frequency of the transistors, 40 cycles of the impulse (kHz)
     - 502.1
     - 497.6
     - 501.6
   * - model_f3db (%)
     - -0.96
     - -0.38
     - -1.03
   * - THD of the model without noise (dBc)
     - -87.3
     - -89.9
     - -76.2
   * - SNDR of the model, 4096 cycles (dB)
     - 57.8
     - 59.2
     - 56.1

The reset residues are under 0.3% of either output at every corner. The model reads 0.4 to 1.0%
below the transistors, although its capacitors alone give 499.7 kHz. The cause of the remaining
difference has not been found. The model's SNDR is set by the noise terms below, so it misses the
60 dB stretch row with the noise row.

Noise
-----

Output noise at 125 C, each term's share at the output (noise bench runs from 19:26 UTC, model
estimate, integrator 1 extracted):

.. list-table::
   :header-rows: 1

   * - term (uVrms)
     - tt
     - slow
     - fast
   * - integrator 1, amplify phase (output and CI together)
     - 186.7
     - 180.3
     - 197.9
   * - integrator 1, reset output
     - 140.1
     - 132.1
     - 148.2
   * - integrator 1, reset summing node
     - 125.5
     - 118.3
     - 133.6
   * - integrator 2, amplify phase (output and CI together)
     - 250.0
     - 238.7
     - 265.1
   * - integrator 2, reset output
     - 140.5
     - 132.3
     - 149.2
   * - integrator 2, reset summing node
     - 136.3
     - 130.3
     - 142.8
   * - C11's plate, each of two samplings
     - 34.5
     - 32.9
     - 36.3
   * - output_uvrms (limit 300)
     - 416.4
     - 396.9
     - 441.1

The OTAs set the noise. Integrator 2's amplify-phase noise reaches the ADC with no filtering,
and every OTA's sampled noise is about five times that of its input pair (design notes, "Output
noise above the specification").

.. image:: noise_density.png
   :alt: output noise density of each held phase at tt, 125 C

Curves
------

`make plots` draws these with `python3 -m hokfilt.plot`. The committed ones come from these runs:

.. list-table::
   :header-rows: 1

   * - plot
     - run
   * - frequency response
     - the response bench at tt in the sign-off run of commit 3990673 (transistors, integrator 1
       extracted), the model bench at tt from 19:26 UTC (model), and the capacitor ratios
   * - tone spectrum
     - the thd bench at tt in the sign-off run of commit 3990673 (transistors, 128 cycles)
   * - model spectrum
     - the model bench at tt from 19:26 UTC: 4096 cycles with seeded noise
   * - start-up
     - the startup bench at tt, 1 us ramp, from 18:26 UTC (transistors, integrator 1 extracted)
   * - noise density
     - the noise bench at tt, 125 C, from 19:26 UTC: the eight held-phase outputs

.. image:: response_tt.png
   :alt: frequency response at tt: transistors, model and ideal capacitor ratios

.. image:: spectrum_tt.png
   :alt: tone spectrum at tt, transistors

.. image:: model_spectrum_tt.png
   :alt: model spectrum with noise at tt

.. image:: startup_tt.png
   :alt: output common mode after a 1 us supply ramp at tt
