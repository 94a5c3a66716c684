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
     - RESULT_R1
   * - R2
     - S1 hold-switch leakage at 125 C
     - In the hold S1 has its gate at 0 and its source near 0 V, so it conducts in subthreshold.
       The kit's model gives 7 nA at VGS = 0 for 2/0.13 um at ff, 125 C, which puts the THD term
       near -70 dBc with no margin.
     - major
     - S1 of minimum length and the least width the amplify-loop phase margin allows. Charge lost
       in one hold at ff, 1.32 V, 125 C must stay under 0.03% of full-scale CI charge.
     - hold guard bench at the fast corner; thd row at 125 C on every corner
     - RESULT_R2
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
     - RESULT_R3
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
     - RESULT_R4
   * - R5
     - CI CPU budget left out the planted faults
     - A fault on the thd row reruns it at every corner (48 CPU-minutes), one on offset 90, which
       would put CI at 31 to 43 minutes on 8 cores.
     - major
     - Faults aim at short rows (stability, own checks), offset runs 25 cycles from a solved
       start. Budget 240 CPU-minutes and 35 minutes on 8 cores.
     - wall time of the whole signoff run, recorded at each landing
     - RESULT_R5
   * - R6
     - Cinj1 fell onto a floating summing node
     - Cinj1 followed phi1, so its falling edge came after S1 opened and before the reset network
       closed, dropping VG1 from 0.30 V to about 0.04 V.
     - minor
     - cinj rises with phi1 and falls only after phi2e has closed the reset network of
       integrator 1.
     - clockgen guard bench (cinj_fall_ns); response row
     - RESULT_R6
   * - R7
     - Input network left the C11 plate short of vss
     - One shunt behind two series sections leaves Ron/(2 kohm + Ron) of the input, a gain error
       of -0.2 dB that depends on the source impedance.
     - minor
     - Each 1 kohm section has its own shunt, so the residue is about 0.1%.
     - function and function_tt rows
     - RESULT_R7
   * - R8
     - Floating-plate excursion understated
     - VG2 sits 12 to 15 mV below VOCM_R, so the CI2 plate reaches -0.05 to -0.08 V at full
       scale, not -0.035 to -0.065 V.
     - minor
     - Figures corrected. The leakage itself is R2.
     - hold guard bench
     - RESULT_R8
   * - R9
     - Output sampling instant defined inconsistently
     - H(z) holds only when input and output are both taken at the same fall of phi2e.
     - minor
     - Both sampled at the same fall of phi2e. W(n) depends on U(n-1).
     - test of the response script with a known impulse response
     - RESULT_R9
   * - R10
     - MIM area underestimated
     - 105 units of 250 fF are 17,500 um2, and the dummy ring and the cmref decoupling bring the
       MIM to about 32,000 um2.
     - minor
     - Area budget corrected.
     - area of the drawn integrator 1
     - RESULT_R10

Not reviewed: CMFB loop stability in detail, the clock generator's delays over corners, the
beta multiplier's start-up circuit, 1/f noise, and MIM mismatch.
