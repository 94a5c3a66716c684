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
     - settling guard bench; f3db and function rows at every corner; model_f3db row
     - Settling guard (schematic, make guards): integrator 1 0.01%, -0.90%, -0.05% and integrator 2 0.15%, -7.2%, -0.51% at tt, slow, fast. Integrator 2 misses at slow and is listed. Whole filter (schematic, sign-off run of 2026-12-20): f3db 496.4, 489.4 and 495.4 kHz at tt, slow and fast, met.
   * - R2
     - S1 hold-switch leakage at 125 C
     - In the hold S1 has its gate at 0 and its source near 0 V, so it conducts in subthreshold.
       The kit's model gives 7 nA at VGS = 0 for 2/0.13 um at ff, 125 C, which puts the THD term
       near -70 dBc with no margin.
     - major
     - S1 of minimum length and the least width the amplify-loop phase margin allows. Charge lost
       in one hold at ff, 1.32 V, 125 C must stay under 0.03% of full-scale CI charge.
     - hold guard bench at the fast corner; thd row at 125 C on every corner
     - Hold guard (schematic, fast): 0.028% for CI1, 0.32% for CI2, a listed miss. A stack of two S1 devices gave 0.12%. THD at 125 C (schematic, same run): -63.4, -54.5 and -63.8 dBc at tt, slow and fast. The slow point misses and is listed as open.
   * - R3
     - PMOS input-pair headroom at the slow corner, and a latched start
     - At ss, -40 C, 1.08 V a short-channel pair saturates only 30 to 110 mV above VOCM_R. With
       both outputs high, Rf pulls the summing nodes up, the pair starves and a fixed CMFB split
       can hold that state.
     - major
     - Input pair of 0.5 um or longer, tail saturation voltage at most 80 mV, headroom to
       VOCM_R + 0.15 V at the slow corner, CMFB controlling enough load current.
     - startup rows (1 us and 10 us ramps) at every corner; forced-start guard bench at the slow
       corner
     - Forced start (schematic, slow, both outputs and summing nodes at vdd): recovery in 0.40 us and 0.45 us. The first cut latched high on a 10 us ramp until a first-stage bleed was added. startup_cm (same run): at most 1.57 us over both ramps and all corners, met.
   * - R4
     - Reset loop slower than budgeted, and its resistance spread over corners
     - With Rf and Rin made of switch resistance alone their value moves 1.6 to 1.8 times between
       typical and ss, -40 C. The reset input pole falls from 109 to 62 MHz and the reset phase
       margin to 55 to 56 degrees before extraction.
     - major
     - Each reset branch is an rppd resistor in series with a switch of at most 15% of its
       resistance, with a lead capacitor across Rf where needed. Reset phase margin of 60 degrees
       at typical, residue under 0.5%.
     - pm_int1_reset, pm_int2_reset and their common-mode rows at every corner; settling guard
       bench
     - Reset margins (schematic, same run): integrator 1 72.7 to 77.6 degrees, integrator 2 86.9 to 93.2 degrees, common mode 58.1 to 70.3 degrees, met at every corner.
   * - R5
     - CI CPU budget left out the planted faults
     - A fault on the thd row reruns it at every corner (48 CPU-minutes), one on offset 90, which
       would put CI at 31 to 43 minutes on 8 cores.
     - major
     - Faults aim at short rows (stability, own checks), offset runs 25 cycles from a solved
       start. Budget 240 CPU-minutes and 35 minutes on 8 cores.
     - wall time of the whole signoff run, recorded at each landing
     - The whole signoff run took 35.0 minutes on 8 cores (1987 s for the rows, 115 s for the two faults), at the 35-minute budget. The benches run with gear integration, which costs about 1.2 times damped trapezoidal integration but was the only setting without a 'timestep too small' failure.
   * - R6
     - Cinj1 fell onto a floating summing node
     - Cinj1 followed phi1, so its falling edge came after S1 opened and before the reset network
       closed, dropping VG1 from 0.30 V to about 0.04 V.
     - minor
     - cinj rises with phi1 and falls only after phi2e has closed the reset network of
       integrator 1.
     - clockgen guard bench (cinj_fall_ns); response row
     - Clockgen guard (schematic): cinj falls 1.02 to 1.32 ns after phi2e reaches 90%, at every corner.
   * - R7
     - Input network left the C11 plate short of vss
     - One shunt behind two series sections leaves Ron/(2 kohm + Ron) of the input, a gain error
       of -0.2 dB that depends on the source impedance.
     - minor
     - Each 1 kohm section has its own shunt, so the residue is about 0.1%.
     - function and function_tt rows
     - function (same run): DC gain -0.08, 0.03 and -0.13 dB at tt, slow and fast; function_tt -0.12 dB, met.
   * - R8
     - Floating-plate excursion understated
     - VG2 sits 12 to 15 mV below VOCM_R, so the CI2 plate reaches -0.05 to -0.08 V at full
       scale, not -0.035 to -0.065 V.
     - minor
     - Figures corrected. The leakage itself is R2.
     - hold guard bench
     - Hold guard, as R2.
   * - R9
     - Output sampling instant defined inconsistently
     - H(z) holds only when input and output are both taken at the same fall of phi2e.
     - minor
     - Both sampled at the same fall of phi2e. W(n) depends on U(n-1).
     - test of the response script with a known impulse response
     - pytest test_response_script_on_a_known_biquad passes (500 kHz within 0.1%).
   * - R10
     - MIM area underestimated
     - 105 units of 250 fF are 17,500 um2, and the dummy ring and the cmref decoupling bring the
       MIM to about 32,000 um2.
     - minor
     - Area budget corrected.
     - area of the drawn integrator 1
     - Not covered yet: integrator 1 is not drawn.

   * - R11
     - Floating CI plate below ground at 1.08 V
     - With the reset level at 0.25 VDD the CI2 plate reached -0.09 V at full scale (CI1 -0.07 V),
       where a 1/0.13 um S1 leaks 10 to 36 nA at ff, 125 C. The hold check lost 0.32% of the CI2
       charge and THD at ff, 1.08 V, 125 C was -51.8 dBc.
     - major
     - Reset level 0.32 VDD, so the plate's low end is near +0.06 V at 1.08 V.
     - hold_int1 and hold_int2 rows at the fast corner at 1.08 V and 1.32 V; thd row at every
       corner; thd at ff, 1.08 V, 125 C among the crossed corners
     - RESULT_R11
   * - R12
     - ADC strobe on the same edge as the opening of integrator 1's reset network
     - sample fell 40 ps before phi2e. At ss, 1.08 V, 125 C the output common mode at the sampling
       instant was 0.356 V against 0.405 V and THD -54.5 dBc.
     - major
     - sample falls a stated margin (0.5 to 2 ns) before phi2e at every corner.
     - clock_sample_lead row at every corner; thd row at the slow corner's hot end
     - RESULT_R12
   * - R13
     - Held amplify state of the stability bench has no operating point on the real cell
     - With phi1 and phi1e held, the amplifying summing node connects only to capacitors, gates and
       off switches, so its DC level is set by leakage and gmin.
     - major
     - Summing-node pins on both integrators, open in hokfilt. The stability bench ties each
       amplifying summing node to the reset level with a DC short.
     - stability rows, with the summing-node level printed
     - RESULT_R13
   * - R14
     - Switch widening for the raised reset level understated
     - At 0.346 V a 1/0.13 um NMOS has 4.96 kohm at ss, -40 C, 1.8 times its 2.73 kohm at 0.270 V,
       and S1 of integrator 1 conducts at up to 7.2 kohm um.
     - minor
     - Reset network sized from 5.0 kohm um, S1 from 7.2 kohm um, hold loss rechecked.
     - settle rows and pm rows at the slow corner; hold rows
     - RESULT_R14
   * - R15
     - Capacitor table kept the old Cinj1
     - Built as tabled, the extra 0.28 unit lifts VG1 by 25 mV, and with a high input common mode
       one input of the pair reaches 0.435 V against its 0.446 V bound.
     - minor
     - Cinj1 is 2.2 units, drawn as two 1.1-unit squares a side.
     - summing-node level printed by the stability bench; area of the drawn core; the tone at the
       ends of the input common-mode range (make incm)
     - RESULT_R15
   * - R16
     - Output sampling instant defined two ways
     - Read at the fall of phi2e, the output would be taken after integrator 1's reset network
       opens.
     - minor
     - Outputs are taken at the fall of sample in every bench and measurement.
     - response and thd benches, which sample at the fall of sample; the measurement tests
     - RESULT_R16

Not reviewed: CMFB loop stability in detail, the clock generator's delays over corners, the
beta multiplier's start-up circuit, 1/f noise, and MIM mismatch.
