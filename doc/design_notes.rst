Design notes
============

Each entry records a design failure met while building hokfilt: what failed, its cause, its fix
and the run or commit that shows it. Figures come from ngspice with the kit's models through
`signoff sim` or `signoff run`, on the schematics until integrator 1 was drawn and with integrator
1 extracted after that, as each entry says. Entries are in the order met, so a later entry can
change a figure of an earlier one; tables of runs are in results/.

Floating resistor bodies
------------------------

The operating point of every bench with rppd resistors failed, because the rppd symbol writes its
body as a net local to each subcircuit that nothing drove. Every rppd body is tied to the cell's
vss (commit 33c9dc2).

Operating point of the amplifying summing nodes
-----------------------------------------------

The summing nodes of an amplifying OTA have no DC path, and a 1e12 ohm bench tie lost against the
pair's gate leakage and the off reset switches (the pair sat 76 mV high at tt). The stability bench
ties each such node through 10 H to its level, a DC short that the loop cannot see above 100 kHz,
and sets rshunt to 1e12 ohm for the floating CI plates (commit 61c3d71).

OTA DC gain
-----------

The first OTA gave 47 dB: its second-stage driver at L = 0.26 um had an Early voltage near 2 V and
the 36 kohm CMFB sense resistors loaded the output. Loads at L = 3 um and 72 kohm sense resistors
brought it to about 57 dB at tt (commit 33c9dc2). The gain stays under the plan's 60 dB (signoff
pending, ota_dc_gain_60db).

Common-mode phase margin after the long loads
---------------------------------------------

With the first-stage loads at L = 3 um the pole at cmc dropped into the common-mode loop and its
margin fell to 58 degrees at tt. Narrower cmc diode and loads at the same ratios moved the pole up
(commit 33c9dc2).

Integrator 1 amplify margin
---------------------------

A 1 kohm nulling resistor gave integrator 1's amplify loop 61 degrees at tt; 1.8 kohm put the
left-half-plane zero near the output pole (commit 33c9dc2). The low-noise and present OTAs set the
resistor for settling and noise instead (entries below).

Rf switch resistance
--------------------

A 12/0.13 um Rf switch was over 15% of the 1 kohm branch at the slow corner. It became 16 um, and
32 um with the raised reset level (entry "Switches for the raised reset level").

Wide single-finger devices
--------------------------

A 48 um PMOS drawn as one finger carries 40% of the current of the same width in eight fingers in
the kit's model, so the first cinj driver rose in 0.46 ns. Clock generator devices are drawn in
fingers of 4 um or less (commit 33c9dc2).

Clock generator operating point at the slow corner
--------------------------------------------------

Gmin and source stepping failed at the slow corner with the early-delay stages at L = 1.05 um,
although the DC solution is unique (clk low forces phase 2). The clock generator bench sets a
.nodeset on its six outputs in their phase-2 state (commit 4f2da35).

Bias start-up released too early
--------------------------------

A start-up sense device twice the width of the core diode let go at about 0.1 uA of core current,
and the core crawled to its value for a microsecond; at an eighth of the diode the kick never let
go. The sense device was set to release at a third of the core current (commit 33c9dc2), and the
present bias keeps that rule (entry "Bias core in moderate inversion").

Active output common mode 17 mV high
------------------------------------

In reset each CMFB tail returned about 0.8 uA into vx, which sits on 11.5 kohm of ladder, and lifted
vx and vrefcm by about 10 mV. vrefcm has a ladder of its own (commit 33c9dc2).

Both outputs latched high on a slow supply ramp
-----------------------------------------------

With a 10 us ramp at tt both integrators came up with their outputs near vdd: Rf pulled the summing
nodes up, the pair starved, and the fixed share of the first-stage load held the first-stage nodes
low. A PMOS bleed into each first-stage node, larger than the fixed share, now lifts those nodes when
the CMFB cuts the loads (commit 33c9dc2).

Common-mode margin after the bleed
----------------------------------

Doubling the controlled load to carry the bleed halved the common-mode margin, because the loop gain
follows the controlled current and the wider loads doubled the capacitance on cmc. Loads and cmc
diodes at L = 1.5 um instead of 3 um restored 71 to 77 degrees at tt (commit 33c9dc2).

Operating point of the whole filter
-----------------------------------

An op of the whole filter fails at every corner, because the summing nodes of the integrator active
at t = 0 have no DC path. The benches with a solved start set .ic on the floating nodes and on
integrator 2's outputs, whose offset otherwise railed them during the operating point
(commit 33c9dc2).

Timestep too small at 125 C
---------------------------

The tone bench at tt, 125 C stopped with 'timestep too small' under trapezoidal integration, and the
response bench at fast under trapezoidal integration with xmu 0.4. Every transient bench uses gear
integration (commit cc85cde). The later stops at looser tolerances had another cause (entry
"Injection latch").

Common mode lost at the fast corner
-----------------------------------

At ff, 1.32 V, 125 C the 1/1.5 um cmc diode needed 0.65 V, the CMFB pair's cmc side ran out of
headroom, and the active common mode sat at 0.18 V. A 2 um diode and wider loads lowered cmc to
0.49 V (commit 023a72a).

Common mode spread by unlike fingers
------------------------------------

Mirrors that paired unlike finger widths changed their ratio with the corner through the kit's
narrow-width effect (a 5:1 load mirror read 6.4 at slow and 5.2 at fast), and the active common mode
moved by 39 mV over the corners. Every mirror pairs equal fingers (commit 023a72a).

S1 hold leakage and the floating CI plate
-----------------------------------------

With the reset level at 0.25 VDD the floating CI2 plate reached -0.09 V at full scale, S1 conducted
in subthreshold with its drain junction forward biased at 125 C, and one hold lost 0.32% of the CI2
charge; two S1 devices in series still lost 0.12%. The reset level is now 0.32 VDD, which puts the
plate's low end near +0.06 V at 1.08 V (commit f64a324). The hold bench gives the rows hold_int1 and
hold_int2.

Switches for the raised reset level
-----------------------------------

At 0.346 V on its source a 1/0.13 um NMOS has 5.0 kohm at ss, -40 C. The Rf switches went from 16
to 32 um, the Rin switch from 4 to 12 um, and S1 from 1 to 2 um (commit f64a324).

ADC strobe on the edge that opens integrator 1's reset network
--------------------------------------------------------------

sample fell only 20 to 40 ps before phi2e, and the common-mode kick of OTA1 left without feedback
reached the output through C21 while the ADC still sampled: THD was -54.5 dBc at ss, 1.08 V, 125 C.
The strobe now falls about 1 ns ahead of phi2e, from an enable taken three gap stages ahead of
phase 2 (commit f64a324). The clock_sample_lead row holds it.

Cinj1 at 2.2 units
------------------

caps1 still carried 2.5 units of Cinj1, which lifted VG1 by about 25 mV. Cinj1 is two 1.1-unit
squares a side at the centre of the common-centroid array (commit 4000f50).

Settling figure normalised to the wrong quantity
------------------------------------------------

The settling check compared each integrator's change from one sample to the next with the same
change at 2.5 MHz. Both OTAs settle the whole sample from the reset level, so the error belongs
against the sample; against the one-cycle change integrator 2 read -7.2% short. The figure is the
error at the settled run's largest sample (commit 61c3d71).

Wire loads of the drawn core
----------------------------

The schematic carried 40 fF on each integrator 1 output and a few fF on the summing and hold nodes;
the extracted core has about 370, 145 and 215 fF, most of it inside caps1, where the interleaved CI1
units couple the two sides. Integrator 2 carries the extracted figures scaled by its array
(commit 2331715).

Loop bench with ideal surroundings
----------------------------------

The first loop bench of integrator 1 held C21's far plate on an ideal source, so C21 loaded OTA1
with its full 1.5 pF up to the crossover and read 54.8 degrees at slow. The bench drives
integrator 1 with the real integrator 2, bias and cmref (commit 7f76441).

Magic and the kit's generators
------------------------------

A second `gds write` in one Magic session left pSD off the rppd cells; the generator's guard ring
comes too close to a gate contacted on one side (pSD.j); from L = 0.5 um its Metal2 gate bar comes
within 0.15 um of narrow stripes (M2.b); and Magic writes no EXTBlock over rppd. The script writes
two GDS files from Magic and copies the rest with KLayout, sets set_y_to_guard, draws such devices
without the gate via, and adds EXTBlock after writing (commit e04d3f0).

Extracted core too slow to simulate
-----------------------------------

The extracted netlist has one transistor per drawn finger, so the first drawn core had 203
transistors against 33 in its schematic and the tone bench ran past 30 minutes. Fewer, wider
fingers brought it to 134 (commit 38cb88f). Looser transient tolerances stopped runs at the input
node and were reverted (commit 632b83c); the cause was the injection latch (entry "Injection
latch").

Offset and tone records longer than their figures need
------------------------------------------------------

The offset's mean of the last samples still held 0.5% of the biquad's overshoot. The figure is the
settled value of the biquad's recursion fitted to samples 4 to 14, which needs a 1.45 us record
(commit fac92b1). A shorter tone record was tried and returned to the specification's 128 samples
after 32 settling cycles (commit 3990673).

DC gain of the extracted core
-----------------------------

At tt the response bench gave -0.06 dB on the schematic and -0.23 dB with the first extracted core.
The summing-node couplings are equal on both sides and do not explain it; the cause was not found.
The function row is met (commit 003adf9).

Outputs of the noise runs left unloaded
---------------------------------------

The first noise estimate held each integrator alone with no capacitor of its next stage on its
outputs, which widened each OTA's noise bandwidth (468 against 416 uVrms at tt, 125 C). Each held
output carries C21 or C12 (commit 8873a64).

Points of the OTA transfer sweep on another solution
----------------------------------------------------

DC points that run out of iterations fall back to a transient operating point, which landed some
sweep points 0.5 V off the curve. The transfer deck balances each pair with a servo for its first
point and sweeps outward from it, with itl2 at 500 (commit 8873a64).

Impulse too close to the solved start
-------------------------------------

The model's first impulse sat over the 5th input sample while the solved start still settled, and
read 492.3 kHz against 502.0. The pulse falls over the 11th sample (commit 8873a64).

Output noise above the specification
------------------------------------

The first-cut OTA gave 416 to 441 uVrms at 125 C against 300: each OTA's sampled noise was 2.7 times
its pair's, from the loads, short bleeds, second stage and nulling resistor. Three attempts on that
OTA (twice the Miller capacitance; half-width loads; the tail, pair and loads doubled) each broke
settling, the transfer or the common-mode margin (commit 8873a64). The low-noise OTA followed.

Low-noise OTA
-------------

Both OTAs became a weak-inversion PMOS pair of 288/0.5 um a side on a 260 uA tail with 4 pF Miller
capacitors (commit 2331715). Three failures on the way:

* Fingers wider than about 12 um carry a fraction of their current in the kit's model (0.07 uA/um
  at 25 um against 0.48 at 12 um); the first tail of 26 um fingers carried 16 uA. Every finger is
  12 um or less.
* With 80 of the 130 uA of first-stage load fixed, the held reset state solved with both outputs at
  0.74 V. The whole first-stage load is under the CMFB, with a 5 uA bleed.
* With the whole load on a 10 uA cmc diode the cmc pole sat near 25 MHz and the common-mode margin
  at 49 to 54 degrees. A 40 uA CMFB tail doubled the pole.

Noise fault without effect
--------------------------

A Miller OTA's sampled noise goes as kT over the feedback factor and the Miller capacitance, times
the excess of the other devices, so the planted fault with the input pair at a quarter of its width
barely moves the noise row. It stays a listed miss, and the Miller capacitors at a quarter of their
area are the fault aimed at the noise row (commit a2efa4a). With the present OTA the pair fault
reads 268.6 against 266.3 uVrms at tt, 125 C (noise bench on a patched copy, schematic, commit
5278375).

Drawn cmfb1 tail in unlike fingers
----------------------------------

The drawn cmfb1 had its tail in 4 um fingers against a 2 um diode, and the extracted core's held
common mode sat 23.6 mV below target at fast against 8.9 mV on the schematic. The tail was drawn in
fingers like its diode (commit 31d0589).

Benches that did not load or clock a block as the filter does
--------------------------------------------------------------

The clock bench loaded each phase with one cap_cmim square; the start-up bench clocked the ramping
filter at the full supply; the stability bench's single-level ties let a mismatched OTA rail its held
outputs. The clock bench drives the whole filter, the start-up clock follows the supply, and each
summing-node tie is a DC servo at the reset level plus half the far output's differential (commit
a264a9e).

Bias and common mode over corners
---------------------------------

The low-noise design met its three locked corners but gave -54.0 dBc at ff, 1.08 V, 125 C, and
its held output common mode sat up to 24.8 mV off with mismatch (commit a264a9e). Both came from
the bias: a beta-multiplier core near moderate inversion (59.5 mV across its resistor) whose lines
spread 0.56 to 1.73 over corners through 26:1 mirrors at L = 0.26 um, and a CMFB that balanced two
unrelated mirror chains. The entries below record what failed while the bias, the OTA and the CMFB
were built again (commit 5278375). Unless an entry names another run, its figures come from
`signoff sim signoff/hokfilt.toml BENCH --corner C --schematic` on working copies of that commit.

Bias core in moderate inversion
-------------------------------

The new core runs 16 fingers of 10/1 um against 4 at about 0.6 uA a finger, 40.6 mV across its
16.5 kohm rppd at tt. Its first cut, with the K = 1 side diode-connected, read a pair gm of 0.99 of
typical at fast where the resistor alone predicts 1.09: at ff, 125 C the pair's VGS is 40 to 55 mV,
so the diode had less than 2 kT/q of drain voltage and left saturation. A follower (MN5) now sets
the pair's gates one VGS below the drains of 1:4 cascodes, and the bias bench reads 1.136 at fast.
On a 1 us ramp the pull-up's gate coupled nrel to vdd and left the start-up latch disarmed; MOS
capacitors on nrel and nst make it power up armed. A MOS capacitor drawn with the node on its drain
instead of its gate leaked 97 nA at ff, 125 C and moved the core current by 2%.

CTAT share of the constant line
-------------------------------

The plan's 56% CTAT share assumed a VGS that falls 0.27% a kelvin; the weak-inversion VGS of MN13
falls 0.36%. Split into its measured parts, 56% would put ss, 1.08 V, -40 C with bcs passives near
1.24 of typical and ff, 1.32 V, 125 C with wcs passives near 0.81 (estimates from the parts, not
runs). With 42% the bias bench reads 0.917 to 1.147 at the four locked and twelve crossed corners.
The pair's gm is lowest at ss, 1.08 V, 125 C with wcs passives (0.869 of typical, against 0.85):
the wcs resistor and its drift alone give 0.892, and the core voltage follows the kit's
subthreshold slope factor over process.

Injection latch
---------------

Whole-filter runs at reltol 5e-4 or 1e-3 stopped with 'timestep too small' at inp. The stops sat
on clockgen's cross-coupled injection latch: its set and clear never overlapped (0.36 ns apart at
the tightest of 16 corners), but its regenerative flip sent Newton to NaN whenever a long step
landed on it, and the kit's PSP loaded as OSDI does no voltage limiting. cinj is now gap1_2 OR
(clk low AND clear low), two NOR gates with no feedback, and every clock row holds at the 16
corners. At reltol 1e-3 the old latch stopped the tone at fast_low, 125 C; the new gates ran it
through. The tone still stays at reltol 1e-4: at 1e-3 THD moved by up to 5.8 dB (slow, -40 C,
-73.4 against -67.6 dBc; results/tone_reltol.csv, commit 5278375).

Common mode with mismatch and over corners
------------------------------------------

With the CMFB tail on the OTA's tail gate and every mirror in like fingers, the held output common
mode of 20 fixed-seed samples at tt still had a sigma of 3.6 to 6.7 mV (stability bench,
`--samples 20`): the cmc diode against the loads and the compare pair's diode loads each moved it
by 3 to 4 mV a sigma, because the fast path's gain against a current error is only gm over two of
the compare pair. A slow path was added: a small amplifier on the sense node against vrefcm drives a
trim device that steals about 3 uA of the cmc diode's 20, so the loads carry eight times the rest.
The sigma fell to 1.2 to 1.9 mV, and the held levels at the four corners to within 2.5 mV
(+8 and -9 mV at slow and fast before).

Compare pair against the common-mode margin
-------------------------------------------

A 24/1 um compare pair, sized for its offset, cut the common-mode margins from 75 to 66 degrees at
tt, because its gate capacitance on the sense node and on cmc lowered both poles. With the slow path
taking out the offset, the pair is 8/0.5 um in two fingers, and the margins are back at 70 to 77
degrees at tt.

Operating point with the slow path
----------------------------------

With the slow path the stability bench's operating point failed gmin and source stepping and fell
back to a transient one, which left the 10 H ties short of their levels (one mismatch sample read an
18 mV shift on a tied summing node). The bench allows 1000 Newton iterations (itl1), and every
operating point of 20 samples and four corners converges.

Slow path too slow to start
---------------------------

A 2 pF MOS capacitor on the trim node put the slow path's corner near 170 kHz, and after a start
with both outputs at vdd the common mode drifted for microseconds: the forced start at slow never
came within 20 mV by 3.9 us. Without the capacitor, the gates of the trim device and the slow
mirror set the pole, the common-mode margins rose by 3 to 4 degrees, and the common mode settles
within 1 us.

Bypass capacitors and the common mode in each phase
---------------------------------------------------

12 um bypass capacitors from the outputs to the sense node raised the common-mode margin at fast
by 5 degrees, but the larger capacitance slowed the common mode's move between the reset and
active levels: in the forced start at slow the common mode of integrator 1 at the end of its
amplify phase sat 23 mV low, against 14 mV with 8 um capacitors, and integrator 1 settled -0.51%
short at slow against -0.25%. They stay 8 um squares.

Noise with a minimum-length driver
----------------------------------

The second-stage driver at L = 0.13 um holds the first-stage loads in saturation at fast_low and
keeps its gain at the low end of the swing: THD at fast_low, 125 C is -68.8 dBc against -59.1 with a
40/0.8 um driver. But its higher transconductance, with the 4.5 um nulling resistor, widened the
loop's bandwidth, and the noise estimate at fast rose to 324 uVrms (noise bench, fast, 125 C). The
nulling resistor trades that noise against settling at slow, and 3 um (about 780 ohm) gives
279.7 uVrms at fast and -0.25% and -0.14% step errors at slow; 2.5 um gave about 270 uVrms with the
common-mode margin at fast down to 59.6 degrees, and 4 um about 300 uVrms. Second-stage sources in
narrow fingers (gm/Id about 6) took 5 uVrms off; a four-finger bleed stack took off less than 1
and slowed the forced start, so the bleed stays two fingers.

Second stage at the low end of the swing
----------------------------------------

The plan asks the second stage to keep 50 mV of saturation voltage to spare at the low end of the
full-scale swing at ff, 1.08 V, 125 C (0.205 V). The kit's PSP gives a saturation voltage of 0.165
to 0.187 V there for every driver tried (36/0.13 to 120/0.4 um at 250 uA), the floor of about five
kT/q at 125 C, so no size reaches 50 mV. The driver keeps 18 mV and 0.67 of its mid-swing gm/gds
(stability bench, which prints both), and the tone at that corner is -68.8 dBc. The aim stays in
signoff/pending.

Noise bench node without a DC path
----------------------------------

In the faulty copy with the OTA pair at a quarter of its width, the noise bench's transfer run
stopped with a singular matrix on integrator 1's reset network: the floating CI plates of each
resetting integrator had only rshunt. Each is tied through 1 MH to the reset level, a DC path open
to the noise runs, and the noise figures at tt are unchanged to the last digit (266.3 uVrms).

Held level read as a missing prefix
-----------------------------------

signoff took a held shift far under its 20 mV limit (0.52 mV) as a figure printed without its
unit's prefix, and the held_levels row failed as not measured. The stability bench lists the
figure in as_printed.

Main job on a fresh clone
-------------------------

`make` failed on a fresh clone within seconds, because the main job's signoff sim needs the drawn
core's GDS and the target built only the netlists. The main target builds the layout, and runs the
tone at 27 C alone instead of at the thd row's three temperatures.

Drawn core for the new OTA and CMFB
-----------------------------------

Three faults met while integrator 1 was drawn again (commit a29ab2a), each found by
`signoff run` with DRC and LVS on one cell alone:

* In the interleaved loads the xp stripes close both ends of the row, so the xn strap stopped short
  of its track and the loads' xn drains formed a net of their own (17 nets against 16). The xn
  strap runs out to both first-stage tracks.
* The tail switches drawn as one two-finger device broke M1.b, the TopMetal1 tabs of the bypass
  capacitors ended at their TopVia1 (TV1.d, TM1.a), and R3's foot had no Via2, which left tsw
  open. The switches are single-finger devices, the tabs run past the islands, and the via was
  added.
* Two of the cmfb's ground lines joined the rest of vss only through the substrate, since they were
  meant to meet at caps1's dummy ring. A Metal4 link ties them inside the cell.

The loop bench then stopped at every corner on a missing ota subcircuit: integrator2.spice had
relied on integrator1.spice to include the shared cells, and the extracted core replaces that file.
integrator2.spice includes them itself (commit 7f78a89).
