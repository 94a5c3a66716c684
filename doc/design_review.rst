Design review
=============

The plan was reviewed against the specification before any circuit was drawn. Each finding below
was worked as a concrete case, fixed in the plan, and given a test or run that covers it. The
result column names the run that produced it and whether the figure comes from the schematic or
the model.

.. list-table::
   :header-rows: 1
   :widths: 5 18 24 7 22 12 12

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - Settling budget ignored the ORST two-pole chain
     - Integrator 1 receives C12 charge only while OTA2 resets, so its error is
       (1 + t/tau) exp(-t/tau). With tau 5 ns, 10 ns of slew and 35 ns left the residue is 0.73%,
       and with the loaded reset loop 2.9%, which moves f3db by up to -5.7%.
     - major
     - Chain budgeted: tau 4 ns in both loops, GBW 60 MHz, second-stage gm 2.0 mS, slew at most
       8 ns, linear error measured per corner.
     - settle_int1 and settle_int2 rows at every corner; f3db and function rows at every corner;
       model_f3db row
     - settle_int1 -0.01%, -0.35%, -0.01% and settle_int2 -0.01%, -0.10%, -0.02% at tt, slow and fast (sign-off runs of 07:32 and 15:00 UTC, integrator 1 extracted), met. The first design's -7.2% for integrator 2 at slow was its error against the one-cycle change of its sample, not against the sample (design notes). f3db 502.0, 494.6 and 501.8 kHz, met. The model, given each integrator's settling error from the settling bench's step, agrees with the transistors' -3 dB frequency within -0.96, -0.38 and -1.03% (model_f3db, model bench runs from 19:26 UTC), met.
   * - R2
     - S1 hold-switch leakage at 125 C
     - In the hold S1 has its gate at 0 and its source near 0 V, so it conducts in subthreshold.
       The kit's model gives 7 nA at VGS = 0 for 2/0.13 um at ff, 125 C, which puts the THD term
       near -70 dBc with no margin.
     - major
     - S1 of minimum length and the least width the amplify-loop phase margin allows. Charge lost
       in one hold at ff, 1.32 V, 125 C must stay under 0.03% of full-scale CI charge.
     - hold_int1 and hold_int2 rows at the fast corner, 1.08 V and 1.32 V; thd row at 125 C on
       every corner
     - With the reset level at 0.32 VDD and S1 at 2 um: hold_int1 at most 0.0041% and hold_int2 at most 0.0193% (sign-off runs of 07:32 and 15:00 UTC, schematic switches), met. THD at 125 C -69.9, -65.9 and -73.6 dBc at tt, slow and fast (integrator 1 extracted), met.
   * - R3
     - PMOS input-pair headroom at the slow corner, and a latched start
     - At ss, -40 C, 1.08 V a short-channel pair saturates only 30 to 110 mV above VOCM_R. With
       both outputs high, Rf pulls the summing nodes up, the pair starves and a fixed CMFB split
       can hold that state.
     - major
     - Input pair of 0.5 um or longer, tail saturation voltage at most 80 mV, headroom to
       VOCM_R + 0.15 V at the slow corner, CMFB controlling enough load current.
     - startup rows (1 us and 10 us ramps) at every corner; recover_int1 and recover_int2 rows at
       the slow corner
     - recover_int1 0.40 us and recover_int2 0.25 us from both outputs and summing nodes at vdd (sign-off runs of 07:32 and 15:00 UTC), met. The first cut latched high on a 10 us ramp until a first-stage bleed was added. startup_cm at most 1.27 us over both ramps and all corners, met.
   * - R4
     - Reset loop slower than budgeted, and its resistance spread over corners
     - With Rf and Rin made of switch resistance alone their value moves 1.6 to 1.8 times between
       typical and ss, -40 C. The reset input pole falls from 109 to 62 MHz and the reset phase
       margin to 55 to 56 degrees before extraction.
     - major
     - Each reset branch is an rppd resistor in series with a switch of at most 15% of its
       resistance, with a lead capacitor across Rf where needed. Reset phase margin of 60 degrees
       at typical, residue under 0.5%.
     - pm_int1_reset, pm_int2_reset and their common-mode rows at every corner; settle_int1 and
       settle_int2 rows
     - Reset margins (sign-off runs of 07:32 and 15:00 UTC, integrator 1 extracted): integrator 1 67.4 to 74.3 degrees, integrator 2 83.6 to 91.6 degrees, common mode 55.3 to 67.3 (integrator 1) and 56.5 to 67.6 degrees (integrator 2), met at every corner. The lowest, integrator 1's common-mode loop at fast, lost 3.8 degrees to extraction.
   * - R5
     - CI CPU budget left out the planted faults
     - A fault on the thd row reruns it at every corner (48 CPU-minutes), one on offset 90, which
       would put CI at 31 to 43 minutes on 8 cores.
     - major
     - Faults aim at short rows (stability, own checks), offset runs 25 cycles from a solved
       start. Budget 240 CPU-minutes and 35 minutes on 8 cores.
     - wall time of the whole signoff run, recorded at each landing
     - Missed after three attempts; listed in signoff/pending. `make test` on a clean clone of
       commit 3990673 took 79.3 minutes on 8 cores (15:00 to 16:21 UTC), against 45 minutes
       and the specification's 30-minute aim, with the spec rows 77.5 minutes (4650 s) and the
       three faults 59 s. The runs add up to 548 CPU-minutes: thd 208 (7 runs of up to 32),
       offset 172 (60 runs of about 2.9), startup 97, response 50. Attempts: (1) the extracted
       core first had one transistor per finger (203), and ota1's loads were redrawn with wider
       fingers (134), kept; (2) a looser step control (trtol 20, reltol 3e-4) took a third fewer
       steps but stopped three runs with 'timestep too small' at the input node, reverted; (3)
       shorter records (design notes): the offset figure is the settled value of the biquad's
       decay fitted to 11 samples of a 1.45 us run, in place of the plan's 25 cycles, at 59% of the
       CPU time and within 0.001 mV of the fit to the whole run, kept; the tone over one period
       after 48 settling cycles (70% of the CPU time) was reverted, because the specification fixes
       128 cycles after 32. KLU in place of Sparse gave no saving and trtol 10 saved 6%. The CI of
       13:44 UTC with both shorter records took 72.7 minutes (514 CPU-minutes); on this machine
       the unchanged benches took 33 to 53% longer than in the sign-off run of 07:32 UTC (74.4
       minutes, 515 CPU-minutes), so the two runs differ in speed as well as in their records.
   * - R6
     - Cinj1 fell onto a floating summing node
     - Cinj1 followed phi1, so its falling edge came after S1 opened and before the reset network
       closed, dropping VG1 from 0.30 V to about 0.04 V.
     - minor
     - cinj rises with phi1 and falls only after phi2e has closed the reset network of
       integrator 1.
     - clock_cinj_fall row at every corner; response row
     - clock_cinj_fall 1.01 to 1.31 ns over the three corners (sign-off runs of 07:32 and 15:00 UTC) and 0.75 to 1.70 ns over the twelve crossed corners (clockgen bench, schematic), met.
   * - R7
     - Input network left the C11 plate short of vss
     - One shunt behind two series sections leaves Ron/(2 kohm + Ron) of the input, a gain error
       of -0.2 dB that depends on the source impedance.
     - minor
     - Each 1 kohm section has its own shunt, so the residue is about 0.1%.
     - function and function_tt rows
     - function -0.24, -0.12 and -0.31 dB at tt, slow and fast; function_tt -0.30 dB (sign-off runs of 07:32 and 15:00 UTC, integrator 1 extracted), met.
   * - R8
     - Floating-plate excursion understated
     - VG2 sits 12 to 15 mV below VOCM_R, so the CI2 plate reaches -0.05 to -0.08 V at full
       scale, not -0.035 to -0.065 V.
     - minor
     - Figures corrected. The leakage itself is R2.
     - hold_int1 and hold_int2 rows
     - As R2.
   * - R9
     - Output sampling instant defined inconsistently
     - H(z) holds only when input and output are both taken at the same fall of phi2e.
     - minor
     - Both sampled at the same fall of phi2e. W(n) depends on U(n-1).
     - test of the response script with a known impulse response
     - pytest test_response_script_on_a_known_biquad passes (500 kHz within 0.1%). Both are now taken at the fall of sample (R16).
   * - R10
     - MIM area underestimated
     - 105 units of 250 fF are 17,500 um2, and the dummy ring and the cmref decoupling bring the
       MIM to about 32,000 um2.
     - minor
     - Area budget corrected.
     - area of the drawn integrator 1
     - Integrator 1 drawn: 57,566 um2 in all, of which the capacitor array (64.4 units and a ring of 36 dummies) takes 26,263 um2 and 16,708 um2 of MIM (signoff run of integrator1, same CI). Integrator 2, the references and the layout of the whole filter are not drawn, so the 32,000 um2 estimate of all MIM is not checked.

   * - R11
     - Floating CI plate below ground at 1.08 V
     - With the reset level at 0.25 VDD the CI2 plate reached -0.09 V at full scale (CI1 -0.07 V),
       where a 1/0.13 um S1 leaks 10 to 36 nA at ff, 125 C. The hold check lost 0.32% of the CI2
       charge and THD at ff, 1.08 V, 125 C was -51.8 dBc.
     - major
     - Reset level 0.32 VDD, so the plate's low end is near +0.06 V at 1.08 V.
     - hold_int1 and hold_int2 rows at the fast corner at 1.08 V and 1.32 V; thd row at every
       corner; thd at ff, 1.08 V, 125 C among the crossed corners
     - hold_int1 at most 0.0041% and hold_int2 at most 0.0193% at ff, 125 C, 1.08 V (sign-off runs of 07:32 and 15:00 UTC), against 0.32% before. THD at 125 C -69.9, -65.9 and -73.6 dBc at tt, slow and fast (integrator 1 extracted), met. At ff, 1.08 V, 125 C THD is -57.5 dBc (make crossed, schematic, before the layout), met with 2.5 dB to spare.
   * - R12
     - ADC strobe on the same edge as the opening of integrator 1's reset network
     - sample fell 40 ps before phi2e. At ss, 1.08 V, 125 C the output common mode at the sampling
       instant was 0.356 V against 0.405 V and THD -54.5 dBc.
     - major
     - sample falls a stated margin (0.5 to 2 ns) before phi2e at every corner.
     - clock_sample_lead row at every corner; thd row at the slow corner's hot end
     - clock_sample_lead 1.04 to 1.16 ns at the three corners (sign-off runs of 07:32 and 15:00 UTC) and 0.76 to 1.65 ns at the twelve crossed corners (clockgen bench, schematic), met. THD at ss, 1.08 V, 125 C -65.9 dBc (integrator 1 extracted), against -54.5 dBc before, met.
   * - R13
     - Held amplify state of the stability bench has no operating point on the real cell
     - With phi1 and phi1e held, the amplifying summing node connects only to capacitors, gates and
       off switches, so its DC level is set by leakage and gmin.
     - major
     - Summing-node pins on both integrators, open in hokfilt. The stability bench ties each
       amplifying summing node to the reset level with a DC short.
     - stability rows, with the summing-node level printed
     - The stability bench (stability rows, sign-off runs of 07:32 and 15:00 UTC) prints each amplifying summing node at 0.32 VDD (0.384 V at tt) and its operating point no longer falls back to a transient one. pm_int1_amplify 60.5 to 67.5 degrees and pm_int2_amplify 82.0 to 85.2 degrees, met.
   * - R14
     - Switch widening for the raised reset level understated
     - At 0.346 V a 1/0.13 um NMOS has 4.96 kohm at ss, -40 C, 1.8 times its 2.73 kohm at 0.270 V,
       and S1 of integrator 1 conducts at up to 7.2 kohm um.
     - minor
     - Reset network sized from 5.0 kohm um, S1 from 7.2 kohm um, hold loss rechecked.
     - settle rows and pm rows at the slow corner; hold rows
     - Rf switches 32 um, Rin switch 12 um, S1 2 um in both integrators. settle_int1 -0.35% and settle_int2 -0.10% at slow, pm_int1_reset 74.3 degrees at slow, hold rows as R11 (sign-off runs of 07:32 and 15:00 UTC), met.
   * - R15
     - Capacitor table kept the old Cinj1
     - Built as tabled, the extra 0.28 unit lifts VG1 by 25 mV, and with a high input common mode
       one input of the pair reaches 0.435 V against its 0.446 V bound.
     - minor
     - Cinj1 is 2.2 units, drawn as two 1.1-unit squares a side.
     - summing-node level printed by the stability bench; area of the drawn core; the tone at the
       ends of the input common-mode range (make incm)
     - Cinj1 is 2.2 units (0.554 pF a side in the kit's model). The drawn core passes LVS with it. THD with the input common mode 0.1 V high and low is -83.1 and -82.6 dBc at tt (make incm, schematic), -77.8 dBc at slow, -40 C, +0.1 V and -73.8 dBc at fast, 125 C, -0.1 V (make incm, integrator 1 extracted), met.
   * - R16
     - Output sampling instant defined two ways
     - Read at the fall of phi2e, the output would be taken after integrator 1's reset network
       opens.
     - minor
     - Outputs are taken at the fall of sample in every bench and measurement.
     - response and thd benches, which sample at the fall of sample; the measurement tests
     - Every bench and the measurement code take the output and the input at the fall of sample; the measurement tests pass (pytest, same CI run).
   * - R17
     - OTA noise budget understated
     - Found by the noise estimate once the model was built, not in the first review. Each OTA's
       sampled noise is about five times that of its input pair (nulling resistors, second stage,
       CMFB loads and bleed devices), and integrator 2's reaches the ADC unfiltered: 416 uVrms at
       tt, 125 C against 300.
     - major
     - None adopted yet. Three attempts on the OTAs (Miller capacitance doubled; first-stage loads
       narrowed; Miller capacitance and first-stage current doubled) reached 318 uVrms at best,
       each losing settling, swing or common-mode margin. A lower-noise OTA changes the plan's
       budgets and comes back to this review.
     - noise row at every corner (125 C); the planted fault ota2_pair_quarter
     - 416, 397 and 441 uVrms at tt, slow and fast (model estimate from .noise and kT/C, noise bench runs from 19:26 UTC, integrator 1 extracted), missed; listed in signoff/pending with the three attempts (design notes).

Not reviewed: CMFB loop stability in detail, the clock generator's delays over corners, the
beta multiplier's start-up circuit, 1/f noise, and MIM mismatch.
