Design notes
============

Each entry records a design failure met while building hokfilt: what failed, its cause and its
fix. Every figure comes from an ngspice simulation with the kit's models, at the corner named, of
the schematics until integrator 1 was drawn and of the filter with integrator 1 extracted after
that, as each entry says. Loop figures come from the stability bench, timing from the clock
generator bench, and whole-filter figures from the bench that the entry names. Entries are in the order met, so a later entry can change a figure quoted in an
earlier one.

Floating resistor bodies
------------------------

The operating point of every bench with rppd resistors failed (gmin and source stepping), and
ngspice started the transient from a transient operating point with the summing nodes at 0.08 to
0.17 V. The rppd symbol writes its body as a net sub! local to each subcircuit, and nothing drove
it. Every rppd body is now tied to the cell's vss.

Operating point of the amplifying summing nodes
-----------------------------------------------

In the stability bench the summing nodes of an amplifying OTA have no DC path, and a 1e12 ohm
bench path lost against the input-pair gate leakage (about 100 pA). The bench now ties each such
node to the reset level through 10 Mohm, which puts a pole near 5 kHz, and the loop gain is swept
from 100 kHz.

OTA DC gain
-----------

The first OTA gave 47 dB. The second-stage NMOS at L = 0.26 um had gds of 129 uS at 205 uA, the
first-stage loads were at L = 1 um, and the CMFB sense resistors (36 kohm) loaded the output. A
longer second-stage channel barely helps in this kit (0.8 um still gives 87 uS, an Early voltage
near 2 V). With loads at L = 3 um, a 80/0.7 um pair and 72 kohm sense resistors the OTA gives about
57 dB at tt. This is still short of the 60 dB budget.

Common-mode phase margin after the long loads
---------------------------------------------

With the first-stage loads at L = 3 um the common-mode margin fell to 58 degrees at tt, because the
pole at cmc (the CMFB diode and four load gates) dropped into the common-mode loop. Halving the
widths of the cmc diode, the controlled loads and the fixed loads (same ratios) moved that pole up
and lowered the common-mode loop gain. The common-mode margins then read 67 to 83 degrees.

Integrator 1 amplify margin
---------------------------

The differential amplify margin of integrator 1 was 61 degrees at tt with a 1 kohm nulling
resistor. 1.8 kohm moves the left-half-plane zero near the output pole, and the margins then read
60 to 96 degrees over the three corners.

Rf switch resistance
--------------------

A 12/0.13 um Rf switch gave 178 ohm at the slow corner, over 15% of the 1 kohm branch. It is now
16/0.13 um (about 134 ohm, scaled from the 12 um result).

Wide single-finger devices
--------------------------

The first cinj driver (48 um PMOS and 24 um NMOS, one finger each) rose in 0.46 ns at tt. The kit's
model gives a 48 um PMOS drawn as one finger 3.9 mA at 1.2 V, against 9.8 mA for the same width in
eight fingers. Every clock generator device wider than 4 um is now drawn with fingers of at most
4 um, and the cinj rise is 0.20 ns at tt and 0.37 ns at slow.

Clock generator operating point at the slow corner
--------------------------------------------------

With the early-delay stages at L = 1.05 um, gmin and source stepping both failed at the slow corner
and the run stopped with 'timestep too small'. The DC solution is unique (clk low forces phase 2
and clears the injection latch), so the failure is numerical. The clock generator bench sets a
.nodeset on its six outputs in their phase-2 state.

Bias start-up released too early
--------------------------------

With the start-up sense device at twice the width of the core diode, the start-up let go at about
0.1 uA of core current and the core then crawled to its final value (1.03 us after VDD crossed
1.08 V at tt with a 1 us ramp). At 1/8 of the diode the pull-up won, the kick device kept injecting
and the lines sat at 12.4 uA. At 0.35 of the diode the start-up releases when the core passes a
third of its current at every corner, and settling is 0.25 to 0.40 us.

Bias line spread over corners
-----------------------------

The constant-gm core holds its lines at 9.98 uA at tt but 6.32 uA at slow and 16.3 uA at fast,
against about 30% planned. In weak inversion the core current is n kT ln 4 / (q R), so it follows
absolute temperature over R, and slow (-40 C, wcs rppd) and fast (125 C, bcs rppd) add both
spreads. Moderate and strong inversion were worse. The spread is kept, because the consumers'
gm stays near ln 4 / R. A temperature-falling loop summed into the mirrors would bring the spread
near 15% at the cost of gm at 125 C (hand estimate, not simulated).

Active output common mode 17 mV high
------------------------------------

With the real references in place of ideal ones, the active output common mode sat at 0.467 V at
tt instead of 0.450 V, and the reset level at 0.313 V instead of 0.300 V. In reset each CMFB tail
returns about 0.8 uA into vx, which sits on 11.5 kohm of ladder, so vx rose by about 10 mV and
vrefcm, three units above it on the same ladder, by about 9 mV. vrefcm now has a ladder of its own
(40 units of 6 kohm, 5 uA), and the stability bench's operating point gives 0.452 V active and
0.298 V in reset. The bias block and its ladders draw 66 uA at tt.

Both outputs latched high on a slow supply ramp
-----------------------------------------------

With a 10 us supply ramp at tt, both integrators came up with their outputs near vdd (output common
mode 1.19 V) and stayed there. The 1 us ramp started normally. With the outputs high, Rf pulled the
summing nodes up until the PMOS pair carried no current. The CMFB then turned its controlled loads
off, but the fixed share of the first-stage load still held the first-stage nodes low, so the
second stage stayed off and its PMOS loads held the outputs high. Each OTA now has a PMOS bleed of
about 22 uA into each first-stage node, larger than the fixed load share (10 uA). With the pair
off and the controlled loads off, the bleed lifts the first-stage nodes and the second stage pulls
the outputs down. The controlled share rose from 25 to 52 uA to carry the bleed.

Common-mode margin after the bleed
----------------------------------

Doubling the controlled load halved the common-mode phase margin (41 to 47 degrees at tt, crossover
17 MHz). In weak inversion the CM loop gain follows the controlled current, and the wider loads
doubled the capacitance on cmc. Source degeneration of the CMFB pair (4 kohm) brought the margin
back only to 47 to 52 degrees, because the cmc pole stayed low. The controlled loads, the fixed
loads and the cmc diodes now use L = 1.5 um instead of 3 um, which puts a quarter of the gate
area on cmc. The degeneration was dropped again. The common-mode margins are 71 to 77 degrees at
tt, and the differential loop gain at 100 kHz fell from 49.7 to 47.6 dB. A controlled load of
5.15 times the cmc diode centres the active common mode at 0.450 V and the reset level at 0.296 V.

Operating point of the whole filter
-----------------------------------

An op analysis of the whole filter failed at every corner, because the summing nodes of whichever
integrator is active at t = 0 have no DC path. The benches that need a solved start set .ic on the
floating nodes (the hold plates of integrator 1 and the summing and hold nodes of integrator 2,
since the clock starts low) and use the operating point of the transient, which applies them. With
only those nodes held, OTA2's offset railed its output during the operating point and charged CI2
and CQ2 with it, and the first output samples of a mismatch run sat up to 133 mV off. Integrator
2's outputs are now held at the active common mode too.

Timestep too small at 125 C
---------------------------

The tone bench at tt and 125 C stopped at 2.85 us with 'timestep too small' at the input node, with
the default trapezoidal integration. Trapezoidal integration with xmu = 0.4 passed that case, but
the response bench at the fast corner then stopped the same way at 0.55 us. Gear integration passed
both and takes about 1.2 times as long as damped trapezoidal integration, so every transient bench
now uses it.

S1 hold leakage of integrator 2
-------------------------------

The hold guard bench (schematic, fast corner) loses 0.028% of the full-scale CI1 charge in one
hold, inside the 0.03% allocation, but 0.32% of the CI2 charge. At full scale the floating CI2
plate sits at -0.08 V, so the 1/0.13 um S1 conducts in subthreshold and its drain junction is
forward biased by 80 mV at 125 C. Attempt 1: S1 of integrator 2 as two 1/0.13 um devices in
series cut the loss to 0.12%, still four times the allocation, because the junction current of the
outer device remains. The figure stays a listed miss until the corners are worked. The thd row at
125 C shows what the loss costs.

Common mode lost at the fast corner
-----------------------------------

At ff, 1.32 V, 125 C the response bench gave 357 kHz and -1.3 dB of DC gain, and the tone bench
-22.8 dBc, while the cold corners were clean. The active output common mode sat at 0.17 to 0.19 V
instead of 0.495 V. The cmc diode (1/1.5 um) needed 0.65 V at 125 C, about the source voltage of
the CMFB comparison pair, so the pair's cmc side ran out of headroom and could not deliver the
controlled load current. The cmc diode is now 2 um wide and the controlled loads 10.5 um, which
lowers cmc to 0.49 V at fast.

Common mode spread by unlike fingers
------------------------------------

After that fix the active common mode still moved by 39 mV over the corners (+27 mV at slow, -12 mV
at fast). The mirrors paired devices of unlike finger widths (the 2 um cmc diode against 5 um load
fingers, a 1 um bleed finger against a 2 um diode, 4 um CMFB tail fingers against a 2 um diode),
and the kit's narrow-width effect moved their ratios with the corner: the 5:1 load mirror read 6.4
at slow, 5.65 at tt and 5.2 at fast. Every mirror now pairs devices of equal finger width and
length. In the stability bench's operating point the active common mode is within 8 mV of
0.375 VDD and the reset level within 11 mV of 0.25 VDD at tt, slow and fast, and every phase
margin is 59 degrees or more.

THD at the slow corner and 125 C
--------------------------------

In the sign-off run of 2026-12-20 the tone bench gave -54.5 dBc at ss, 1.08 V, 125 C, against
-55 dBc, while the other five points gave -85.4 to -63.4 dBc. The three 125 C points are the worst,
so charge lost from the floating CI plates in the hold (see the S1 entry above) is the first
suspect, and the slow settling of integrator 2 below is the second. No fix has been tried yet, so
the row stands open with this figure.

Integrator 2 settling at the slow corner
----------------------------------------

The settling guard bench compares each integrator's step at its 10 MHz sampling instant with the
same step taken from a 2.5 MHz clock. Integrator 2 is 7.2% short at ss, 1.08 V, -40 C (1.1 mV on a
16.5 mV step), against 0.15% at tt and 0.51% at fast. At that corner the bias lines carry 0.63 of
their nominal current, and OTA2 drives CI2, CQ2, C12 and the 1 pF ADC load. The f3db (489.4 kHz)
and DC gain (0.03 dB) rows still meet at slow. No fix has been tried yet.

Floating CI plate below ground at 1.08 V
----------------------------------------

With the reset level at 0.25 VDD the floating CI2 plate reached -0.09 V at full scale (CI1
-0.07 V), the 1/0.13 um S1 leaked 10 to 36 nA at ff, 125 C, and the hold bench lost 0.32% of the
CI2 charge in one hold. The reset level is now 0.32 VDD, which puts the plate's low end near
+0.06 V at 1.08 V. The main cmref ladder has 50 units of 2/11.2 um with vx at 4 units (0.08 VDD)
and vocm_rst at 16, and vocm_act moved to tap 15 of the vrefcm ladder. With the CMFB's 0.6 sense
weight and vrefcm at 0.225 VDD, the reset common mode is 0.3217 VDD. The stability bench's
operating point gives 0.389 V in reset and 0.463 V active at tt. The hold bench (schematic, fast
corner, signoff sim of 05:05 UTC) now loses 0.004% of the CI1 charge and 0.019% of the CI2 charge
at 1.08 V, and 0.001% and 0.004% at 1.32 V, against 0.03%.

Switches for the raised reset level
-----------------------------------

At 0.346 V on its source a 1/0.13 um NMOS has 5.0 kohm at ss, -40 C, 1.8 times its resistance at
the old level. The Rf switches went from 16 to 32 um (about 160 ohm at slow, 14% of the branch),
the Rin switch from 4 to 12 um, and S1 from 1 to 2 um in both integrators, which keeps S1 near the
resistance it had and its hold leakage near 2 nA at ff, 125 C. The stability bench (schematic) gives
margins of 63.4 to 92.3 degrees differential and 56.7 to 73.8 degrees common mode over the three
corners.

ADC strobe on the edge that opens integrator 1's reset network
--------------------------------------------------------------

sample was an inverter pair on the phase-2 node, so it fell only 20 to 40 ps before phi2e. When
phi2e falls, OTA1 has no feedback until phi1e rises, and its output common mode kick reached the
filter output through C21 while the ADC was still sampling. At ss, 1.08 V, 125 C the output common
mode at the sampling instant was 0.356 V against 0.405 V and THD was -54.5 dBc. The strobe
predriver is now a NAND of the phase-2 node and an enable taken from the non-overlap NOR, three
gap stages ahead of phase 2, through one slow inverter (L 0.5 um). The clockgen bench (schematic)
gives a lead of 1.04 ns at tt and 0.76 to 1.65 ns over the three corners and the twelve crossed
corners. The rising edge is unchanged.

Cinj1 at 2.2 units
------------------

caps1 still carried 2.5 units of Cinj1 (two units and a 9.12 um square), which lifts VG1 by about
25 mV. Cinj1 is now two 13.53 um squares a side, 1.1 units each, because two equal squares fill the
centre of the common-centroid array where a 0.2-unit square would have no symmetric place.

Operating point of the stability bench on the real cells
--------------------------------------------------------

Once the stability bench used the integrator cells, the floating CI plate of each resetting
integrator could no longer be reached from the bench, and every operating point fell back to a
transient one (gmin and source stepping failed). A 10 Mohm tie on the amplifying summing nodes also
lost against the leakage of the off reset switches, which left the input pair 76 mV high at tt.
The bench now sets rshunt to 1e12 ohm, and ties each amplifying summing node to the reset level
through 10 H, a DC short that the loop cannot see above 100 kHz. The margins then agree with the
leaf-cell bench within 0.1 degree at tt.

Settling figure normalised to the wrong quantity
------------------------------------------------

The settling check compared each integrator's change from one sample to the next at 10 MHz with
the same change at 2.5 MHz. Both OTAs start every active phase from the reset level and settle the
whole sample, so the error belongs against the sample. Against its one-cycle change, integrator 2's
error of 0.39 mV on a 227 mV sample read as -2.3% at slow (schematic, settling bench of 05:05 UTC),
and as -7.2% in the first design. The figure is now the error at the settled run's largest sample
after the step, as a share of that sample. The same run gives -0.21% for integrator 1 and +0.04%
for integrator 2.

Wire loads of the drawn core
----------------------------

The schematic carried 40 fF on each integrator 1 output, 4 fF on each summing node and 3 fF on
each hold node. The extracted core (signoff extract of 05:55 UTC) has 369 and 367 fF on outp and
outn, 145 and 150 fF on sum_p and sum_n, and 213 and 222 fF on hold_p and hold_n. Most of it is
inside caps1: the interleaved CI1 units couple outp to outn by 113 fF and hold_p to hold_n by
88 fF. The estimates were dropped with the layout. At tt the stability bench then gave 67.4
degrees for the amplify loop of integrator 1 (70.9 on the schematic) and 63.4 degrees for its
common-mode loop (67.5).

Loop bench with ideal surroundings
----------------------------------

The first bench of integrator 1's amplify loop alone held the far plate of C21 and the C12
plates on an ideal source at the reset level, so C21 loaded OTA1 with its full 1.5 pF up to the
crossover. On the extracted core it gave 54.8 degrees at slow. In phi1 that plate sits on
integrator 2's summing node, which its reset network holds through about 1 kohm. The bench now
drives integrator 1 with the real integrator 2, bias block and cmref, as the stability bench
does, and gives 60.4 degrees at slow and 67.4 degrees at tt.

Magic and the kit's generators
------------------------------

A second `gds write` in one Magic session left pSD off the rppd cells, and every resistor then
failed LVS. The script writes caps1.gds and integrator1.gds from Magic and copies the other cells
out of integrator1.gds with KLayout. With the gate contacted on one side only, the MOS generator
brings its guard ring too close to the open gate ends (pSD.j), so those devices set
set_y_to_guard to 0.6. From L = 0.5 um up the generator's Metal2 gate bar comes within 0.15 um of
narrow stripes (M2.b), so those devices are drawn without the gate via and get their Via1 by
hand. Magic also writes no EXTBlock over rppd, which is added to each GDS after it is written.

Extracted core too slow to simulate
-----------------------------------

The extracted netlist has one transistor per drawn finger, so the first drawn integrator 1 had 203
transistors where its schematic has 33, and the whole filter nearly doubled its device count.
The tone bench on the extracted core ran past the 30-minute limit of a run in the crossed-corner
target, and the sign-off run was estimated at about 750 CPU-minutes. These changes were made:

* ota1's second-stage loads use eleven 8 um fingers in place of forty-four 2 um fingers, with the
  load diode and both bleeds as single 8 um fingers and four bias fingers feeding the diode
  (20 uA, 15 uA more per OTA). The extracted core has 134 transistors. The amplify loop of
  integrator 1 alone (loop bench, extracted) gives 60.5 to 67.5 degrees.
* The whole-filter transients ran with trtol at 20 (30% fewer steps, no sample moved by more than
  0.02 mV in 167 mV) and the offset and start-up benches with reltol at 3e-4 (a third fewer
  steps). In the sign-off run of 06:42 UTC three runs then stopped with 'timestep too small' at
  the input node inp (thd at tt, offset at fast sample 13, startup at fast with the 10 us ramp),
  the node that had failed the same way under trapezoidal integration. Both settings were
  returned to their defaults, which no run has failed with.

The long benches also get 60 minutes a run.

Offset and tone records longer than their figures need
------------------------------------------------------

The sign-off run of 07:32 UTC took 74.4 minutes against the 45-minute CI target; its offset runs
(60 of 2.55 us) and tone runs (7 of 16.05 us) were 380 of its 515 CPU-minutes. Most of each
cycle's 550 time points fall within 5 ns of the two clock edges (median step 19 ps), and KLU in
place of Sparse gave the same time (4.7 CPU-minutes an offset run, tt, two samples), so the steps
of the edges and not the matrix set the cost; trtol 10 saved 6%. The records were too long
instead:

* Offset: the sampled output settles as the biquad does, y[n] - y_end = a1 (y[n-1] - y_end) +
  a2 (y[n-2] - y_end), poles 0.78 +- 0.18j. The old figure, the mean of the last five of 25
  samples, still held 0.5% of the overshoot's tail (1.558 mV against a settled 1.550 mV at tt,
  sample 1). The figure is now the settled value of that recursion, fitted by least squares to
  samples 4 to 14 of a 1.45 us run: 1.549 and 0.884 mV at tt, samples 1 and 2, against 1.550 and
  0.884 mV from the same fit to the whole 2.55 us run, at 59% of the CPU time (`signoff sim
  offset --corner tt --samples 2`, integrator 1 extracted). At fast the fitted poles of three
  samples are 0.777 to 0.779 +- 0.174j with residuals under 0.2 uV. The plan's bench list gives
  the offset run 25 cycles; the shorter run with the fit is recorded under R5 of the review table.
* Tone: a coherent record of one whole period (64 samples, bin 1) holds the same harmonics as
  two periods, but a slow part of the start still decays after 32 cycles. In one 16.05 us run at
  tt and 125 C (integrator 1 extracted), the 64-sample window that starts at sample 24 gives
  -65.8 dBc, at 32 -69.6, at 40 -69.96, at 48 and later -70.08 to -70.09 dBc; the record of the
  row, 128 samples from sample 32, gives -69.86 dBc. A 64-sample record after 48 settling cycles
  (11.25 us, 70% of the CPU time) ran in the clean-clone CI of 13:44 UTC on 2026-12-20. It was
  then returned to 128 samples after 32 settling cycles, because the specification fixes the
  record of the THD row (Binding rows); the figure of the row is 0.2 dB above the settled one at
  tt, 125 C, on the safe side.

The clean-clone CI of 13:44 UTC with both changes took 72.7 minutes (514 CPU-minutes: offset 180,
thd 164, startup 105, response 58). On this machine the unchanged benches ran 33 to 53% longer
than in the sign-off run of 07:32 UTC (startup 105 against 79 CPU-minutes, response 58 against
38), so the saving did not show in the wall time. With the tone record returned, the clean-clone
CI of 15:00 UTC took 79.3 minutes (548 CPU-minutes), with the same figures as the run of 07:32 UTC
except the offset sigma, now 1.953, 1.949 and 1.838 mV at tt, slow and fast (was 1.95, 1.95 and
1.84 mV). The CI time stays a recorded miss after three attempts against the 45-minute budget
(each `make test` on a clean clone, 8 cores):

1. ota1's loads redrawn with 8 um fingers, 203 extracted transistors down to 134 (sign-off run
   of 07:32 UTC: 74.4 minutes, 515 CPU-minutes). Kept.
2. trtol 20 and reltol 3e-4 (run of 06:42 UTC: three runs stopped with 'timestep too small',
   no figure). Reverted.
3. Shorter offset and tone records (run of 13:44 UTC: 72.7 minutes, 514 CPU-minutes, the best
   figure). The offset record was kept, the tone record returned to the specification's (run of
   15:00 UTC: 79.3 minutes, 548 CPU-minutes).

DC gain of the extracted core
-----------------------------

At tt the response bench gave a DC gain of -0.06 dB on the schematic and -0.23 dB with the first
extracted core (f3db 495.9 and 501.2 kHz). The couplings of the summing nodes to the C11 and C12
plates are equal on both sides (5.4 and 5.5 fF) and do not explain it, and the floating-plate
parasitics of CI1 return to the same level every cycle. The cause has not been found yet. The
function row (within 1 dB) is met.

Crossed corners
---------------

`make crossed` runs the clock generator and the tone at the crossed corners of
`sweeps/crossed.toml`, each at its own temperature, and writes `results/crossed.csv`. Passives
are typical unless the corner names them. The figures of this entry are the first-cut OTA's; the
low-noise design's are in the entry "Crossed corners of the low-noise design". The clock generator figures below come from single
runs of its bench (schematic, 05:10 to 05:20 UTC). The tone comes from `make crossed`: at
ss_low_hot and ff_low_hot on the schematic (05:42 UTC, before the layout was drawn), at six other
corners with integrator 1 extracted (08:30 to 09:20 UTC), and at the four corners at 1.32 V with sf
and fs devices with integrator 1 extracted in a later run (2026-12-20, 12:37 to 13:10 UTC,
`make crossed CROSSED_ONLY=...`, four at a time). Every clock row holds at every corner, and so
does the thd row. The supply current passes 1.8 mA at the hot corners with fast devices or 1.32 V
(1.80 to 1.94 mA); the specification gives that row at 1.2 V and 27 C alone, where it is 1.35 mA.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, VDD, temperature, passives
     - gap (ns)
     - sample lead (ns)
     - cinj fall (ns)
     - THD (dBc)
   * - ss_low_hot
     - ss, 1.08 V, 125 C, wcs
     - 2.19
     - 1.65
     - 1.70
     - -65.2 (schematic)
   * - ff_low_hot
     - ff, 1.08 V, 125 C, bcs
     - 1.62
     - 1.33
     - 1.29
     - -57.5 (schematic)
   * - sf_low_cold
     - sf, 1.08 V, -40 C
     - 1.40
     - 1.05
     - 1.16
     - -73.4 (extracted)
   * - sf_low_hot
     - sf, 1.08 V, 125 C
     - 1.86
     - 1.48
     - 1.51
     - -62.2 (extracted)
   * - sf_high_cold
     - sf, 1.32 V, -40 C
     - 1.02
     - 0.79
     - 0.81
     - -87.5 (extracted)
   * - sf_high_hot
     - sf, 1.32 V, 125 C
     - 1.44
     - 1.16
     - 1.15
     - -76.3 (extracted)
   * - fs_low_cold
     - fs, 1.08 V, -40 C
     - 1.41
     - 1.03
     - 1.08
     - -81.3 (extracted)
   * - fs_low_hot
     - fs, 1.08 V, 125 C
     - 1.89
     - 1.48
     - 1.43
     - -61.4 (extracted)
   * - fs_high_cold
     - fs, 1.32 V, -40 C
     - 1.01
     - 0.76
     - 0.75
     - -87.4 (extracted)
   * - fs_high_hot
     - fs, 1.32 V, 125 C
     - 1.45
     - 1.15
     - 1.08
     - -76.2 (extracted)
   * - ss_bcs_passives
     - ss, 1.08 V, -40 C, bcs
     - 1.63
     - 1.16
     - 1.32
     - -71.5 (extracted)
   * - ff_wcs_passives
     - ff, 1.32 V, 125 C, wcs
     - 1.30
     - 1.07
     - 1.02
     - -76.6 (extracted)

The tone at ff, 1.08 V, 125 C meets the -55 dBc row by only 2.5 dB. Its third harmonic is -58 dBc
and its fifth -74.5 dBc, with the output common mode on target (0.421 V) and the swing between
0.226 V and 0.617 V, so the output stage compresses symmetrically at the low supply, where the
hot, fast bias lines carry about 1.6 times their nominal current. The other hot corners at 1.08 V
follow (sf -62.2 dBc, fs -61.4 dBc, ss -65.2 dBc). At 1.32 V the sf and fs corners give -87.4
and -87.5 dBc cold and -76.2 and -76.3 dBc hot. Nothing stopped working at a crossed corner, and
no crossed case needed an own row.

Input common-mode range
-----------------------

`make incm` runs the tone with the input common mode 0.1 V above and below 0.5 VDD, at tt, at
slow and cold for the high end (pair headroom) and at fast and hot for the low end (plate
leakage), and writes `results/incm.csv`. At tt on the schematic (05:42 UTC) THD is -83.1 dBc at
+0.1 V and -82.6 dBc at -0.1 V. With integrator 1 extracted (08:51 UTC) it is -77.8 dBc at slow,
-40 C and +0.1 V, and -73.8 dBc at fast, 125 C and -0.1 V. The row holds over the whole range.

Mismatch at tt
--------------

`make mismatch` (06:00 to 06:50 UTC, integrator 1 extracted with its first ota1, the rest
schematic) ran the stability bench with five fixed-seed mismatch samples and the start-up bench
with three at each ramp, and wrote `results/mismatch.csv`. Every loop holds: the differential
margins are 67.0 to 75.3 degrees for integrator 1 amplify, 70.1 to 71.3 reset, 84.5 to 96.5 and
86.3 to 88.1 for integrator 2, and the lowest common-mode margin (integrator 2 in reset) is 61.5 to
63.8 degrees. The output common mode settles within 0.55 us and the bias within 0.42 us.

`make thd-mismatch` (18:39 to 20:12 UTC, integrator 1 extracted) ran the tone at tt, 125 C with six
fixed-seed mismatch samples and wrote `results/thd_mismatch.csv`. THD is -70.7 to -68.3 dBc (sigma
0.9 dB) against -69.9 dBc without mismatch, and the tone gain -0.33 dB. The supply current at
125 C reads 1.78 to 1.84 mA, above the 1.8 mA that the specification sets at 27 C only.

Outputs of the noise runs left unloaded
---------------------------------------

The first noise estimate read 468 uVrms at tt, 125 C (noise bench, integrator 1 extracted,
17:52 UTC). The bench held each integrator alone, and neither output carried the capacitor of the
stage that it drives (C21 after integrator 1, C12 after integrator 2), so each OTA's noise
bandwidth was too wide. With those capacitors on the outputs, their far plates at the reset
level, the estimate is 416 uVrms (18:03 UTC).

Points of the OTA transfer sweep on another solution
----------------------------------------------------

The DC sweep of each amplifying OTA, run from -4 mV to 4 mV at the summing-node level of the step
run, had isolated points 0.4 to 0.6 V off the curve (model bench at tt, 18:02 UTC), and the model
stopped because the transfer was not monotonic. A point that runs out of DC iterations falls back
to a transient operating point, which can land on another solution of the held circuit, and the
first point of the sweep started from an operating point far from it. With mismatch the pair's
offset put most of a fixed sweep in saturation, where each point took many iterations (about
5 minutes a sample for `make spectra` under load). The transfer deck now balances each pair for
its operating point with a servo source that feeds the output back to the summing nodes, removes
the servo, and sweeps 5 mV each way from the balance, so that every point starts from its
neighbour's solution. itl2 is raised to 500 as well. With 3 mV each way the OTA at slow, 125 C
did not reach 0.6 V of differential output, so the sweep now spans 5 mV and the fit covers 0.5 V,
which holds the 0.4 V peak of a full-scale output with room to spare. A mismatch sample takes about 2 minutes, and the
noise estimate at tt is unchanged (416.3 uVrms).

Impulse too close to the solved start
-------------------------------------

The model bench's first impulse run put the pulse over the 5th input sample to save time, and the
transistors read 492.3 kHz where the response bench reads 502.0 kHz at tt. The offset of the solved
start was still settling under the pulse, and the three samples before it gave a wrong baseline.
The pulse now falls over the 11th sample, as in the response bench, with 40 cycles after it:
the response bench's own run, cut to 40 cycles, gives 502.1 kHz against 502.0 kHz for 80.

Output noise above the specification
------------------------------------

The noise estimate is 416, 397 and 441 uVrms at tt, slow and fast, all at 125 C, against the
specification's 300 uVrms (noise bench, integrator 1 extracted, from 19:26 UTC). The plan budgeted
150 uVrms for integrator 1's OTA and 120 uVrms for the integrator 2 path. At tt the shares at the
output are integrator 2's amplify phase 250 uVrms (its OTA's noise reaches the ADC directly),
integrator 1's amplify phase 187, the two reset outputs 140 each, the two reset summing nodes 125
and 136, and C11's kT/C 49 uVrms. Each OTA's sampled noise is about 2.7 times that of its input
pair alone. Grouped from the per-source lines of the noise runs' contribution files at tt, 125 C
(the per-device total lines of the kit's OSDI devices are wrong), OTA1's amplify output takes 36%
of its noise from the pair, 14% from the NMOS loads, 14% from the short PMOS bleeds, 17% from the
second stage and 13% from the nulling resistors. The pair ran at gm/Id 12 at 125 C (56 uA a side,
0.68 mS). Each sample holds the OTA's noise integrated over the closed loop's whole bandwidth, the
feedback factor times the pair's transconductance over the Miller capacitor, so the sampled noise
goes as kT over the feedback factor times the Miller capacitance, times that excess factor.

Three attempts were made on copies of both OTA schematics, each judged by the noise bench and the
stability bench at tt, 125 C with every cell from its schematic (baseline 416.4 uVrms):

#. Miller capacitors doubled in area (43.1 um squares) and nulling resistors halved (3.35 um),
   which keeps the zero: 325.4 uVrms. The amplify crossovers fell from 39 and 45 MHz to 21 and
   22 MHz, and integrator 2's step error at tt rose to -0.58% (settling bench, same copy), which
   leaves no room for the slow corner. Not adopted.
#. The first attempt with the first-stage loads at half width (CMFB-controlled loads 5.5 um, bleed
   devices 4 um), to lower their transconductance at the same current: the OTA no longer reached
   0.6 V of differential output in the DC sweep, so no estimate came out. Not adopted.
#. The first attempt with the tail, the input pair and the CMFB-controlled loads doubled (256,
   160 and 22 um), which restores the crossovers (36 and 40 MHz): 317.8 uVrms, but the
   common-mode margins fell to 35 to 43 degrees against the 55-degree rows. Not adopted.

The row stays open in signoff/pending with the design's figures. The attempts point to a lower-noise
OTA: twice the Miller capacitance and twice the first-stage current with the common-mode loop
compensated again, and integrator 1's OTA drawn anew, or larger capacitors throughout. Either
changes the plan's budgets and goes through the design review first.

Low-noise OTA
-------------

Both OTAs were drawn again for the noise row: a weak-inversion PMOS pair of 288/0.5 um a side
(2.5 mS and gm/Id 14.7 at 125 C, 138 uA a side at tt), a 260 uA tail, 4 pF Miller capacitors with
1 kohm nulling resistors, second-stage sources at L = 1 um, and no short bleed into the first-stage
outputs. The entries below record what failed on the way. Their figures come from `signoff sim` of
the named bench on a working copy with integrator 1 from its schematic, between commits 80583e5
and 15ae9a8.

Fingers wider than the model's range
------------------------------------

The first cut drew the tail as 416 um in 16 fingers of 26 um and carried 16 uA instead of 260 uA.
The kit's PSP model gives a finger wider than about 12 um a fraction of its current: at L = 0.5 um
and the same bias a single finger carries 0.48 uA/um from 2 to 12 um, 0.43 at 16 um, 0.25 at 20 um
and 0.07 at 25 um (a device sweep at tt). Every MOS finger in the OTAs is now 12 um wide or less,
and the drawn core keeps to the same limit, because each extracted finger is simulated alone.

Outputs latched high by the fixed load share
--------------------------------------------

With 80 of the 130 uA of first-stage load fixed and the short bleeds removed, the stability bench's
reset state solved with both outputs at 0.74 V, and the start from both outputs high never
recovered at the slow corner. Once Rf lifts the summing nodes the pair starves, and the fixed share
alone holds the first-stage nodes at ground. The whole first-stage load is now under the CMFB, and
a 1.36/1 um PMOS bleed of 5 uA into each first-stage node (about 1/40 of the pair's transconductance)
lifts those nodes when the CMFB has cut the loads. The forced start then recovers in 0.70 and
0.55 us at the slow corner.

Common-mode margin with the whole load controlled
-------------------------------------------------

With the whole load on a 10 uA cmc diode (14 times its current) the common-mode margins were 48.7
to 53.7 degrees at tt, with a crossover near 18 MHz: the pole at cmc, the diode's transconductance
over the gates of 56 um of load, sat near 25 MHz. The CMFB tail is now 40 uA, so the cmc diode
carries 20 uA at balance and the loads are 7.4 times it in like fingers, which doubles the pole
for the same loop gain. The margins are 68.7 to 72.9 degrees at tt and 61.7 to 71.1 degrees at
fast. At the slow corner the comparison device on the diode side keeps 0.34 V across it, against
0.12 V of saturation voltage.

Output common mode off its targets
----------------------------------

The active output common mode sat 7 mV above VOCM_A at tt and the reset level 1.5 mV below
VOCM_R. The reset tails of both CMFBs feed about 3 uA into vx, which lifted it 15 to 18 mV on the
ladder and the reset level with it, and the load-to-diode ratio carried a few percent of error
from the loads' lower drain voltage. vx is now tapped half a unit lower (3.5 units of the main
ladder) and the cmc diode trimmed to 3.78 um. The held outputs of the stability bench then sit
+0.4 and +0.6 mV off target at tt, +7.4 and +8.0 mV at slow, and -8.9 and -8.8 mV at fast (active
and reset). The spread over corners follows the difference between the loads' drain voltage (the
second stage's gate voltage) and the diode's, and stays open against the 5 mV aim.

Noise fault without effect
--------------------------

With the low-noise OTA the planted fault ota2_pair_quarter (the input pair at a quarter of its
width) moved the noise estimate only from 260.9 to 264.2 uVrms at tt, 125 C. A Miller OTA's
sampled noise goes as kT over the feedback factor times the Miller capacitance, times the excess
of the other devices over the pair, and a quarter-width pair in weak inversion loses little
transconductance and leaves that product almost unchanged. The fault stays listed as a miss. A
second fault aimed at the noise row, ota2_miller_quarter (ota2's Miller capacitors at a quarter
of their area), gives 323.3 uVrms at tt.

THD at ff, 1.08 V, 125 C
------------------------

The tone at ff, 1.08 V, 125 C gives -52.7 dBc on the schematic, against -57.5 dBc for the first
cut and the -55 dBc of the specification. At that corner the bias lines carry 1.7 times their
tt current, the output swings from 0.20 to 0.59 V around a common mode 9 mV low, and the OTA's
DC gain falls to 51 dB in the model's transfer sweep (57 dB at tt): the first-stage loads sit
within 46 mV of saturation, because the second stage's gate voltage falls with its larger
current, and the second stage compresses at the low end. The model's tone from the OTA transfer
alone gives -59.3 dBc there. Each lever trades the noise row or the common mode at fast
(schematic, ff, 1.08 V, 125 C tone; fast corner noise and stability benches):

.. list-table::
   :header-rows: 1

   * - change
     - THD (dBc)
     - noise at fast (uVrms)
     - common mode at fast (mV)
     - cm margin at fast (deg)
   * - none
     - -52.7
     - 280.1
     - -8.9
     - 61.7
   * - loads 42 um, cmc diode 5.67 um
     - -54.1
     - 282.6
     - 0.0
     - 55.1
   * - loads 35 um, cmc diode 4.73 um
     - -53.4
     - 281.6
     - -4.2
     - 57.9
   * - second stage 60 um
     - -56.6
     - 287.8
     - -19.3
     - 64.5
   * - second stage 60 um, loads 35 um
     - -58.3
     - 291.1
     - -12.3
     - 60.5
   * - second stage 80 um, loads 35 um
     - -59.9
     - not run
     - -20.4
     - 62.4
   * - second stage 80 um, loads 28/1.2 um
     - -59.7
     - 295.5
     - -23.0
     - 72.7
   * - second stage 80 um, loads 35/1.2 um
     - -61.8
     - 299.4
     - -15.6
     - 69.7
   * - second stage 50/0.5 um, loads 35 um
     - -60.8
     - 296.3
     - -14.8
     - 63.0

The loads at 35 um mirror a 4.73 um cmc diode, and at 28/1.2 um a 3.78/1.2 um one. None was
adopted: a wider second stage lowers its gate voltage and pushes the loads toward triode
at fast, which costs the noise row most of its margin and moves the common mode at fast toward
the start-up row's 20 mV window. The corner stays open in signoff/pending. The bias lines' spread
(0.56 to 1.73 times tt) sets the problem, and a bias with less temperature spread is the next
attempt. With the nulling resistors at 4.5 um (entry "Settling at the slow corner") the corner
gives -54.0 dBc on the extracted core (entry "Crossed corners of the low-noise design").

Settling at the slow corner
---------------------------

On the schematic the step error at the slow corner was -0.71% for integrator 1 and -0.52% for
integrator 2 (settling bench), inside the own rows' 1% but over the 0.2% aimed at. At ss, -40 C,
1.08 V the bias lines give 0.56 of their tt current. With 18% more second-stage current the errors
were -0.50% and -0.32%, at 160 uA more supply current than the 1.74 mA that the tone bench reads
at tt, and a 60 um second stage gave -0.44% and -0.27% with the costs of the entry above.

The clean-clone CI of commit 29ca14c, with integrator 1 extracted, then failed settle_int1 at the
slow corner with -1.13% (integrator 2 -0.83%): the drawn core's wiring lowers the amplify loop's
margin at slow to 60.6 degrees, and the two loops of the ORST chain ring. The nulling resistors
of 3.5 um put their zero too far above the second-stage pole. Longer ones add margin and
settle faster, but their thermal noise reaches the sampled outputs (settling bench at slow, noise
bench at tt and fast, integrator 1 extracted, working copies of 29ca14c with both OTAs and the
drawn core changed):

.. list-table::
   :header-rows: 1

   * - nulling resistor length (um)
     - step error at slow, integrator 1 and 2 (%)
     - noise at tt and fast, 125 C (uVrms)
   * - 3.5
     - -1.13, -0.83
     - 255.9, 274.2
   * - 4.0
     - -0.62, -0.36
     - 261.5, 280.5
   * - 4.5
     - -0.29, -0.11
     - 268.8, 288.4
   * - 5.0
     - -0.12, -0.03
     - 277.2, 297.5
   * - 5.5
     - -0.06, -0.11
     -
   * - 7.0
     - -0.36, -1.00
     -

The nulling resistors are now 4.5 um (about 1.2 kohm), which keeps the settling error at slow
within a third of the own row and the noise at fast 4% under the specification's 300 uVrms. The
0.2% aim at slow and the 270 uVrms budget at fast stay open: both want a bias whose lines spread
less over the corners, so that the slow corner keeps its crossover without a larger zero.

Extracted transistor count of the drawn core
--------------------------------------------

The drawn core with the low-noise OTA extracts to 142 transistors against the 134 of the first
core: ota1 106, cmfb1 15 and switches1 21 (`signoff extract signoff/integrator1.toml integrator1`
on commit 31d0589). Every extracted finger is simulated alone, so wide devices are drawn in few
fingers, but no finger may exceed 12 um (entry above): the input pair alone needs 48 fingers and
two dummies, and the tail 16. Mirrors keep their diodes' finger width (entry below). Single
fingers for the cmfb pair would save two and lose its interdigitation, so the count stays open.

Drawn cmfb1 tail in unlike fingers
----------------------------------

In the clean-clone CI of commit 1bcb0d3 the held output common mode of integrator 1, drawn and
extracted, sat 23.6 mV below VOCM_A at fast, against 8.9 mV for integrator 2 from its schematic
(stability bench). The drawn cmfb1 had its 40 uA tail in two 4 um fingers against the 2 um finger
of its diode, which moved the tail current, and with it the current that the cmc diode carries at
balance, at every corner; a schematic with those fingers gave the same 23.5 mV. The tail is drawn
again in four 2 um fingers like its diode, and the drawn core's held levels then match the
schematic's within 0.6 mV at every corner (+0.7, +7.8 and -9.0 mV at tt, slow and fast). The core
extracts to 142 transistors with it.

CI time
-------

The clean-clone CI of commit 31d0589 (`.ci/run` with an empty HOME, which calls `make test`) took
29.1 minutes on 8 cores. Summed over its run folders (the time from each run's command file to its
log), the runs take about 211 CPU-minutes. The same sum for the last clean-clone run of the first-cut
OTA (commit 3990673, 79.3 minutes) was 548 CPU-minutes:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU-minutes, 3990673
     - CPU-minutes, 31d0589
   * - thd
     - 7
     - 208
     - 70.4
   * - offset
     - 60
     - 172
     - 53.1
   * - startup
     - 6
     - 97
     - 35.1
   * - response
     - 3
     - 50
     - 9.3
   * - model
     - 3
     - not built
     - 18.0
   * - the four faults
     - 16
     - about 1
     - 13.0
   * - settling, forced start, noise, clockgen, stability, hold
     - 15
     - under 15
     - 11.8

The response record was cut from 80 to 40 cycles after the impulse (502.1 against 502.0 kHz at tt
on commit 9b17248, 40% less CPU time). The other records are unchanged, and every whole-filter
run of the low-noise design takes less than half of the first cut's CPU time on the same machine.
The extracted core has 142 transistors against 134, so the saving is not in the netlist's size.
The low-noise OTAs' larger phase margins may let the step control take longer steps after each
clock edge; that was not measured. Until it is, the figure is a measurement of this design, not
a property of the benches, and each landing records it again. A second clean-clone CI of the same
circuit (commit 8479380, identical figures) took 42.1 minutes and about 312 CPU-minutes: each tone
run took 14 to 16 minutes against 10 before, so the machine's speed moves the total by half, and
the 300 CPU-minute budget is not held with margin.

Output common mode with mismatch
--------------------------------

`make mismatch` on commit 31d0589 (integrator 1 extracted, three fixed-seed samples of the start-up
bench at tt) left the sampled output common mode of the third sample 23.8 mV above VOCM_A after
either supply ramp, so that sample never enters the start-up row's 20 mV window; the other two sit
+6.2 and +0.7 mV off, and the nominal run -2.2 mV. The first-cut OTA met the same runs. With the
whole first-stage load under the CMFB, any mismatch between the tail current and the load
current must be taken up by the comparison pair, and the loop's DC gain against such a current
is only about 0.6 mS at the output. The tail is set by a 7.4/0.26 um diode in weak inversion,
where a threshold mismatch of a few millivolts moves the 260 uA tail by several percent. Larger
mirror diodes, or a comparison pair with more transconductance, are the next attempts. The
stability rows with mismatch all hold (72.9 to 96.1 degrees over five samples).

Crossed corners of the low-noise design
---------------------------------------

`make crossed` on commit 31d0589 (clock generator and tone at each corner's own temperature,
integrator 1 extracted, results/crossed.csv) gives every clock row within its limits at every
corner (gap 1.01 to 2.19 ns, sample lead 0.76 to 1.65 ns, cinj fall 0.75 to 1.68 ns). THD:

.. list-table::
   :header-rows: 1

   * - corner
     - THD (dBc)
     - first-cut OTA (dBc)
   * - ss, 1.08 V, 125 C, wcs
     - -66.7
     - -65.2
   * - ff, 1.08 V, 125 C, bcs
     - -54.0
     - -57.5
   * - sf, 1.08 V, -40 C
     - -76.5
     - -73.4
   * - sf, 1.08 V, 125 C
     - -59.1
     - -62.2
   * - sf, 1.32 V, -40 C
     - -86.0
     - -87.5
   * - sf, 1.32 V, 125 C
     - -72.9
     - -76.3
   * - fs, 1.08 V, -40 C
     - -83.5
     - -81.3
   * - fs, 1.08 V, 125 C
     - -60.1
     - -61.4
   * - fs, 1.32 V, -40 C
     - -87.0
     - -87.4
   * - fs, 1.32 V, 125 C
     - -73.4
     - -76.2
   * - ss, 1.08 V, -40 C, bcs
     - -72.5
     - -71.5
   * - ff, 1.32 V, 125 C, wcs
     - -75.2
     - -76.6

The tone at ff, 1.08 V, 125 C misses the specification's -55 dBc by 1 dB on the extracted core
(entry "THD at ff, 1.08 V, 125 C"), and sf and fs at 1.08 V, 125 C keep only 4.1 and 5.1 dB. The
hot corners at 1.08 V are where the bias lines' spread leaves the first-stage loads least
headroom. The supply current passes 1.8 mA at the hot corners with fast devices or 1.32 V (2.12
to 2.53 mA); the specification gives that row at 1.2 V and 27 C alone.

Attempts on the plan's open aims
--------------------------------

Besides the entries above, these runs were made against the plan's aims that stay open (schematic,
nulling resistors 3.5 um, working copies of 15ae9a8; the OTA gain is gm over the summed output
conductances of each stage at the stability bench's operating point, the common mode is the held
amplify-phase output of that bench):

.. list-table::
   :header-rows: 1

   * - change
     - OTA gain at tt and fast (dB)
     - common mode at slow and fast (mV)
     - cm margin at fast (deg)
   * - none (cmc diode 3.78 um)
     - 58.6, 54.8
     - +7.4, -8.9
     - 61.7
   * - cmfb comparison pair 16 um, cmc diode 3.7 um (+12.3 and +0.5 mV without the wider pair)
     - not taken
     - +11.8, +3.9
     - 56.8
   * - loads 42 um, cmc diode 5.67 um
     - not taken
     - not taken, 0.0
     - 55.1
   * - second stage 60 um, loads 35 um
     - 58.4, 53.6
     - not taken, -12.3
     - 60.5
   * - second stage 60 um
     - 58.9, 51.7
     - +5.5, -19.3
     - 64.5
   * - second stage 80 um, loads 28/1.2 um
     - 58.0, 50.4
     - not taken, -23.0
     - 72.7
   * - second stage 50/0.5 um, loads 35 um
     - 57.4, 51.6
     - not taken, -14.8
     - 63.0

No change raised the OTA gain toward 60 dB: at fast the first-stage loads sit near triode, and
every lever that lowers their saturation voltage or the second stage's lowers the first stage's
output level with it. The common mode at fast came within 5 mV only with wider loads, which cost
the common-mode margin its room for extraction. The supply current (1.74 mA against the plan's
1.65 mA) had no attempt: the second-stage current is what the slow corner's settling needs.

Benches that did not load or clock a block as the filter does
--------------------------------------------------------------

Four benches judged a block under other conditions than the filter gives it:

* The clock generator bench loaded each phase with one cap_cmim square: sample saw 148 fF, where in
  the filter it drives its 30 fF wire estimate and the two 2 um sampling switches of the ADC
  loads, about 40 fF. The bench now drives the whole filter at a quiet input, with the 1 kohm
  sources, the ADC loads and integrator 1 extracted, so that each phase sees its own switch gates,
  injection capacitors, wire estimates and drawn wiring. The first run read a 51 ns edge: cinj's
  rise dips back below 0.9 VDD for a few picoseconds as phi1e switches the summing nodes that it
  couples into, and the fall measurement started there. Each edge is now measured from 1 ns before
  its own mid-rail crossing. The clock generator's own supply current is no longer printed, because
  it shares the filter's supply. The run takes at most 100 ps steps between edges; 20 ps steps give
  the same figures within 3 ps at slow. Every clock row still holds at every corner (table below,
  clock generator bench, schematic clock generator, integrator 1 extracted).
* The start-up bench drove clockgen with a clock at the full VDD from t = 0 while the supply still
  ramped, so the generator's inputs sat above its own supply for the whole ramp. The clock and the
  ADC's clear are now unit pulses scaled by v(vdd), as from stages on the same supply. Every
  start-up figure moved by less than 1.2 ns (with the tolerance and record changes of the next
  entry).
* The stability bench held the summing nodes of each amplifying integrator at one level through
  10 H ties. With no differential DC path, a mismatched OTA's held outputs railed: with three
  fixed-seed samples at tt the held outp of integrator 1 sat at 0.294, 0.142 and 0.245 V against its
  active 0.450 V, and integrator 2's at 0.472, 0.162 and 0.645 V. Each tie is now set 0.32 VDD plus
  half the differential output of its CI partner (sum_p with outn), a DC servo that the loop cannot
  see above 100 kHz. With the same samples the phase margins move by at most 0.6 degrees (int1_amplify 77.3, 76.4, 76.2 against 77.3,
  76.9, 76.2 degrees). The bench prints each held level against its phase's target (output
  common mode 0.375 VDD amplifying and 0.32 VDD resetting, summing common mode 0.32 VDD), and the
  own row held_levels holds the largest shift to 20 mV: 0.9, 8.4 and 9.0 mV at tt, slow and fast
  without mismatch. With the five fixed-seed samples of `make mismatch` (commit a264a9e) the held
  differential outputs stay within 1.1 mV of zero, but the output common mode shifts by up to
  24.8 mV, outside 20 mV in three samples: the CMFB's DC gain against mirror mismatch that start-up
  with mismatch shows (entry "Output common mode with mismatch").
* The bias bench (benches/blocks/bias.sp) loaded the bias lines with four 4/1 um diodes and was in
  no configuration. It is removed: the start-up bench covers the bias core's start-up in the
  filter, and the bias lines are judged by the rows of the blocks that they feed.

.. list-table:: Clock rows before and after (clock generator bench, ns, tt / slow / fast)
   :header-rows: 1

   * - row
     - cap_cmim loads
     - filter as load
   * - clock_gap
     - 1.34 / 1.66 / 1.28
     - 1.30 / 1.59 / 1.26
   * - clock_early1
     - 0.99 / 1.08 / 1.04
     - 1.06 / 1.18 / 1.09
   * - clock_early2
     - 0.99 / 1.08 / 1.04
     - 0.98 / 1.08 / 1.03
   * - clock_cinj_fall
     - 1.03 / 1.31 / 1.01
     - 1.03 / 1.31 / 1.00
   * - clock_sample_lead
     - 1.04 / 1.16 / 1.07
     - 1.07 / 1.20 / 1.10

The "before" column is the clean-clone CI of commit 8479380; the "after" column is `signoff sim
-j 8 signoff/hokfilt.toml` over every bench and corner on commit 7de5cde with these bench changes.

CPU time of the sign-off run (R5, R18)
--------------------------------------

The clean-clone CI of commit 8479380 took 42.1 minutes and about 312 CPU-minutes, against the
plan's 45 minutes and 300 CPU-minutes. Runs with a changed tolerance were judged by every figure of
every corner against that CI, one `signoff sim -j 8 signoff/hokfilt.toml` over all benches and
corners on commit 7de5cde with the changes of the entry above (integrator 1 extracted). These
attempts were made:

1. **Each input pin loaded with 200 fF** (the driving stage's output, its pad and its wire) in
   every whole-filter bench, and **reltol 1e-3** in place of 1e-4. The start-up runs, which had
   stopped with 'timestep too small' at inp at this tolerance, ran through, and the 200 fF moved
   no figure at 1e-4 by more than 0.004 kHz (response bench). But two of the seven tone runs
   (tt at 27 C, slow at 125 C) still stopped with 'timestep too small' at inp, a few nanoseconds
   after a clock edge near the tone's peaks, and the -3 dB frequency at slow fell from 497.3 to
   494.1 kHz, with the step error of integrator 1 at slow moving from -0.34 to -0.46%. Against
   the same response run at reltol 5e-5 (497.8 kHz) the 1e-4 figure is 0.45 kHz off and the
   1e-3 one 3.7 kHz. Not kept as is.
2. **reltol 5e-4.** The -3 dB frequency at slow is 495.1 kHz and the step error -0.42%, so the
   response and model runs stay at 1e-4. Two of the seven tone runs (fast at -40 C and at 125 C)
   again stopped at inp. Tried on the run at fast, 125 C, that stopped at 2.205 us: rshunt 1e12,
   abstol 1e-11 and itl4 50 stop at the same instant; vntol 1e-5 or 1 pF on each pin run through.
   Both were then run at all seven tone points at 5e-4: with vntol 1e-5 the run at tt, 125 C
   stopped at inp, and with 1 pF on each pin the runs at tt, 27 C and slow, 125 C did. The tone
   runs stay at 1e-4, where no run has stopped. The offset runs at 5e-4
   give sigmas of 1.265, 1.526 and 1.154 mV at tt, slow and fast against 1.264, 1.490 and 1.155
   (no sample moved by more than 0.18 mV, 4.5% of the row's limit), at 38% less CPU time; the
   start-up and forced-start figures move by less than 1.2 ns. Those three benches keep 5e-4.
   The tone at slow, 125 C gives -66.68 dBc at 1e-4, -67.68 at 5e-4 and -67.04 at 5e-5.
3. **Records no longer than their figures need.** The start-up runs end 4 us after the supply
   reaches 1.08 V, a third longer than the rows' 3 us (was 6 us after the ramp's end); a run whose
   common mode has not settled by then fails, as before. The offset fit from fewer samples does not
   agree within 0.01 mV: with 8, 9 and 10 samples in place of 11 the settled values move by up to
   0.26, 0.14 and 0.09 mV (60 runs at reltol 1e-3), so the 1.45 us record stays.
4. **No bench repeats another's run.** The settling bench was the model's step run with fewer
   saved nodes and gave the same figures to every digit; it is removed, and the own rows
   settle_int1 and settle_int2 take model.int1_step_error_pct and model.int2_step_error_pct. The
   model's impulse run repeats the response bench's. It stays, because the model_f3db row compares
   the model with the transistors' impulse response at the same corner, and benches share no
   results.
5. **Scheduling.** signoff starts the runs in the order of the rows, the locked ones first, at most
   as many at once as it is given cores; the locked file fixes that order, so the long tone run of
   the supply row starts after the offset runs.

The clean-clone CI of commit a264a9e (`.ci/run` with an empty HOME) passed in 2449 s (40.8
minutes) and about 260 CPU-minutes, on a machine as slow as that of commit 8479380 (each tone run
took 14.8 to 17.3 minutes against 13.5 to 16.1 there and about 10 in the run of commit 31d0589):

.. list-table:: CPU-minutes summed over the run folders of each clean-clone CI
   :header-rows: 1

   * - bench
     - runs
     - 8479380
     - a264a9e
   * - thd (reltol 1e-4 in both)
     - 7
     - 104.1
     - 109.1
   * - offset (reltol 5e-4)
     - 60
     - 80.4
     - 60.8
   * - startup (reltol 5e-4, record 4 us after 1.08 V)
     - 6
     - 56.7
     - 23.5
   * - model
     - 3
     - 27.6
     - 23.3
   * - response
     - 3
     - 13.4
     - 14.1
   * - settling (removed)
     - 3
     - 5.5
     - 0
   * - noise
     - 3
     - 3.3
     - 4.6
   * - forced_start (reltol 5e-4)
     - 1
     - 3.1
     - 2.0
   * - clockgen (the filter as load)
     - 3
     - 2.1
     - 1.6
   * - stability
     - 3
     - 1.7
     - 1.5
   * - the four faults
     - 16
     - 13.8
     - 19.7
   * - total
     - 110, 107
     - 311.8
     - 260.2

The faults and the noise bench took 40% more time than in the run of 8479380 with unchanged
benches (the clock fault aside), so the saving on the same machine is larger than the totals show.
Of the 40.8 minutes, the supply row's tone run at tt, 27 C ran alone for the last nine minutes of
the specification rows, because signoff starts it after the 60 offset runs. Every figure moved by
less than a tenth of its margin to its limit, except the clock rows, whose load changed (entry
above):

.. list-table:: Figures before (clean-clone CI of commit 8479380) and after (clean-clone CI of commit a264a9e)
   :header-rows: 1

   * - row
     - points
     - before
     - after
     - largest move
     - a tenth of the margin
   * - f3db
     - tt, slow, fast
     - 500.8, 497.3, 500.1
     - 500.8, 497.3, 500.1
     - 0.004
     - 2.73
   * - thd
     - tt, slow, fast at -40 and 125 C
     - -85.3, -67.17, -67.15, -66.68, -84.79, -68.68
     - -85.33, -67.17, -67.17, -66.73, -84.79, -68.68
     - 0.0509
     - 1.17
   * - offset
     - tt, slow, fast (sigma)
     - 1.264, 1.49, 1.155
     - 1.265, 1.526, 1.154
     - 0.0366
     - 0.251
   * - noise
     - tt, slow, fast at 125 C
     - 268.9, 254.4, 288.5
     - 268.9, 254.4, 288.5
     - 0
     - 1.15
   * - pm_int1_amplify
     - tt, slow, fast
     - 76.6, 68.65, 74.61
     - 76.6, 68.65, 74.61
     - 0.0001
     - 1.37
   * - pm_int1_reset
     - tt, slow, fast
     - 75.42, 79.42, 70.19
     - 75.42, 79.42, 70.19
     - 0
     - 1.52
   * - pm_int2_amplify
     - tt, slow, fast
     - 95.59, 96.03, 90.62
     - 95.59, 96.03, 90.62
     - 0.0001
     - 3.56
   * - pm_int2_reset
     - tt, slow, fast
     - 94.2, 98.97, 87.51
     - 94.2, 98.97, 87.51
     - 0
     - 3.25
   * - cm_pm_int1_amplify
     - tt, slow, fast
     - 75.66, 80.95, 68.49
     - 75.66, 80.95, 68.49
     - 0
     - 1.35
   * - cm_pm_int1_reset
     - tt, slow, fast
     - 72.93, 76.96, 65.59
     - 72.93, 76.96, 65.59
     - 0
     - 1.06
   * - cm_pm_int2_amplify
     - tt, slow, fast
     - 76.27, 80.34, 69.27
     - 76.27, 80.34, 69.27
     - 0
     - 1.43
   * - cm_pm_int2_reset
     - tt, slow, fast
     - 73.54, 77.68, 66.12
     - 73.54, 77.68, 66.12
     - 0
     - 1.11
   * - startup_cm
     - tt, slow, fast at 1 and 10 us
     - 0.2506, 0.7507, 0.1509, 0, 0.3324, 1.769
     - 0.2506, 0.7507, 0.1509, 0, 0.3324, 1.769
     - 3e-06
     - 0.123
   * - supply_current
     - tt
     - 1.74
     - 1.74
     - 3e-05
     - 0.00602
   * - model_f3db
     - tt, slow, fast
     - -0.5721, 0.182, -0.5932
     - -0.5746, 0.1893, -0.597
     - 0.00736
     - 0.282
   * - function_tt
     - tt
     - -0.3422
     - -0.3422
     - 3.6e-05
     - 0.0158
   * - function
     - tt, slow, fast
     - -0.2992, -0.2409, -0.3669
     - -0.2993, -0.2403, -0.367
     - 0.000575
     - 0.0633
   * - startup_bias
     - tt, slow, fast at 1 and 10 us
     - 0.4031, 0, 0.3391, 0, 0.2721, 0
     - 0.4031, 0, 0.338, 0, 0.2716, 0
     - 0.00113
     - 0.26
   * - thd_stretch
     - tt
     - -81.67
     - -81.68
     - 0.0032
     - 1.67
   * - sndr_stretch
     - tt, slow, fast
     - 61.47, 62.95, 59.7
     - 61.47, 62.95, 59.7
     - 0.0002
     - stretch, missed
   * - clock_gap
     - tt, slow, fast
     - 1.342, 1.664, 1.284
     - 1.301, 1.586, 1.262
     - 0.0779
     - 0.0584
   * - clock_early1
     - tt, slow, fast
     - 0.9948, 1.085, 1.042
     - 1.057, 1.183, 1.092
     - 0.0984
     - 0.0495
   * - clock_early2
     - tt, slow, fast
     - 0.9925, 1.081, 1.04
     - 0.9846, 1.077, 1.028
     - 0.0123
     - 0.0493
   * - clock_cinj_fall
     - tt, slow, fast
     - 1.033, 1.307, 1.01
     - 1.032, 1.307, 1.003
     - 0.0067
     - 0.051
   * - clock_sample_lead
     - tt, slow, fast
     - 1.043, 1.163, 1.071
     - 1.073, 1.199, 1.101
     - 0.0353
     - 0.0543
   * - settle_int1
     - tt, slow, fast
     - 0.008703, -0.3372, -0.002589
     - 0.009, -0.3374, -0.002496
     - 0.000296
     - 0.0663
   * - settle_int2
     - tt, slow, fast
     - 0.007166, -0.136, -0.002104
     - 0.007609, -0.134, -0.002096
     - 0.00199
     - 0.0864
   * - hold_int1
     - fast at 1.08 and 1.32 V
     - 0.00412, 0.0009
     - 0.00412, 0.0009
     - 0
     - 0.00259
   * - hold_int2
     - fast at 1.08 and 1.32 V
     - 0.01927, 0.0042
     - 0.01927, 0.0042
     - 0
     - 0.00107
   * - recover_int1
     - slow
     - 0.6021
     - 0.6021
     - 1.9e-05
     - 0.24
   * - recover_int2
     - slow
     - 0.5509
     - 0.5509
     - 6e-06
     - 0.245

A second clean-clone CI, of commit 2814a56 (the same code, with docs and results files), passed in
1966 s (32.8 minutes) and about 200 CPU-minutes (thd 83.5, offset 38.4, model 24.0, startup 17.9,
response 11.3, the four faults 16.9, the rest 7.7), with every figure equal to that of a264a9e.
The 300 CPU-minute and 45-minute budgets are met in both runs. The specification's 30-minute aim is
met only on the faster machine of commit 31d0589. The stops at inp come from the kit's rppd model: in a copy of the input_reset
netlist with its four rppd resistors replaced by plain 1 kohm resistors, the tone run at fast,
125 C and reltol 5e-4 runs past the instant where it stops with the rppd resistors (`signoff sim`
of a tone deck cut at 2.21 us, commit a264a9e). The rppd resistors stay, as the specification asks
for the kit's resistors; a tolerance or model setting under which the rppd at the input pin
converges is the next attempt.

Longer runs of the low-noise design
-----------------------------------

These ran on commit a264a9e in a clean clone, integrator 1 extracted, and their results files
name it:

* `make mismatch`: every stability row holds with five fixed-seed samples (pm_int1_amplify 76.2
  to 77.3 degrees, cm_pm_int2_reset 73.3 to 74.6); held_levels_mismatch is missed in three of five
  samples (up to 24.8 mV, all of it output common mode), and the third start-up sample again never
  brings its output common mode within 20 mV (entry "Output common mode with mismatch").
* `make incm`: THD -81.7 and -81.6 dBc at tt with the input common mode 0.1 V high and low, -74.2
  dBc at slow, -40 C (high) and -68.8 dBc at fast, 125 C (low). The supply_current figure that the
  file also shows at those points is not the row, which is set at 1.2 V and 27 C alone.
* `make thd-mismatch`: THD at tt, 125 C is -69.9 to -64.6 dBc over six samples (sigma 2.0 dB)
  against -67.2 dBc without mismatch; the tone gain stays within -0.377 to -0.371 dB.
* The clock generator bench at the twelve crossed corners of sweeps/crossed.toml, with the filter
  as its load (`signoff sim sweeps/crossed.toml clockgen --corner NAME --at temp=T` for each):
  gap 0.97 to 2.11 ns, early phases 0.71 to 1.68 ns, cinj fall 0.75 to 1.69 ns and strobe lead
  0.78 to 1.69 ns, every clock row met (fs, 1.32 V, -40 C and ss, 1.08 V, 125 C at the ends).
  `make crossed` itself, which also reruns the tone, was not rerun.
* `make spectra`: the model's long spectrum at tt with 100 fixed-seed mismatch draws of the OTA
  transfers and noise (no settling errors or reset residues) gives an SNDR of 60.98 to 61.67 dB
  (sigma 0.15 dB), a THD without noise of -91.0 to -87.4 dBc and an output noise estimate of 238.7
  to 246.6 uVrms at 27 C. It took about 50 minutes with six draws at a time.

