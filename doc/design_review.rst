Design review
=============

The plan was reviewed against the specification before any circuit was drawn. Each finding below
was worked as a concrete case, fixed in the plan, and given a test or run that covers it. The
result column names the run that produced it and whether the figure comes from the schematic or
the model. R11 to R16 come from the review of the plan changed after the first transistor run, R17
to R24 from the review of the plan changed for the low-noise OTA, and R25 to R29 from a review of
that plan as the OTA was built (whole first-stage load under the CMFB, 20 uA cmc diode, 12 um
fingers), by a reviewer who had only the specification and the changed plan. R30 to R33 come
from the review of the benches after the low-noise OTA landed: each asks whether a bench loads and
clocks its block as the filter does.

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
     - settle_int1 0.01, -0.34, -0.00% and settle_int2 0.01, -0.14, -0.00% at tt, slow and fast (sign-off run of commit 31d0589, integrator 1 extracted), met. f3db 500.8, 497.3, 500.1 kHz, met. The model, given each integrator's settling error from its step run, agrees with the transistors' -3 dB frequency within -0.57, 0.18, -0.59% (model_f3db, same run), met.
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
     - With the reset level at 0.32 VDD and S1 at 2 um: hold_int1 at most 0.0041% and hold_int2 at most 0.0193% (sign-off run of commit 31d0589, integrator 1 extracted, schematic switches), met. THD at 125 C -67.2, -66.7, -68.7 dBc at tt, slow and fast (same run), met.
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
     - recover_int1 0.60 us and recover_int2 0.55 us from both outputs and summing nodes at vdd, startup_cm at most 1.77 us over both ramps and all corners (sign-off run of commit 31d0589, integrator 1 extracted), met. The low-noise OTA keeps a 5 uA bleed with its whole first-stage load under the CMFB (design notes).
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
     - Reset margins (sign-off run of commit 31d0589, integrator 1 extracted): integrator 1 70.2 to 79.4 degrees, integrator 2 87.5 to 99.0 degrees, common mode 65.6 to 77.0 (integrator 1) and 66.1 to 77.7 degrees (integrator 2), met at every corner.
   * - R5
     - CI CPU budget left out the planted faults
     - A fault on the thd row reruns it at every corner (48 CPU-minutes), one on offset 90, which
       would put CI at 31 to 43 minutes on 8 cores.
     - major
     - Faults aim at short rows (stability, own checks), offset runs 25 cycles from a solved
       start. Budget 240 CPU-minutes and 35 minutes on 8 cores.
     - wall time of the whole signoff run, recorded at each landing
     - Met: `make test` on a clean clone of commit a264a9e took 40.8 minutes on 8 cores and about
       260 CPU-minutes summed over its run folders (thd 109, offset 61, startup 24, model 23,
       response 14, the four faults 20, the rest 10), against 45 minutes and 300 CPU-minutes, on a
       machine where each tone run took 15 to 17 minutes. The run of commit 8479380 on a machine as
       slow took 42.1 minutes and about 312 CPU-minutes, and that of commit 31d0589 29.1 minutes and
       about 211. A second run of the same code (commit 2814a56) took 32.8 minutes and about 200
       CPU-minutes (design notes, "CPU time of the sign-off run"). The specification's 30-minute
       aim is not met in these runs.
   * - R6
     - Cinj1 fell onto a floating summing node
     - Cinj1 followed phi1, so its falling edge came after S1 opened and before the reset network
       closed, dropping VG1 from 0.30 V to about 0.04 V.
     - minor
     - cinj rises with phi1 and falls only after phi2e has closed the reset network of
       integrator 1.
     - clock_cinj_fall row at every corner; response row
     - clock_cinj_fall 1.00 to 1.31 ns over the three corners, with the whole filter as the clock generator's load (clean-clone CI of commit a264a9e, integrator 1 extracted), met.
   * - R7
     - Input network left the C11 plate short of vss
     - One shunt behind two series sections leaves Ron/(2 kohm + Ron) of the input, a gain error
       of -0.2 dB that depends on the source impedance.
     - minor
     - Each 1 kohm section has its own shunt, so the residue is about 0.1%.
     - function and function_tt rows
     - function -0.30, -0.24, -0.37 dB at tt, slow and fast; function_tt -0.34 dB (sign-off run of commit 31d0589, integrator 1 extracted), met.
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
     - Integrator 1 drawn: 42,141 um2 (180.7 x 233.3 um) in all with the low-noise OTA's two 4 pF Miller capacitors, the capacitor array unchanged (signoff run of integrator1, same CI). Integrator 2, the references and the layout of the whole filter are not drawn, so the 32,000 um2 estimate of all MIM is not checked.
   * - R11
     - Floating CI plate below ground at 1.08 V
     - With the reset level at 0.25 VDD the CI2 plate reached -0.09 V at full scale (CI1 -0.07 V),
       where a 1/0.13 um S1 leaks 10 to 36 nA at ff, 125 C. The hold check lost 0.32% of the CI2
       charge and THD at ff, 1.08 V, 125 C was -51.8 dBc.
     - major
     - Reset level 0.32 VDD, so the plate's low end is near +0.06 V at 1.08 V.
     - hold_int1 and hold_int2 rows at the fast corner at 1.08 V and 1.32 V; thd row at every
       corner; thd at ff, 1.08 V, 125 C among the crossed corners
     - hold_int1 at most 0.0041% and hold_int2 at most 0.0193% at ff, 125 C, 1.08 V (sign-off run of commit 31d0589, integrator 1 extracted), against 0.32% before. THD at 125 C -67.2, -66.7, -68.7 dBc at tt, slow and fast (same run), met. At ff, 1.08 V, 125 C the tone gives -54.0 dBc (make crossed on commit 31d0589, integrator 1 extracted), missed and listed in signoff/pending (design notes, "THD at ff, 1.08 V, 125 C").
   * - R12
     - ADC strobe on the same edge as the opening of integrator 1's reset network
     - sample fell 40 ps before phi2e. At ss, 1.08 V, 125 C the output common mode at the sampling
       instant was 0.356 V against 0.405 V and THD -54.5 dBc.
     - major
     - sample falls a stated margin (0.5 to 2 ns) before phi2e at every corner.
     - clock_sample_lead row at every corner; thd row at the slow corner's hot end
     - clock_sample_lead 1.07 to 1.20 ns at the three corners, with the whole filter as the clock generator's load (clean-clone CI of commit a264a9e, integrator 1 extracted), met. THD at ss, 1.08 V, 125 C -66.7 dBc (same run), against -54.5 dBc before, met.
   * - R13
     - Held amplify state of the stability bench has no operating point on the real cell
     - With phi1 and phi1e held, the amplifying summing node connects only to capacitors, gates and
       off switches, so its DC level is set by leakage and gmin.
     - major
     - Summing-node pins on both integrators, open in hokfilt. The stability bench ties each
       amplifying summing node to the reset level with a DC short.
     - stability rows, with the summing-node level printed
     - The stability bench prints each amplifying summing node at 0.32 VDD (0.384 V at tt); pm_int1_amplify 68.7 to 76.6 degrees and pm_int2_amplify 90.6 to 96.0 degrees (sign-off run of commit 31d0589, integrator 1 extracted), met.
   * - R14
     - Switch widening for the raised reset level understated
     - At 0.346 V a 1/0.13 um NMOS has 4.96 kohm at ss, -40 C, 1.8 times its 2.73 kohm at 0.270 V,
       and S1 of integrator 1 conducts at up to 7.2 kohm um.
     - minor
     - Reset network sized from 5.0 kohm um, S1 from 7.2 kohm um, hold loss rechecked.
     - settle rows and pm rows at the slow corner; hold rows
     - Rf switches 32 um, Rin switch 12 um, S1 2 um in both integrators. settle_int1 -0.34% and settle_int2 -0.14% at slow, pm_int1_reset 79.4 degrees at slow, hold rows as R11 (sign-off run of commit 31d0589, integrator 1 extracted), met.
   * - R15
     - Capacitor table kept the old Cinj1
     - Built as tabled, the extra 0.28 unit lifts VG1 by 25 mV, and with a high input common mode
       one input of the pair reaches 0.435 V against its 0.446 V bound.
     - minor
     - Cinj1 is 2.2 units, drawn as two 1.1-unit squares a side.
     - summing-node level printed by the stability bench; area of the drawn core; the tone at the
       ends of the input common-mode range (make incm)
     - Cinj1 is 2.2 units (0.554 pF a side in the kit's model). The drawn core passes LVS with it. THD with the input common mode 0.1 V high and low is -81.7 and -81.6 dBc at tt, -74.2 dBc at slow, -40 C (0.1 V high) and -68.8 dBc at fast, 125 C (0.1 V low) (make incm on commit a264a9e, integrator 1 extracted), met.
   * - R16
     - Output sampling instant defined two ways
     - Read at the fall of phi2e, the output would be taken after integrator 1's reset network
       opens.
     - minor
     - Outputs are taken at the fall of sample in every bench and measurement.
     - response and thd benches, which sample at the fall of sample; the measurement tests
     - Every bench and the measurement code take the output and the input at the fall of sample; the measurement tests pass (pytest, same CI run).
   * - R17
     - OTA noise budget assumed a quiet OTA
     - Found by the noise estimate once the model was built, not in the first review. Each OTA's
       sampled noise was 2.7 times its input pair's (pair at gm/Id 12 at 125 C; NMOS loads and
       short PMOS bleeds each about 0.4 of the pair's noise power, second stage 0.5, nulling
       resistors 0.35), and ORST samples it twice a cycle: 416 uVrms at tt, 125 C against 300.
     - major
     - Low-noise OTAs in both integrators: a 288/0.5 um weak-inversion pair (2.5 mS and gm/Id 14.7
       at 125 C), 4 pF Miller capacitors, the whole first-stage load under the CMFB with a quiet
       5 uA bleed, second-stage sources 1 um long. The noise bench draws each correlated pair with
       its measured covariance and prints every share.
     - noise row at every corner (125 C); the planted faults ota2_miller_quarter and
       ota2_pair_quarter
     - 268.9, 254.4, 288.5 uVrms at tt, slow and fast (model estimate from .noise and kT/C, sign-off run of commit 31d0589, integrator 1 extracted), met. ota2_miller_quarter is caught; ota2_pair_quarter moves the estimate only from 260.9 to 264.2 uVrms at tt and stays a listed miss.
   * - R18
     - CI's CPU budget stated below its own measured figure
     - At 10 CPU-seconds a cycle a 160-cycle tone run costs about 27 minutes, and the whole run
       would pass CI's 120-minute limit on a 4-core machine.
     - major
     - The limit stands (300 CPU-minutes, 45 minutes on 8 cores), reached by the cost of each cycle
       and by records no longer than their figures need, never by fewer samples, corners or ramps.
       The response record is cut to 40 cycles after the impulse (502.1 against 502.0 kHz with 80,
       40% less CPU, response bench at tt on commit 9b17248).
     - CI time and CPU-minutes at each landing
     - make test on a clean clone of commit a264a9e took 40.8 minutes on 8 cores and about 260
       CPU-minutes (312 for commit 8479380 on a machine as slow), with the offset, start-up and
       forced-start runs at reltol 5e-4, 200 fF on each input pin, start-up records that end 4 us
       after the supply reaches 1.08 V and the settling bench folded into the model's step run; no
       figure moved by more than a tenth of its margin (design notes, "CPU time of the sign-off
       run"); commit 2814a56, the same code, took 32.8 minutes and about 200 CPU-minutes. Met; the
       tone runs stay at reltol 1e-4, because looser ones stopped at inp.
   * - R19
     - Second stage slews the Miller capacitor too at -40 C
     - At 0.2 mA a side the second stage slews the load and the Miller capacitor (7.7 pF) at
       26 V/us, and the 0.27 V step from the reset level takes up to 11.5 ns at -40 C against the
       8 ns allowed.
     - major
     - Settling split with tau 3.4 ns, 12 ns left for slewing; more second-stage current is the
       fallback within the supply budget.
     - settle_int1 and settle_int2 at the slow corner; thd at slow
     - settle_int1 0.01, -0.34, -0.00% and settle_int2 0.01, -0.14, -0.00% at tt, slow and fast (sign-off run of commit 31d0589, integrator 1 extracted), met against the own rows' 1%; the 0.2% aim at slow is missed by integrator 1 (signoff/pending, settle_slow_0p2). THD at slow -67.1 and -66.7 dBc at -40 C and 125 C, met.
   * - R20
     - The low-noise pair's gate capacitance lowers the reset loop's input pole
     - About 0.9 pF a side more on each summing node moves the pole of the 1 kohm reset branches
       from about 95 MHz to about 70 MHz, 1.5 times the crossover.
     - major
     - Reset branches kept, margins judged on the extracted core; a lead capacitor across Rf is
       the fallback.
     - pm_int1_reset and pm_int2_reset at every corner, integrator 1 extracted
     - pm_int1_reset 75.4, 79.4, 70.2 and pm_int2_reset 94.2, 99.0, 87.5 degrees at tt, slow and fast (sign-off run of commit 31d0589, integrator 1 extracted), met without a lead capacitor.
   * - R21
     - Noise terms not derived from one factor, and the kind of total unstated
     - The per-term budgets summed to 272 uVrms independent and about 249 with the first cut's
       correlations, so the 270 uVrms budget matched neither.
     - minor
     - Every OTA term is the first cut's times 0.63; the row holds the correlated total at
       270 uVrms.
     - noise row, which prints each term and each pair's correlation
     - The noise bench prints every term, each pair drawn together and each pair's correlation (datasheet, Noise). The total is 268.9, 254.4, 288.5 uVrms at tt, slow and fast (sign-off run of commit 31d0589, integrator 1 extracted): the 270 uVrms budget is met at tt and slow and missed at fast (signoff/pending, noise_budget_270).
   * - R22
     - Amplify-loop figures stale for the low-noise OTA
     - 2 mS over 4 pF is a GBW of 80 MHz, not 60; 0.5 pF of pair drain puts the non-dominant pole
       near 68 MHz; the cancelling nulling resistor is about 1.1 kohm.
     - minor
     - Amplify-loop and second-stage rows corrected, tau 3.4 ns.
     - pm rows and settle rows
     - pm_int1_amplify 76.6, 68.7, 74.6 and pm_int2_amplify 95.6, 96.0, 90.6 degrees at tt, slow and fast (sign-off run of commit 31d0589, integrator 1 extracted), met.
   * - R23
     - Integrator 2's wire loads far below what the drawn integrator 1 extracts
     - 30, 4 and 3 fF on integrator 2's outputs, summing and hold nodes against 369, 145 and 213 fF
       extracted on integrator 1, so cm_pm_int2_reset (56.5 degrees at fast) would fall under 55
       with them.
     - major
     - Integrator 2 carries integrator 1's extracted loads scaled by its array (48 against 100
       cells): 93 fF from each output to ground and 54 fF between the outputs, 20 fF from each
       summing node to ground and 24 fF between them, 22 fF from each hold node to ground and 42 fF
       between them, and the summing-to-hold and output-to-hold couplings.
     - integrator 2's pm, cm_pm, settle and hold rows at every corner
     - pm_int2_amplify 95.6, 96.0, 90.6, pm_int2_reset 94.2, 99.0, 87.5, cm_pm_int2_amplify 76.3, 80.3, 69.3 and cm_pm_int2_reset 73.5, 77.7, 66.1 degrees, settle_int2 at most 0.14%, hold_int2 0.019% (sign-off run of commit 31d0589, integrator 1 extracted), met.
   * - R24
     - Configurations in signoff/ that CI never runs, and sweep results of older circuits
     - crossed.toml, mismatch.toml and spectra.toml sat in signoff/, and make crossed skipped
       corners that had figures, so two rows came from an earlier circuit.
     - minor
     - The sweep configurations are in sweeps/; every sweep target clears its folder and reruns
       every point; each results file begins with the commit and the view it ran on.
     - the results files, rerun on the low-noise design
     - Moved and made to rerun (commit 529c337). Each results file names its commit. make crossed
       ran on commit 31d0589 and the other sweeps on commit a264a9e, before commit 5278375 rebuilt
       the bias, OTA and CMFB, and none has run since.
   * - R25
     - CMFB comparison device out of headroom at the slow corner (review of the built OTA)
     - With the cmc diode at gm/Id 6 the diode-side comparison device would keep saturation at
       ss, 1.08 V, -40 C only if the PMOS threshold exceeded the NMOS one by 0.11 to 0.17 V.
     - major (claimed)
     - None needed: the operating point at the slow corner puts 0.34 V across that device against
       0.12 V of saturation voltage (the kit's PMOS threshold at 0.26 um is well above the NMOS
       one at 1.5 um).
     - stability bench's held states at slow; startup and recover rows at slow
     - 0.34 V across, 0.12 V needed (operating point of the stability bench's phi1 state at slow,
       integrator 1 schematic, working copy of 15ae9a8). Holds.
   * - R26
     - Load-to-diode ratio off the needed current, and the common mode's DC error over corners
     - 7.4 x 20 uA is 148 uA against the 135 uA that each load must sink; at the common-mode loop's
       gain that leaves about 30 mV at the output against the start-up row's 20 mV.
     - major
     - The ratio is trimmed by the cmc diode's width (3.78 um) for the loads' real drain voltage,
       and vx is tapped half a unit lower for the reset tails' current. The spread over corners
       stays.
     - startup_cm and recover rows; the held output levels printed by the stability bench
     - Held outputs +0.4 and +0.6 mV off target at tt, +7.4 and +8.0 mV at slow, -8.9 and -8.8 mV
       at fast (stability bench, integrator 1 schematic). startup_cm at most 1.77 us and recovery from both outputs high 0.60 and 0.55 us at slow (sign-off run of commit 31d0589, integrator 1 extracted), met. The 5 mV aim stays open
       (output_cm_5mv in signoff/pending).
   * - R27
     - Supply total over the limit
     - The changed plan's rows add to 1.81 mA against its own 1.74 mA and the 1.8 mA row.
     - major
     - The table is reconciled with the tone bench's figure; the plan's 1.65 mA budget stays
       overrun.
     - supply_current row at tt
     - 1.74 mA at 1.2 V, 27 C (sign-off run of commit 31d0589, integrator 1 extracted), met against 1.8 mA; the plan's 1.65 mA budget is overrun (signoff/pending, supply_budget_1p65).
   * - R28
     - Noise factor of 0.63 not reproducible with the loads at gm/Id 6
     - The loads add about 0.44 of the pair's noise power, so the OTA terms scale by 0.67 to 0.74,
       which gives 273 to 301 uVrms at fast.
     - major
     - Measured instead of scaled: the noise bench on the built OTA, term by term.
     - noise row at every corner
     - 268.9, 254.4, 288.5 uVrms at tt, slow and fast (sign-off run of commit 31d0589, integrator 1 extracted): under 300 uVrms at every corner, over the 270 uVrms budget at fast.
   * - R29
     - Slewing time understated
     - At 70% of 0.2 mA the second stage slews 7.7 pF at 18.2 V/us, so the 0.27 V step takes
       14.8 ns, and 0.1% settling does not fit the 45 ns phase at the slow corner.
     - minor
     - None beyond R19: the own rows hold 1% at every corner, and the 0.2% aim at slow stays open.
     - settle_int1 and settle_int2 at slow; thd at slow
     - settle_int1 -0.34% and settle_int2 -0.14% at slow (sign-off run of commit 31d0589, integrator 1 extracted), met against 1%, missed against the 0.2% aim.
   * - R30
     - Clock generator bench loaded unlike the filter
     - Each phase drove one cap_cmim square: sample saw 148 fF where the filter gives it about
       40 fF (its wire and two ADC sampling switches), so the strobe-lead row was measured on the
       wrong load.
     - major
     - The bench drives the whole filter at a quiet input, with the ADC loads and integrator 1
       extracted, so each phase sees its own gates, injection capacitors and wiring.
     - clock rows at every corner; make crossed
     - Gap 1.30, 1.59 and 1.26 ns, strobe lead 1.07, 1.20 and 1.10 ns at tt, slow and fast
       (was 1.34, 1.66, 1.28 and 1.04, 1.16, 1.07 ns on the cap_cmim loads), every clock row met
       (clean-clone CI of commit a264a9e, integrator 1 extracted). At the twelve crossed corners
       the clock bench gives gap 0.97 to 2.11 ns and every other interval 0.71 to 1.69 ns, met
       (`signoff sim sweeps/crossed.toml clockgen` at each, same commit).
   * - R31
     - Start-up clock at full VDD on a ramping supply
     - The bench drove clk and the ADC's clear at the full VDD from t = 0 while the supply ramped
       over 1 or 10 us, so clockgen's inputs sat above its own supply.
     - minor
     - Clock and clear are unit pulses scaled by the ramping supply.
     - startup_cm and startup_bias at every corner, both ramps
     - startup_cm at most 1.77 us and startup_bias at most 0.40 us at every corner and both
       ramps, each within 1.2 ns of its figure with the old clock (clean-clone CI of commit a264a9e, integrator 1 extracted), met.
   * - R32
     - Held levels of the stability bench's amplify state move with mismatch
     - With the summing nodes tied to one level through 10 H there is no differential DC path, so
       a mismatched OTA rails its held outputs (0.14 to 0.65 V against 0.45 V in three samples at
       tt), and the margins are taken at the wrong operating point.
     - major
     - Each tie is set to 0.32 VDD plus half the differential output of its CI partner, a DC servo
       below the loop's band; the bench prints every held level, and the own row held_levels holds
       the largest shift to 20 mV.
     - held_levels at every corner; make mismatch
     - held_levels 0.9, 8.4 and 9.0 mV at tt, slow and fast (clean-clone CI of commit a264a9e,
       integrator 1 extracted), met. With five fixed-seed samples at tt (`make mismatch` on the same
       commit) the held differential outputs stay within 1.1 mV and every margin holds, but the
       output common mode shifts up to 24.8 mV, outside 20 mV in three samples (startup_cm_mismatch
       in signoff/pending).
   * - R33
     - Bias bench in no configuration
     - benches/blocks/bias.sp loaded the bias lines with four diodes and no row read it.
     - minor
     - Removed: the start-up bench covers the bias core in the filter.
     - startup_bias at every corner
     - Removed; startup_bias at most 0.40 us at every corner and both ramps (clean-clone CI of commit a264a9e, integrator 1 extracted), met.

Not reviewed: CMFB loop stability in detail, the clock generator's delays over corners, the
beta multiplier's start-up circuit, 1/f noise, and MIM mismatch.
