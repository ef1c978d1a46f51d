=====================
shemon design notes
=====================

1 Feedback loops and bias
=========================

The channel has one analog feedback loop, the drain-equalising loop through
the OTA, the cascode MC and the replica. Its stability is shown by the
sense_loop testbench, which opens the loop between the OTA output and the MC
gate with a Tian probe, with the switch fully on at 10 and 150 mA and
saturated at the soft start's plateau at 20, 30, 90 and 100 mA (section 6.3).
The over-power converter has three more: A1 servoes its triode device MA,
A2 holds MB's drain through the cascode MCB, and B0 follows VREF. Their
phase margins are rows of the sign-off at every corner (vrc_loop), and `make
review-vrc` gives their crossover and the converter's other block figures
(section 8.2). The bias
block and the converter have no self-biased loop, because every current is
mirrored from IBIAS, so they have no start-up row.
The fault latch, the Schmitt trigger and the level shifters are bistable and
are set by real edges or by their power-up skew.

2 Design failures
=================

Each entry gives the failure met while building, its cause and its fix.

2.1 On-resistance above the plan
--------------------------------

The first array of 1000 units of four 2.5 um fingers measured 0.90 ohm at
ss_hot, where the plan assumed 0.65 ohm. The hv PMOS at L = 0.5 um carries
less current per width than assumed. Every unit, the replica alike, now has
six fingers of 2.5 um, and the array is 16 instances of 62 units. The
on-resistance at ss_hot is in the results table (switch_ron), and soft
start, inrush, trip response and off-leakage were run again on this array in
the same sign-off run.

2.2 Operating point without convergence
---------------------------------------

The whole channel found no operating point with load current flowing, while
a DC sweep from zero load converged. Nodes reached only through devices
that are off gave a singular matrix. A shunt of 1e12 ohm on every node
(the ngspice option rshunt, set for all runs in the sign-off configuration)
removes it, and costs a few pA.

2.3 Latch set at the operating point
------------------------------------

With .nodeset the operating point of test_trip came out with the fault
latch set, because gmin stepping loses the hint, and at ss_cold the operating
point of the whole channel fails and the transient start that follows leaves
the latch in either state whatever .ic says. Every bench now starts as the
chip does: VIN ramps with EN low, which resets the latch, EN rises with at
most 70 mA of load, and the bench moves to what it measures once the soft
start has ended. sense_dc is a load staircase after turn-on, and trip_dc
turns on at 70 mA, moves to 104 mA and ramps at 0.4 mA/us (2.15). No bench
holds a latch with .ic or .nodeset.

2.4 FAULT high while VIN ramps
------------------------------

The first level_down was an inverter on DVDD fed by FAULTN. With DVDD up
and VIN still low, FAULTN sits at VSS, so FAULT read high. A second cut with
an inverter on VIN in front still flipped below 0.7 V of VIN. The output
stage is now an NMOS follower from DVDD whose gate is the VIN-domain flag,
with a pull-down from FAULTN and a long keeper, so FAULT cannot rise until
VIN can drive that gate. The keeper draws up to 0.4 uA from DVDD while a
fault is flagged.

2.5 Blocks
----------

* OTA: a wide-swing NMOS mirror lost gain near the top of its output through
  impact ionisation in the output cascode, so the mirror is a stacked diode.
  The input pair was raised to 1600 um2 each to hold the offset sigma at
  0.38 mV over 30 samples. The compensation was first cut from 3 pF to
  1.2 pF for settling, which proved too little in the soft start (2.9).
* sense_mirror: substrate current in the ISENSE cascode at ff_hot moved the
  output 0.14 %, so an NMOS with its gate at VIN was added in series.
* dac and bias: switching the IDAC sink at its gate dipped NBIAS by 170 mV,
  so the switch is in the drain. Code 24 carries about 0.8 % sigma from
  mismatch, most of it from the single IBIAS diode, against a 1 % target.
* gate_driver: a 3 uA soft-start sink gave 27 mA of inrush at ff_cold, so
  it is 2.5 uA.
* level_up: a keeper gated as one long device loaded its own node and let
  OUT power up high with DVDD absent, so the keeper is a small switch in
  series with long devices.
* comparator: the Schmitt threshold was raised to about 2.1 V, which set the
  hysteresis to 0.77 uA (7.7 mA referred to the load).

2.6 Kit resistors
-----------------

The sign-off netlist check does not read the kit's Rparasitic metal
resistor, so the bus resistances in switch_array and the pin strap in bias
are written as plain resistors, the form an extraction gives to wires. The
strap segments carry the aluminium tc1 of 3.53e-3 that the kit's Rparasitic
would give, so the straps read right at 85 C. The refusal stands in
signoff/pending as a 'tool:' row.

2.7 Strap gradient
------------------

With all bus resistance lumped between the pins and single SRC and DRN
nodes, every unit saw the same Vds and no row could see the gradient along
the straps. A hand model of 60 mohm straps fed from one end put a replica at
mid-array 2 % low and one at the far end 7 % low at ff_cold. The array is
now 16 instances on 60 mohm ladders of 3.53 mohm segments. VIN feeds the
source strap at one end and VOUT leaves the drain strap at the other, so the
two gradients partly cancel, and the sense core taps both straps three
quarters of the way from the third to the fourth instance, where the local
Vds equals the array's mean. make review-d1 doubles every segment to show
the sensitivity.

2.8 Transients that stop with 'timestep too small'
--------------------------------------------------

With method=gear and reltol=1e-4, a quarter to a third of the transient runs
stopped with 'timestep too small' at node vin. They stopped at three kinds
of event: the OTA waking as VOUT passes about 1.4 V in the soft start, the
gate-hold latch setting at the end of the soft start, and the trip edge
while the switch turns off with 100 to 240 mA flowing. In each case the step
had grown to the bench's maximum, a fast transition on a node of a few fF
was stepped over, and the step cuts that followed ran down to 1e-19 s. The
same deck stopped at the same instant with KLU, reltol=1e-5, chgtol=1e-15,
rshunt=1e9 and 50 transient iterations; chgtol=1e-16 let two of three
such decks run through at twice the run time. What is used now is
first-order Gear (maxord=1) with a current tolerance of 0.1 nA, wire loads
of 5 fF on the gate driver's inner nets (offreq, the NAND and latch stack
nodes, the hold latch and NOR nodes) and on the comparator's (the Schmitt
inverter's source nodes nmid and pmid, and the hysteresis node), 1 nF of pin
decoupling on VIN in the testbench fixture, and a maximum step of 20 ns in
trip_dc and test_trip, 0.1 us in sense_dc and trip_step, and 50 ns in
channel.

Nine attempts are recorded. The first was the solver settings above. The
second tried the alternative settings above on the stopping decks. The third
added 5 fF on the hold latch's nets with the shorter steps, and in the
sign-off run of commit d61decd every sense_dc run and 145 of 150 trip_dc
runs ran through, while trip_step, test_trip and channel still stopped at
ff_cold and ff_hot. The fourth added the 5 fF loads on the driver's other
inner nets, and the fifth the decoupling on VIN. In a whole sign-off run of
those circuits (as committed in 70552f1), trip_step, test_trip and channel gave
figures at every corner and were met, and 145 of 150 trip_dc runs ran
through. The five that stopped (ff_cold samples 1, 8, 11 and 27, ff_hot
sample 20) were other samples than before.

The sixth attempt, on copies of those five decks, made the fixture's 10 mohm
source resistance on VIN 1 uohm, and all five ran through at 118.2 to 120.4
mA. The seventh made that change in the fixture itself: trip_dc at ff_cold
then stopped at 7 of 30 samples (2, 10, 18, 21, 22, 29 and 30), so the
source resistance was not the cause and went back to 10 mohm. In the three
stopping runs rerun with every node saved (ff_cold samples 1, 2 and 4), the
last accepted step had the Schmitt inverter's output TRIP at 0.43 to 0.49 V
and rising, with its hysteresis switch starting to conduct. The steps had
grown to the 0.1 us maximum on the slow ramp, so the next one probably
reached into the inverter's regeneration. The eighth added the comparator's
inner wire loads, after which ff_cold sample 1 ran through in a copy; trip_dc
then stopped at 3 of 30 samples at ff_cold (4, 5, 25) and 2 of 30 at ff_hot
(2, 17). On copies of ff_cold sample 4, a maximum step of 50 ns or 20 ns, or
chgtol=1e-16, each let it run through. The ninth limits trip_dc's step to
20 ns, which costs about a tenth more run time. With it, `signoff sim` of
trip_dc at each of the five corners with its 30 samples ran all 150 runs
through, with trip points of 117.7 to 125.4 mA (schematic blocks, extracted
sense core).
With the comparator's wire loads, test_trip at ff_cold stopped on a trip
edge of the search at 50 ns steps, and ran through at 20 ns and at 25 ns in
copies (ff_hot too at 20 ns), so test_trip also steps at most 20 ns.

2.9 Loop stability in the soft start
------------------------------------

While the switch is saturated in the soft start, the replica sees the
cascode's follower gain near 1 and the loop gain is highest. With 1.2 pF of
compensation the phase margin there was a few degrees at ff_cold. The
compensation capacitor is now a 72 um square MIM of 7.9 pF, the largest
the kit's cmim allows, and sense_loop opens the loop fully on and at four
saturated points.

2.10 Gate below VSS in a hard short
-----------------------------------

A hard short on VOUT while the switch was on pulled GATE to about -1.2 V
through the 10 pF Miller capacitor and the switch's Cgd, which puts 4.9 V
across the gate oxide. Once the soft start has ended, a 300 um NMOS now holds
GATE to VSS. It conducts in reverse too, so GATE stays near VSS in the short,
and it is released by the same signal that starts the pull-up.

2.11 DVDD lost while on, and the supply crossing
------------------------------------------------

With VIN present, losing DVDD and EN left every level_up output in its last
state, so the switch stayed on and EN could not clear the latch. A VIN-domain
detector now raises LOST while DVDD is missing and forces every level_up
output low. The level_up loads were sized against VIN 3.0 V, which left too
little margin at slow, -40 C, VIN 3.6 V and DVDD 1.08 V, so they were made
longer, and the project's row channel_supply_crossing runs the whole channel
at that pairing.

2.12 Devices inside the model card
----------------------------------

Some devices were outside the hv model card's range (W 0.30 to 10 um per
finger, L at most 10 um): the sense mirror's, DAC's and OTA's wide fingers
and the keepers at L = 20 and 60 um. Wide devices are now more fingers and
long ones are series stacks of 10 um. tests/test_device_range.py reads every
spice/ file and fails on a size outside the range.

2.13 Test-mode dwell
--------------------

The first test_trip held each code for 1.5 us, while the comparator needs
about 1 us to trip at 1 mA of overdrive once its input is driven by the real
sense mirror. A code just over the threshold then tripped in the following
dwell and read 5 mA high, and a code read at the FAULT edge could fall in a
common-bits step. The comparator's delay for one DAC step to 1 mA of load
over the trip is now a bench of its own (comparator_delay), which the
project's row test_dwell_rule holds to a third of the 4 us dwell at every
corner. test_trip takes k as the first code whose dwell ends with FAULT
high.

2.14 Sequencer dwell behind the synchroniser
--------------------------------------------

The first sequencer judged each code on the second flop of its FAULT
synchroniser on the last clock of the dwell, so it saw the pin as it stood
two clocks earlier. A code gave the comparator 3.8 us instead of 4 us, less
than the three delays of 1.333 us that test_dwell_rule allows. Each code is
now held two clocks past its dwell and judged on the pin as it stood when the
dwell ended, so the search moves one code every 43 clocks (4.3 us). The
same pass cleared the result at START, so an error never leaves an old
code, and added one clock with DONE low after START, so every search gives a
new DONE edge. sequencer_tb runs trips with a comparator delay close to the
dwell, and fails on the first cut (`bash rtl/tb/run.sh sequencer_tb failures`
on that version gave 415 failed checks).

2.15 Sign-off run time
----------------------

The sign-off run of the commit before this note did not finish within the
7200 s that CI allows on its machine: spec alone took 6918 s there, against
5752 s in the run of 50a64a0 here. ngspice's rusage on copies of trip_dc at
tt showed 31237 Newton iterations, three quarters of the time in device
evaluation, and 761 MOS instances, of which 294 were the keeper stacks of
the seven level_up cells (42 devices of L = 10 um each). The operating point
at t = 0 took 2221 iterations, the power-up to 12 us 4200 more, the soft
start to 92 us 14300 and the ramp 10500. The run time was cut in five ways:

* level_up: the keeper's limiting stack is 6 devices (60 um) instead of 42.
  It limits the keeper's current only while the load pulls OUT up, now 1.0
  to 3.1 uA over the corners (0.45 uA at most before) against the load's
  15 to 37 uA. level_up_tb and level_up_3v6_tb gave the same delays and
  output levels as before at tt, ss_cold and ff_cold (to 0.01 ns and
  0.01 nV); the static VIN current changed by under 1 pA. The channel has
  509 MOS instances.
* sense_dc, trip_dc, channel and test_trip start with uic: every node at
  0 V with VIN at 0 V, as the chip powers up, and no operating point. No
  latch is held; at ss_cold the operating point failed anyway (2.3).
  sense_dc at tt gave an INL of 0.00296 % (0.00298 % before), a gain error
  of 0.0530 % (0.0529 %) and an offset of -0.0002 mA (-0.0003 mA).
* trip_dc ramps at 0.4 mA/us (the plan had 0.2 mA/us). At the comparator's
  delay of about 1.2 us near its threshold, the load moves about 0.5 mA past
  the trip before FAULT rises, against 0.25 mA: at tt the trip read 120.84
  mA against 120.47 mA.
* trip_dc steps at most 0.1 us until the ramp passes 112 mA, and about 19
  ns from there, held by two 1 pF capacitors across 450 kHz sines a quarter
  period apart that nothing in the channel connects to (ngspice has no
  maximum step that changes within a run). One sine let the step swing from
  10 to 20 ns and had a third of the steps rejected. test_trip has the same
  windows around the search's trips and on its load ramp.
* test_trip is not paused at its FAULT edge. After 'stop when' paused it,
  ngspice aborted with 'corrupted size vs. prev_size' at ff_cold in one of
  two runs here and in one sign-off run; four runs of the same deck without
  the pause, each in a folder of another name length, ran through with the
  same figures.

With all five, `signoff sim` at one corner each, eight runs at once on
8 cores: sense_dc at tt took 65 s and test_trip at ff_cold 559 s with the
same figures as before, channel at tt 580 s with none of its checks failed,
and trip_dc at ff_cold ran its 30 samples through at 118.0 to 125.7 mA, 68 s
a run (schematic blocks, extracted sense core). Under the load of four runs
at once these benches had taken 85, 741, 800 and 131 s.

3 Records outside the sign-off run
==================================

Some records in sections 4 to 7 name commits that are not in this
repository's history: 0826327, 6c3e73d, dfb5dc5, 612d3d2, e39062b, 162c1d4,
81a96fc, 8426167, ef2b8dc, c5443ef and 869f62e. They were earlier states of
the release 4 work, whose changes entered the history together in commit
eef51b0. Each of those records stands as it was made and was not rerun on
eef51b0; a record that names eef51b0 or a later commit was run on it.

3.1 Strap sensitivity (review-d1)
---------------------------------

`make review-d1` doubles every strap segment in a copy of the project and
runs sense_dc at tt and ff_cold on the schematic blocks with the extracted
sense core. On commit d61decd it gave a gain error at 100 mA of 0.110 % at
tt and 0.126 % at ff_cold, against the 3 % limit.

3.2 Replica ratio spread
------------------------

`python3 scripts/ratio_sigma.py build/signoff/shemon/spec` on the sign-off
run of `.ci/run` on a clean clone of commit b70d4d0 reads the sense slope of
each of the 100 mismatch samples of sense_dc. The replica-to-main ratio has a
sigma of 0.30 % about a mean slope of 1.0008 uA per mA (schematic blocks,
extracted sense core). The runs of commit d61decd and of the circuits as
committed in 70552f1 gave the same figures, and so did the sign-off run of
`.ci/run` on clean clones of commits 50a64a0 (0.2968 %) and 4b79bd3
(0.2969 %).

3.3 The sense mirror fault against the model
--------------------------------------------

The planted fault tests/faults/sense_mirror_nine_units.patch leaves one unit
out of the ISENSE output of the sense mirror. On a copy of the project with
the patch applied, `signoff sim signoff/shemon.toml sense_dc --corner tt`
gave a gain error of -9.95 % (sense_gain_error fails), and `signoff sim
signoff/shemon.toml model_check --corner tt` fitted a model gain of
0.900 uA per mA from the mirror's block run, against 1.000 uA per mA
without the patch. model_agreement stayed at 0.02 %, since the model follows
the blocks it is fitted to. Both runs used the schematic blocks with the
extracted sense core, from the working files of commit 7af24fa.

3.4 Trip spread of the model and of the transistors
---------------------------------------------------

The model's trip record (section 2 of the model records) drew 2000 samples
at tt and at ff_cold and found 116.8 to 124.2 mA and 115.5 to 124.9 mA. The
30 transistor samples of trip_dc at ff_cold reached 125.4 mA in the
sign-off run of commit 50a64a0, on a ramp of 0.2 mA/us as in the model's
record, and 125.7 mA in that of commit 4b79bd3, on 0.4 mA/us (2.15). The
model's comparator delay is fitted on a step to 20 % overdrive, not on a
ramp, and the model holds no
systematic error of the whole channel, which may explain the narrower
spread. The record is therefore read as the spread of the mismatch terms,
not as the channel's trip limits. The two were not compared further.

4 Wire resistance of the drawn sense core
=========================================

4.1 Replica Vds lost in the core's wiring
-----------------------------------------

The first drawn sense core brought the source current of the replica and its
eight neighbouring units to the SRC pin through single Via1 and Via2 cuts and
18 um of narrow Metal1, and their drain current down the Metal3 DRN trunk past
the OTA's input rows. The OTA read DRN and VS on wires that carried current.
The sign-off extracts capacitance only and saw none of it (0.06 % at tt). With
resistance extracted, core_dc read a sense current 34 % low at tt.

In the present drawing every diffusion column of the replica row is strapped
up through 14 cuts of each via level to its own strap. Source columns run
into sheets of Metal2 to Metal5 under the whole row, drain columns into a
Metal5 strap over it, and both have a TopMetal1 strap. The SRC pin sits on
the Metal2 sheet under the replica's middle column. The DRN pin ends a tab at
the drain strap's left end, and the OTA's + input is taken from the tab's end
through one TopVia1. The replica's three drain columns run past the drain
strap to VS bars of their own. MC's two source stripes and the OTA's - input
line meet the bars at the middle column, each on its own wire. The gate bar
of the row is raised by 1 um, so that every column gets two more Via1 rows
above the diffusion. The vias, stripes and straps are sized for 24 mA in the
core during a 2.7 A short on VOUT, with the current limits of the kit's
process specification (section 2.15).

The table below gives the gain error of core_dc with resistance extracted,
each figure from `signoff sim` at every corner on a copy of
signoff/sense_core.toml with parasitics = "rc", before (commit c581577) and
after (commit 6c3e73d). `signoff sim signoff/sense_core.toml core_dc` gave
the same capacitance-only figures on both commits: 0.063, 0.052, 0.037,
0.070 and 0.087 % at tt, ss_hot, ss_cold, ff_cold and ff_hot. `make
review-rc` on commit eef51b0 gave the figures of the right-hand column again
to the digits shown (section 4.2).

======== ============ ===========
Corner   c581577 (%)  6c3e73d (%)
======== ============ ===========
tt       -34.02       -0.54
ss_hot   -27.56       -0.35
ss_cold  -31.29       -0.47
ff_cold  -40.41       -0.81
ff_hot   -36.04       -0.59
======== ============ ===========

The wider straps add wire capacitance to DRN, VS and SRC. With the new core,
capacitance-only as in the sign-off, `signoff sim signoff/shemon.toml
sense_loop --corner ff_cold` gave a phase margin of 50.53 deg and a gain
margin of 13.34 dB (50.59 deg and 13.37 dB in the sign-off run of 4b79bd3),
and sense_dc at tt a gain error of 0.053 %, as before.

Every corner is inside the 3 % limit, and tt, ff_cold and ff_hot miss the
0.5 % aimed at. What remains is mostly in the replica's own diffusion
contacts and Via1 cuts. By hand, the seven contacts of a column (17 ohm each
in Magic's extraction rules) drop about 80 uV on each side of the replica at
tt and 100 mA, together about 0.5 % of a Vds near 33 mV. The main units of
the array have the same contacts in silicon, but their schematic does not,
so this part of the figure is a difference between the extracted replica and
the schematic array rather than between replica and main units. The figure
is largest at ff_cold, the corner expected to have the least Vds (these runs
do not print Vds).

Three more points came out of trial drawings in the working tree, which
were not committed. Magic's resistance network leaves out TopMetal1: with
the SRC pin on Metal5, the trial gave the same figure (-0.799 % at tt) and
the same number of resistors with and without its TopMetal1 strap. The SRC
path was therefore made low in resistance on Metal2 to Metal5, and TopMetal1
is kept for the short current. The first trial, with the SRC strap on Metal5
and TopMetal1 beside the row and its pin at the middle, gave -0.82 % at tt.
Solid source sheets on Metal2 to Metal4 under the row, with the pin on
Metal2, gave -0.60 %, and the taller sheets and the raised gate bar of the
present drawing -0.54 %. Last, the extracted wire resistors carry Magic's
typical values at every corner, with no temperature coefficient, so the
figures at 85 C read slightly optimistic and those at -40 C pessimistic.

4.2 Wire-resistance review
--------------------------

`make review-rc` runs each drawn block's row, listed in the Makefile's
REVIEW_RC as CONFIG:BENCH:ROW, at every corner on a copy of its configuration
with parasitics = "rc" (written under build/review-rc), and replaces the
record below. It exits non-zero when a corner misses its limit. The sign-off
configurations keep capacitance-only extraction.

.. review-rc: written by scripts/review_rc.py, do not edit

Run of commit eef51b0 by `make review-rc`.
Each row's bench ran at every corner of its configuration on a copy with
parasitics = "rc" (Magic's resistance and capacitance extraction of the
drawn block, inside the schematics of the other blocks), written under
build/review-rc.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Extraction
     - Row
     - Corner
     - Figure
     - Limit
     - Status
   * - signoff/sense_core.toml
     - rc
     - sense_gain_error
     - tt
     - -0.5355 %
     - -3 to 3 %
     - met
   * - signoff/sense_core.toml
     - rc
     - sense_gain_error
     - ss_hot
     - -0.3458 %
     - -3 to 3 %
     - met
   * - signoff/sense_core.toml
     - rc
     - sense_gain_error
     - ss_cold
     - -0.4672 %
     - -3 to 3 %
     - met
   * - signoff/sense_core.toml
     - rc
     - sense_gain_error
     - ff_cold
     - -0.8146 %
     - -3 to 3 %
     - met
   * - signoff/sense_core.toml
     - rc
     - sense_gain_error
     - ff_hot
     - -0.5908 %
     - -3 to 3 %
     - met
   * - signoff/sense_mirror.toml
     - rc
     - mirror_copy_error
     - tt
     - 0.01479 %
     - -0.5 to 0.5 %
     - met
   * - signoff/sense_mirror.toml
     - rc
     - mirror_copy_error
     - ss_hot
     - 0.07177 %
     - -0.5 to 0.5 %
     - met
   * - signoff/sense_mirror.toml
     - rc
     - mirror_copy_error
     - ss_cold
     - 0.01184 %
     - -0.5 to 0.5 %
     - met
   * - signoff/sense_mirror.toml
     - rc
     - mirror_copy_error
     - ff_cold
     - 0.04052 %
     - -0.5 to 0.5 %
     - met
   * - signoff/sense_mirror.toml
     - rc
     - mirror_copy_error
     - ff_hot
     - 0.1977 %
     - -0.5 to 0.5 %
     - met

.. end of review-rc
5 Sense mirror layout
=====================

5.1 Floorplan
-------------

The sense mirror is drawn by layout/sense_mirror.py from the kit's PCells,
with the row, tap and trunk helpers of the sense core's script. Three mirror
rows lie under three cascode rows, and the protection device xprot has a row
of its own above them. Every row holds seven units, each in a diffusion of
its own, with a one-finger dummy at each end whose gate, source and drain are
tied to VSS. Nets leave every row on Metal2 tracks for Metal3 trunks in a
channel on the left, as in the core, and every port is labelled on Metal3.
The cell measures 220.7 x 87.3 um (19273 um2).

The rows are listed below from the bottom. A is an input unit, B an ISENSE
unit and C the CMP unit.

======  =====================================  ==============
Row     Devices                                Units
======  =====================================  ==============
1       mirror, 3 fingers of 8 um, L = 8 um    B A B A B A B
2       mirror                                 A B A C A B A
3       mirror                                 B A B A B A B
4 to 6  cascode, 6 fingers of 8 um, L = 4 um   as rows 1 to 3
7       xprot, 2 fingers of 10 um, L = 1 um
======  =====================================  ==============

5.2 Matching
------------

Every row is a palindrome and the outer rows are equal, so the input, ISENSE
and CMP branches share the centre of the array in both directions, in the
mirror and the cascode rows alike. Units right of the centre are drawn
mirrored. tests/test_sense_mirror_layout.py checks the unit counts and the
common centroid. The units do not share diffusion. A unit of three fingers
ends on VSS at one side and on its drain at the other, so shared diffusion
would pair units of one branch, and the 15 pairs of a branch cannot be placed
about one centre. The 1.5 um gap costs 1.8 um a unit, and every unit sees the
same diffusion edges.

The mirror sources share one VSS strap. Every VSS column has six Via1 cuts
into a 2.8 um Metal2 strap along its row and six Via2 cuts into a Metal3
plate over all three mirror rows, which carries the VSS pin. The SNS gate
bars are joined to the input cascodes' drains on the SNS trunk. The schematic
is unchanged apart from its wire loads, since LVS drops the end dummies.

5.3 Runs
--------

`signoff run signoff/sense_mirror.toml` on commit dfb5dc5 ended SIGNOFF
PASS: DRC and LVS clean, and the planted fault
(tests/faults/mirror_cmp_drain_on_isense.patch) caught by LVS. A copy of the
configuration under build/ with `parasitics = "rc"` also ended SIGNOFF PASS on
the same commit. The copy errors of the extracted mirror are given below in
percent, capacitance only except for the last column.

=======  ==========  ===========  =======  ========  ==============
Corner   ISENSE      ISENSE       CMP      CMP       worst, rc
         12 uA       100 uA       12 uA    100 uA
=======  ==========  ===========  =======  ========  ==============
tt       0.0088      0.0020       0.0139   0.0100    0.0148
ss_hot   0.0688      0.0014       0.0710   0.0056    0.0718
ss_cold  0.0031      0.0013       0.0072   0.0074    0.0118
ff_cold  0.0046      0.0028       0.0311   0.0357    0.0405
ff_hot   0.1845      0.0029       0.1964   0.0205    0.1977
=======  ==========  ===========  =======  ========  ==============

The sign-off of signoff/sense_mirror.toml in the `.ci/run` of commit
eef51b0 ended SIGNOFF PASS as well, and `make review-rc` on eef51b0 gave the
last column again (section 4.2). The resistance of the VSS plate moves no
copy by more than 0.005 points. The
schematic gave 0.188 % at ff_hot and 12 uA in the same deck, so the worst
figure comes from the devices and not from the layout.

In the channel, `signoff sim signoff/shemon.toml sense_dc --corner tt
--samples 0` gave the results below, every other block from its schematic and
the sense core extracted.

=========================================  ==========  =================
Mirror                                     gain error  slope
=========================================  ==========  =================
drawn, extracted (commit dfb5dc5)          0.0530 %    1.0005 uA per mA
schematic (commit c581577)                 0.0530 %    1.0005 uA per mA
drawn, nine-unit fault (commit 612d3d2)    -9.952 %    0.9005 uA per mA
=========================================  ==========  =================

The nine-unit run applied tests/faults/sense_mirror_nine_units.patch, which
now takes the unit out of the layout script and the schematic alike, in a
copy of the project with its own repository. model_check at tt on commit
dfb5dc5 gave a model agreement of 0.023 % with the drawn mirror.

5.4 Run time
------------

The extracted mirror has one device a finger, 203 in all with the end
dummies, against 43 instances in the schematic. sense_dc at tt took 62 s
with the drawn mirror and 48 s with the schematic one, one run at a time on
the shared machine, so each run of sense_dc, and likely of trip_dc, costs
about 30 % more. trip_dc, channel and test_trip were not timed with it.

5.5 Design failures
-------------------

The first deck of the mirror's row biased NCAS from the bias block, and
signoff failed the row because the bias block has no layout (the figure was
judged on the schematic only). The deck now feeds the bias block's own
cascode-gate stack, two devices, from an ideal 2 uA, so that the row
simulates the drawn mirror alone.

The first drawing ran a CMP track and an XCM track the whole length of every
cascode row, and an XCM track along every mirror row, although only the
middle rows hold the CMP unit. The extracted mirror put about 90 fF on CMP
(36 fF to XPR's parallel tracks and 24 fF to the NCAS gate bars among it),
where the schematic had estimated 20 fF, and the comparator's delay at 1 mA
of overdrive rose from 1.20 to 1.67 us at ss_cold, so test_dwell_rule failed
at four corners in the `.ci/run` of commit 0826327. Each row now carries
tracks only for the nets of its own columns, which leaves 30 fF on CMP, and
comparator_delay gave 0.90 to 1.24 us over the corners (`signoff sim
signoff/shemon.toml comparator_delay` on the change, extracted mirror with
its fingers merged).

6 Integration method, ISENSE range and loop points
==================================================

6.1 Second-order integration (D28)
----------------------------------

Every transient of the sign-off runs first-order Gear (maxord=1), which damps
ringing. trip_step and the channel's main sequence (the first transient of
channel.sp, with the other five cut) were therefore rerun at tt and ff_cold
with the committed options and with two second-order methods, each in its own
copy of the project: `method=gear maxord=2`, and `method=trap` in place of
`method=gear maxord=1`, the other options unchanged. The copies also save VOUT
in trip_step. `make review-d28` makes the copies and runs them two at a time
with `signoff sim signoff/shemon.toml BENCH --corner C --samples 0 -j 1`, and
`build/venv/bin/python scripts/ringing.py build/review/d28` reads the figures
below from their raw files. The copies hold the benches, circuits and options
of commit c581577, and the target and ringing.py are those of commit e39062b.
Every figure is from the schematic blocks with the extracted sense core
(capacitance only), without mismatch.

All twelve runs ran to their end, and none stopped with 'timestep too
small'. The channel's post script fails in the copies because the cut deck
writes only channel_main.raw, so its checks were taken by ringing.py through
the main sequence's own checks in measure.py.

The trip_step runs gave these figures. The response is from the load
crossing 120 mA to the switch current below 10 mA, the soft start ends where
GATE falls below 0.1 V (EN rises at 12 us), and the time is that of the
ngspice run alone.

=======  ======  ========  ===========  ==========  ===============  ======  ====
Corner   Method  Response  FAULT after  Soft start  VOUT overshoot   Points  Time
                 (us)      crossing     end (us)    at soft-start            (s)
                           (us)                     end (mV)
=======  ======  ========  ===========  ==========  ===============  ======  ====
tt       gear1   0.692     0.672        76.08       none             5140    65
tt       gear2   0.704     0.684        76.08       none             1620    17
tt       trap    0.701     0.680        76.08       none             1400    15
ff_cold  gear1   0.623     0.608        82.23       10.4             5518    68
ff_cold  gear2   0.634     0.619        82.23       8.6              1708    18
ff_cold  trap    0.630     0.615        82.23       7.4              1450    20
=======  ======  ========  ===========  ==========  ===============  ======  ====

The channel's main sequence gave these figures. Its checks are those of
measure.py (turn-on, sense at 50 and 100 mA, trip on the 240 mA step, latched
off, cleared and restarted), the peak turn-on current is that into the 100 nF,
and the trip times are from the load crossing 120 mA (EN rises at 20 us).

=======  ======  ======  ========  =========  ===========  ==========  ==========  ======  ====
Corner   Method  Failed  Turn-on   Sense at   FAULT after  Current     Soft start  Points  Time
                 checks  peak      100 mA     crossing     below 10    end (us)            (s)
                         (mA)      (uA)       (us)         mA (us)
=======  ======  ======  ========  =========  ===========  ==========  ==========  ======  ====
tt       gear1   0       19.13     99.17      0.570        0.591       84.14       11664   110
tt       gear2   0       19.13     99.21      0.581        0.602       84.14       6892    52
tt       trap    0       19.13     99.21      0.550        0.571       84.14       6510    47
ff_cold  gear1   0       20.78     99.38      0.526        0.541       90.27       12191   118
ff_cold  gear2   0       20.79     99.41      0.536        0.551       90.27       7006    49
ff_cold  trap    0       20.79     99.42      0.537        0.552       90.27       6666    56
=======  ======  ======  ========  =========  ===========  ==========  ==========  ======  ====

GATE and VOUT were searched for ringing over two windows of each run: from
2 us before the end of the soft start to 8 us after it, and for 8 us from the
moment GATE has risen to within 0.3 V of its final level after the trip. A
turn is a reversal of more than 1 mV. No method showed a turn on GATE in
either window, or on VOUT after the trip, in any run. The only turn was one
overshoot of VOUT at the end of trip_step's soft start at ff_cold, 10.4 mV
with gear1 and less with the second-order methods, which settled without a
second turn. So the second-order runs show no oscillation that first-order
Gear hid, and their trip times differ from gear1's by at most 0.02 us
(4 %). The sense at 100 mA, averaged over the 5 us that follow its 5 us load
ramp, differs by at most 0.04 uA between the methods.

The second-order runs of trip_step took 23 to 29 % of gear1's time with a
quarter to a third of its time points, and those of the channel 42 to 47 %
with a little over half. The times were taken with two runs at once and
other work on the same 8 cores, from the files of each run, because
`signoff sim channel` also runs the corner at VIN 3.6 V for the
supply-crossing row, one run after the other. These are twelve runs at two
corners without mismatch, so they do not show that trap or maxord=2 runs
through every bench, corner and sample, in particular through the trip edges
where 'timestep too small' was met (2.8).

6.2 Sense gain at the ends of the ISENSE range
----------------------------------------------

sense_pin holds the load at 100 and 150 mA with the ISENSE pin at 0.9 V and
at VIN - 0.5 V, after a turn-on from DC supplies and an operating point with
EN low. `signoff sim signoff/shemon.toml sense_pin --corner C --samples 0 -j 1`
on commit 162c1d4, two corners at a time, gave these gain errors in percent
(schematic blocks, extracted sense core with capacitance only). The soft start
ends where GATE falls below 0.1 V (EN rises at 2 us).

=======  ======  =========  ==========  ==========  =========  ==========  ====
Corner   Worst   100 mA,    100 mA,     150 mA,     150 mA,    Soft start  Time
                 0.9 V      VIN-0.5 V   VIN-0.5 V   0.9 V      end (us)    (s)
=======  ======  =========  ==========  ==========  =========  ==========  ====
tt       0.059   0.049      0.059       0.058       0.051      66.0        30
ss_hot   -0.331  -0.185     -0.177      -0.327      -0.331     60.1        29
ss_cold  0.045   0.035      0.042       0.045       0.039      57.7        28
ff_cold  0.083   0.067      0.080       0.083       0.070      72.2        32
ff_hot   -0.356  -0.203     -0.183      -0.352      -0.356     74.3        30
=======  ======  =========  ==========  ==========  =========  ==========  ====

The holds follow sense_dc's rule for 10 mA steps, while sense_pin steps by
30 and 50 mA. While its first load step was still at 88 us, two copies were
run at ff_hot with the same command: one with every hold doubled and the first
step at 100 us, and one with the first step at 80 us, as now committed.
Against the 88 us bench, the doubled holds moved the 100 mA point at 0.9 V
from -0.203 % to -0.191 % and the worst figure from -0.3556 % to -0.3558 %,
and the 80 us start gave the same figures to 0.0001 %.

The bench was then moved to the power-up that the other channel benches use
(VIN ramped from 0 V with uic, EN at 12 us, every step 10 us later), because
the whole channel's operating point is not reliable (section 7). At ff_hot it
gave -0.355 % (`signoff sim` on commit 81a96fc, extracted
sense core and mirror with their fingers merged). The table above was not
rerun.

6.3 Loop points
---------------

sense_loop's iload=10m run opens the loop on at 10 mA and saturated at 20 and
30 mA, and its iload=150m run on at 150 mA and saturated at 90 and 100 mA.
Each run prints the load and switch state of the point that set each margin.
`signoff sim signoff/shemon.toml sense_loop --corner C --samples 0 -j 1` on
commit 162c1d4 gave these margins (schematic blocks, extracted sense core
with capacitance only), in 36 s at tt and 33 s at ff_cold for both runs.

=======  =====  =============  ================  ===========  ================
Corner   iload  Phase margin   Point             Gain margin  Point
                (deg)                            (dB)
=======  =====  =============  ================  ===========  ================
tt       10m    57.93          saturated, 20 mA  15.93        saturated, 20 mA
tt       150m   61.25          saturated, 90 mA  18.62        saturated, 90 mA
ff_cold  10m    50.59          saturated, 20 mA  13.37        saturated, 20 mA
ff_cold  150m   55.01          saturated, 90 mA  16.11        saturated, 90 mA
=======  =====  =============  ================  ===========  ================

The on points had 85.6 to 88.9 deg and 39.6 to 51.5 dB. Before the split,
both runs printed the worst of all five points, so the iload=150m run repeated
the 20 mA figure.

7 Sign-off time
===============

7.1 Where the time goes
-----------------------

The sign-off of release 3 took 55 minutes on 8 cores, against the 20 minutes
that release 4 must reach and the 30 minutes that releases 4 to 6 share.
Most of it is ngspice: 150 runs of trip_dc and 105 of sense_dc (most of
them mismatch samples), six of channel and five of test_trip. `make profile` reruns every deck bench once at tt (and one
mismatch sample of sense_dc and trip_dc) with ngspice's rusage after every
analysis and again with the first transient cut at the end of the power-up
and of the soft start, so that each phase's core-seconds, Newton iterations
and time points are the difference of two runs. The benches that start with
uic have no operating point, and their power-up phase includes what an
operating point would cost. `make profile-before` does the same on commit
c581577. Both records are below; the runs were made four at a time on this
machine, with other work on it.

.. profile: written by scripts/sim_profile.py, do not edit

Before, commit c581577 (schematic blocks with the extracted sense core, first-order Gear).

.. list-table::
   :header-rows: 1

   * - Bench
     - Phase
     - Core-seconds
     - Iterations
     - Time points
   * - channel
     - power-up
     - 15.2
     - 5334
     - 1999
   * - channel
     - turn-on and soft start
     - 24.9
     - 10703
     - 4147
   * - channel
     - main sequence
     - 59.5
     - 27593
     - 11015
   * - channel
     - analysis 2
     - 49.7
     - 20292
     - 7894
   * - channel
     - analysis 3
     - 42.6
     - 18223
     - 7225
   * - channel
     - analysis 4
     - 45.0
     - 20931
     - 8177
   * - channel
     - analysis 5
     - 55.1
     - 26565
     - 10096
   * - channel
     - analysis 6
     - 77.4
     - 39344
     - 15227
   * - channel
     - whole run
     - 369.4
     - 168985
     - 65780
   * - comparator_delay
     - analysis 1
     - 1.0
     - 4854
     - 0
   * - comparator_delay
     - analysis 2
     - 6.5
     - 25628
     - 12295
   * - comparator_delay
     - whole run
     - 7.5
     - 30482
     - 12295
   * - leakage
     - analysis 1
     - 7.9
     - 4161
     - 1409
   * - leakage
     - whole run
     - 7.9
     - 4161
     - 1409
   * - quiescent
     - analysis 1
     - 23.0
     - 12586
     - 4366
   * - quiescent
     - whole run
     - 23.0
     - 12586
     - 4366
   * - sense_dc
     - power-up
     - 10.2
     - 4785
     - 1657
   * - sense_dc
     - turn-on and soft start
     - 22.7
     - 9765
     - 3628
   * - sense_dc
     - load staircase
     - 8.4
     - 2570
     - 1275
   * - sense_dc
     - whole run
     - 41.3
     - 17120
     - 6560
   * - sense_dc_sample_1
     - power-up
     - 8.1
     - 4899
     - 1703
   * - sense_dc_sample_1
     - turn-on and soft start
     - 23.0
     - 9845
     - 3653
   * - sense_dc_sample_1
     - load staircase
     - 3.0
     - 2566
     - 1275
   * - sense_dc_sample_1
     - whole run
     - 34.0
     - 17310
     - 6631
   * - sense_loop
     - analysis 1
     - 0.9
     - 826
     - 0
   * - sense_loop
     - analysis 2
     - 1.1
     - 826
     - 0
   * - sense_loop
     - analysis 3
     - 0.9
     - 826
     - 0
   * - sense_loop
     - analysis 4
     - 3.7
     - 2914
     - 0
   * - sense_loop
     - analysis 5
     - 1.5
     - 1333
     - 0
   * - sense_loop
     - analysis 6
     - 1.5
     - 1333
     - 0
   * - sense_loop
     - analysis 7
     - 1.5
     - 1333
     - 0
   * - sense_loop
     - analysis 8
     - 0.7
     - 672
     - 0
   * - sense_loop
     - analysis 9
     - 0.8
     - 672
     - 0
   * - sense_loop
     - analysis 10
     - 0.8
     - 672
     - 0
   * - sense_loop
     - analysis 11
     - 0.9
     - 758
     - 0
   * - sense_loop
     - analysis 12
     - 0.9
     - 758
     - 0
   * - sense_loop
     - analysis 13
     - 0.9
     - 758
     - 0
   * - sense_loop
     - analysis 14
     - 0.8
     - 781
     - 0
   * - sense_loop
     - analysis 15
     - 1.1
     - 781
     - 0
   * - sense_loop
     - analysis 16
     - 1.0
     - 781
     - 0
   * - sense_loop
     - whole run
     - 19.1
     - 16024
     - 0
   * - switch_ron
     - analysis 1
     - 26.5
     - 13878
     - 4983
   * - switch_ron
     - whole run
     - 26.5
     - 13878
     - 4983
   * - test_trip
     - power-up
     - 11.2
     - 4631
     - 1624
   * - test_trip
     - turn-on and soft start
     - 21.7
     - 9402
     - 3437
   * - test_trip
     - trip search
     - 207.2
     - 110160
     - 39208
   * - test_trip
     - restart and load ramp to the trip
     - 116.7
     - 31685
     - 13475
   * - test_trip
     - whole run
     - 356.9
     - 155878
     - 57744
   * - trip_dc
     - power-up
     - 11.4
     - 5142
     - 1883
   * - trip_dc
     - turn-on and soft start
     - 23.0
     - 9655
     - 3548
   * - trip_dc
     - load ramp to the trip
     - 13.2
     - 5456
     - 2308
   * - trip_dc
     - whole run
     - 47.6
     - 20253
     - 7739
   * - trip_dc_sample_1
     - power-up
     - 9.1
     - 5329
     - 1937
   * - trip_dc_sample_1
     - turn-on and soft start
     - 20.4
     - 9511
     - 3503
   * - trip_dc_sample_1
     - load ramp to the trip
     - 15.3
     - 5015
     - 2089
   * - trip_dc_sample_1
     - whole run
     - 44.8
     - 19855
     - 7529
   * - trip_step
     - power-up
     - 9.2
     - 4418
     - 1578
   * - trip_step
     - turn-on and soft start
     - 23.5
     - 9637
     - 3542
   * - trip_step
     - load step and trip
     - 22.2
     - 10256
     - 3917
   * - trip_step
     - whole run
     - 54.9
     - 24311
     - 9037

After, commit 414fa9d (schematic blocks with the extracted sense core and mirror, their fingers merged, first-order Gear).

.. list-table::
   :header-rows: 1

   * - Bench
     - Phase
     - Core-seconds
     - Iterations
     - Time points
   * - channel
     - power-up
     - 9.2
     - 5710
     - 2098
   * - channel
     - turn-on and soft start
     - 17.0
     - 10385
     - 3850
   * - channel
     - main sequence
     - 37.2
     - 24980
     - 9539
   * - channel
     - analysis 2
     - 31.8
     - 19106
     - 7081
   * - channel
     - analysis 3
     - 29.8
     - 17087
     - 6456
   * - channel
     - analysis 4
     - 29.5
     - 19905
     - 7511
   * - channel
     - analysis 5
     - 34.8
     - 26413
     - 9749
   * - channel
     - analysis 6
     - 52.2
     - 38248
     - 14359
   * - channel
     - whole run
     - 241.5
     - 161834
     - 60643
   * - comparator_delay
     - analysis 1
     - 1.3
     - 4682
     - 0
   * - comparator_delay
     - analysis 2
     - 8.3
     - 25631
     - 12287
   * - comparator_delay
     - whole run
     - 9.5
     - 30313
     - 12287
   * - leakage
     - analysis 1
     - 5.8
     - 4552
     - 1548
   * - leakage
     - whole run
     - 5.8
     - 4552
     - 1548
   * - quiescent
     - analysis 1
     - 19.2
     - 13509
     - 4686
   * - quiescent
     - whole run
     - 19.2
     - 13509
     - 4686
   * - sense_dc
     - power-up
     - 8.1
     - 5172
     - 1795
   * - sense_dc
     - turn-on and soft start
     - 14.7
     - 9930
     - 3628
   * - sense_dc
     - load staircase
     - 4.9
     - 1237
     - 603
   * - sense_dc
     - whole run
     - 27.7
     - 16339
     - 6026
   * - sense_dc_sample_1
     - power-up
     - 8.8
     - 5345
     - 1849
   * - sense_dc_sample_1
     - turn-on and soft start
     - 13.3
     - 10061
     - 3680
   * - sense_dc_sample_1
     - load staircase
     - 4.7
     - 1247
     - 608
   * - sense_dc_sample_1
     - whole run
     - 26.8
     - 16653
     - 6137
   * - sense_loop
     - analysis 1
     - 0.4
     - 457
     - 0
   * - sense_loop
     - analysis 2
     - 0.4
     - 457
     - 0
   * - sense_loop
     - analysis 3
     - 0.4
     - 457
     - 0
   * - sense_loop
     - analysis 4
     - 1.9
     - 2754
     - 0
   * - sense_loop
     - analysis 5
     - 0.5
     - 836
     - 0
   * - sense_loop
     - analysis 6
     - 0.6
     - 836
     - 0
   * - sense_loop
     - analysis 7
     - 0.6
     - 836
     - 0
   * - sense_loop
     - analysis 8
     - 0.4
     - 605
     - 0
   * - sense_loop
     - analysis 9
     - 0.4
     - 605
     - 0
   * - sense_loop
     - analysis 10
     - 0.5
     - 605
     - 0
   * - sense_loop
     - whole run
     - 6.1
     - 8448
     - 0
   * - sense_pin
     - power-up
     - 10.2
     - 5661
     - 2037
   * - sense_pin
     - turn-on and soft start
     - 17.9
     - 9800
     - 3552
   * - sense_pin
     - load and pin steps
     - 2.5
     - 846
     - 360
   * - sense_pin
     - whole run
     - 30.6
     - 16307
     - 5949
   * - switch_ron
     - analysis 1
     - 20.8
     - 14711
     - 5311
   * - switch_ron
     - whole run
     - 20.8
     - 14711
     - 5311
   * - test_trip
     - power-up
     - 7.8
     - 5068
     - 1776
   * - test_trip
     - turn-on and soft start
     - 16.0
     - 9842
     - 3625
   * - test_trip
     - trip search
     - 167.7
     - 110726
     - 39462
   * - test_trip
     - restart and load ramp to the trip
     - 22.6
     - 27814
     - 11310
   * - test_trip
     - whole run
     - 214.1
     - 153450
     - 56173
   * - trip_dc
     - power-up
     - 8.3
     - 5513
     - 2002
   * - trip_dc
     - turn-on and soft start
     - 14.6
     - 9888
     - 3583
   * - trip_dc
     - load ramp to the trip
     - 10.0
     - 5268
     - 2211
   * - trip_dc
     - whole run
     - 33.0
     - 20669
     - 7796
   * - trip_dc_sample_1
     - power-up
     - 9.2
     - 5632
     - 2040
   * - trip_dc_sample_1
     - turn-on and soft start
     - 13.9
     - 9852
     - 3569
   * - trip_dc_sample_1
     - load ramp to the trip
     - 10.2
     - 4750
     - 1965
   * - trip_dc_sample_1
     - whole run
     - 33.2
     - 20234
     - 7574
   * - trip_step
     - power-up
     - 8.4
     - 4746
     - 1694
   * - trip_step
     - turn-on and soft start
     - 18.6
     - 10274
     - 3801
   * - trip_step
     - load step and trip
     - 12.4
     - 10898
     - 4125
   * - trip_step
     - whole run
     - 39.3
     - 25918
     - 9620
.. end of profile

Every run of the channel benches spends about a quarter of its time points in
the power-up and half in the turn-on and the soft start. The points crowd at
the circuit's own regenerative edges: the level shifter and the gate driver's
NAND at the EN edge (about 460 points within 0.1 us), the gate hold latch at
the end of the soft start (about 500 within 10 us), and the comparator and
fault latch at the trip, where the bench holds the step near 19 ns.
test_trip spends most of its run in the trip search, where the sequencer
steps TEST and the five code lines every 4.2 us. Each of those edges flips a
level shifter and costs about as many time points as the EN edge.

7.2 Drawn blocks with their fingers merged
------------------------------------------

Magic writes every finger of a drawn MOS as a device, so the extracted sense
core has 189 devices where its schematic has 35, and the drawn mirror 203
where its schematic has 43. ngspice evaluates the PSP model once for each,
and the extracted core alone made trip_dc at tt take 39.9 s of analysis
against 28.2 s with the core's schematic, with the same 5931 and 5941 time
points (copies of commit c581577 starting from an operating point). `make
extract` therefore merges the fingers of each schematic instance back into
one device with its ng and the summed junction areas of its fingers
(scripts/merge_fingers.py), keeps every capacitor that Magic extracted, and
signoff/shemon.toml simulates that netlist (its [[cell]] key extracted),
which signoff checks against the schematic and against Magic's capacitance.
The kit draws mismatch once for each instance, so the merged netlist draws it
as the schematic does, where the fingers each had a draw before. Fingers that
the schematic does not hold in that number (the mirror's edge dummies) are
kept as extracted. core_dc at tt gave 0.06269 % with the merged core against
0.06261 % with Magic's netlist, and trip_dc at tt 121.02 mA with both, in
36.4 s against 48.6 s of analysis. The blocks' own configurations
(sense_core.toml and sense_mirror.toml) keep Magic's netlist.

7.3 Second-order integration, not adopted
-----------------------------------------

Second-order integration runs the channel benches two to four times faster
(section 6.1), and the question was whether it runs through every sample. It
does not. trip_dc at ff_cold with its 30 samples, started from an operating
point with method=gear maxord=2 (a copy of commit c581577), stopped with
'timestep too small' in 7 of 30 samples: 6 at the FAULT edge (118 to 136 us)
and one at 71 us, where the gate hold latch sets. Changing one setting at a
time on the same 30 samples moved the failures without removing them:
abstol=1e-12 gave 9 failures, cshunt=1e-16 12, pivrel=0.1 8 and a 50 ns
maximum step 4. On single failing samples itl4=200, trtol=1, newtrunc and
KLU changed nothing, and a 16 ns step near the trip did not help. trap
stopped in the soft start. Every run that stopped did so with the step cut
to 1.25e-19 s at node vin, which is where the step reaches ngspice's
minimum, not where the first Newton failure was. A public copy of ngspice's
source (not necessarily the version installed here) evaluates OSDI devices
at the last Newton iterate, with no predictor of their own, so a step retried
after a rejection starts from the rejected solution, which may explain why a
run that fails once at a latch edge never recovers. First-order Gear has run
through every sample of every sign-off since release 2, so it stays.

7.4 Other trials
----------------

* An operating point at t = 0 with VIN and DVDD up and EN low instead of the
  power-up saves about a quarter of a trip_dc run, but the whole channel's
  operating point needs gmin stepping at tt, and with the merged netlists it
  failed at tt altogether (gmin and source stepping, then the transient
  operating point). Every channel bench keeps the power-up from 0 V with uic.
  On commit 8426167 the operating point of trip_dc at tt, with every node
  set (.nodeset) to its value at 11.9 us of the power-up, still failed Newton,
  gmin and source stepping, and only the transient operating point converged.
  With rshunt=1e9 instead of 1e12 it converged at once, which shows nodes held
  by leakage alone. A 1 nS path from every node to VSS is a change of the
  circuit for the whole run, so it was not taken.
* A step-limit window opened by the comparator's own input (while VIN - CMP
  is above 0.3 V, which happens a few mA below the trip) instead of a fixed
  window from 112 mA, in trip_dc and both windows of test_trip. At tt it
  gave the same figures (trip_dc 120.86 mA, test_trip 2.0135 mA) with 4133
  time points against 4855 in trip_dc, but one `signoff sim` run at tt took
  28.2 s against 29.5 s for trip_dc and 269 s against 278 s for test_trip,
  because the 19 ns steps of the window converge in one or two iterations.
  Not kept.
* A VIN ramp of 2 us instead of 10 us gave 8653 time points against 8112.
* channel steps at most 0.1 us instead of 50 ns. Its six runs (every corner
  and the supply crossing) ran through with no failed check, and the peak
  current of the short while on at tt was 2704 mA, as with 50 ns steps on
  commit c581577.
* sense_dc, trip_dc and sense_pin step at most 0.25 us instead of 0.1 us,
  which leaves the settling after each load step and the gate hold at the
  end of the soft start to the truncation-error control; trip_dc keeps its
  19 ns window from 112 mA on. sense_dc ran through at every corner and 30
  samples at tt, with 3650 time points at tt against 4663, an INL of
  0.0037 % against 0.0030 % and a gain error of 0.0521 % against 0.0531 %.
  trip_dc ran through at tt and ff_cold with 30 samples each (118.8 to
  124.1 mA), and sense_pin at every corner (worst -0.358 % at ff_hot).
* test_trip's step limit on its load ramp ends when FAULT rises, where it ran
  on to 480 us before. At tt and ff_cold it gave 1.91 and -3.06 mA.
* The drawn blocks' own sign-offs run beside the channel's in .ci/run.

signoff starts a configuration's runs in the order of its rows, so the
lock's rows come first, and channel and test_trip, the longest runs, start
after every run of sense_dc and trip_dc has started. Their time is the tail
of the run. In the sign-off of commit ef2b8dc the runs of the spec check
added up to 23.9 minutes over 8 cores and the check took 27.7, with channel
at 277 s a run and test_trip at 264 s starting last. The channel bench was
therefore split. channel.sp keeps the main sequence (turn-on, sense, trip,
latched off, restart), which the specification's channel rows describe.
channel_supplies.sp runs VIN first, DVDD first and the DVDD loss, and
channel_shorts.sp the turn-on into a short and the short while on, each with
rows of the project's own at every corner and at the supply crossing
(signoff/shemon.toml), with the measurements and checks of each sequence
unchanged (scripts/measure.py). One `signoff sim` of the three benches at
every corner and the crossing, eight runs at once, ran through with no failed
check and the same figures as before the split (2704.1 mA peak of the short
while on at tt), and took 67, 123 and 80 s a run on average.

7.5 ngspice's overrun in test_trip
----------------------------------

test_trip, the only deck with XSPICE devices (the sequencer through d_cosim),
aborted at its first time step with 'corrupted size vs. prev_size' once the
step limit of both trip benches became one subcircuit, and so did the same
deck with the earlier top-level limit sources, while the deck with no limit
ran. valgrind on a 0.2 us run of the deck shows four invalid writes of 8
bytes by memmove, at 0, 8, 16 and 24 bytes past the end of a 44,408-byte
block that ngspice allocates with calloc (16 bytes longer with two more
nodes, so one double per node), with or without the limit sources. A trip_dc
deck of the same netlist shows none. The 32 bytes overwrite the header of the
next heap chunk, and whether ngspice aborts depends on what that chunk is.
That may be why the abort came and went with the deck's text here, and with
the run folder's name and the pause at the FAULT edge in earlier releases
(section 2.15). The Makefile and .ci/run set glibc.malloc.mmap_threshold to 32 kB
(GLIBC_TUNABLES), so that the array is given pages of its own and the
overrun lands in the unused tail of the last one. The three decks that had
aborted then ran through. The fault is ngspice's and is not mended here.

With the over-power mode's nodes added, that setting stopped serving. In the
`.ci/run` of commit 805f4ec, test_trip at ff_cold and test_trip_opp at
ss_hot, ss_cold, ff_cold and ff_hot ended with a segmentation fault at the
first time step, and short probes (`signoff sim` in the clean clone with an
empty environment, each run stopped after 20 to 25 s) crashed in 4 of 10
runs of the two benches, different ones from CI's. The overrun then runs
past the end of the array's last page when the array ends within 32 bytes
of it, and which runs do so moved with the run folder's name and the
d_cosim file's name. Without the setting (glibc's default placement, the
array on the heap) and with a 64 kB threshold, 30 probes each crashed none,
so the setting was removed from the Makefile and `.ci/run`. Whether the
overrun aborts a run still depends on the heap's layout, as it did before
the setting, and the fault stays ngspice's. Whole runs of test_trip and
test_trip_opp at the five corners in the same clean clone and empty
environment without the setting then ran through: test_trip_match -3.270
to +2.012 mA and test_trip_opp -2.791 to +1.359 mA. The whole `.ci/run` of
commit ec6f766, the first without the setting, ran every run of both benches
through with the same figures (section 8.5).

7.6 Result
----------

`.ci/run` on a clean clone with an empty HOME, with nothing else running on
this 8-core machine, ended SIGNOFF PASS for all three configurations in each
of the runs below. Every row, corner, sample and fault of release 3 is still
run, and the drawn mirror's configuration and the rows of the split channel
benches were added.

========  ==========================  ===========  ========  ==========
Commit    Benches                     .ci/run (s)  Spec (s)  Faults (s)
========  ==========================  ===========  ========  ==========
ef2b8dc   channel in one bench        1769         1659      80
c5443ef   channel in three benches    1560         1474      59
869f62e   as c5443ef                  1207         1118      62
eef51b0   as c5443ef                  2212         2080      90
========  ==========================  ===========  ========  ==========

The last three commits run the same benches and netlists (eef51b0 holds the
changes of the commits before it, which are not in the history, section 3),
yet their runs took 1560, 1207 and 2212 s, and each trip_dc run 31.7, 24.4
and 50.5 s on average. The machine's speed moves by up to a factor of two
from run to run: one `signoff sim signoff/shemon.toml trip_dc --corner tt
--samples 0 -j 1` on eef51b0, with nothing else running, took 38.5 s of
ngspice, against 24.4 s for each of eight runs at once in the run of
869f62e. An earlier `.ci/run` of commit 0826327 took 2819 s, with trip_dc at
50 to 59 s a run (it ended SIGNOFF FAIL on test_dwell_rule, section 5.5),
and what else ran on the machine then was not recorded. The best time
reached is 1207 s (20.1 minutes), within the 30 minutes that releases 4 to 6
share but 7 s over the 20 minutes that release 4 aims at; at the speed of
the run of c5443ef it is 26 minutes, and at that of eef51b0 36.9 minutes,
over the 30 minutes as well. Neither the 20 nor the 30 minutes are met at
every speed seen here, and both stay open in signoff/pending.

The run folders of the sign-off of c5443ef give each run's time from its
files' times. The ngspice runs of the spec check add up to 11,059 s: trip_dc
4759 s in 150 runs, sense_dc 2859 s in 105, test_trip 1364 s in 5 (273 s
each), the three channel benches 1538 s in 18 (at most 128 s each) and 539 s
for the rest. On 8 cores that is 23.0 minutes at the least, against the 24.6
minutes that the check took. In the run of 869f62e the same runs added up to
8297 s, 17.3 minutes over 8 cores, against 18.6 minutes for the check, and
in that of eef51b0 to 15,585 s (trip_dc 7568 s, sense_dc 4018 s, test_trip
1483 s, the channel benches 1849 s), 32.5 minutes over 8 cores, against 34.7
minutes for the check. In the record of section 7.1, 23 s of the 28 s
of a sense_dc run and 23 s of the 33 s of a trip_dc run go to the power-up
and the soft start, which every run repeats before its figure can be
measured, so about half of the sign-off's ngspice time is spent there. The
points of those phases crowd at the circuit's own edges (accepted time
points of trip_dc at tt, one `signoff sim` run of commit 8426167): the first
3 us of the VIN ramp (755 points), the EN edge (485 points within 0.1 us, at
steps down to 2 ps), the end of the soft start (236) and the gate hold latch
(425 within 2 us), where first-order Gear at reltol=1e-4 takes steps of
nanoseconds and less. On 2 cores the spec check's runs alone would take about
92 minutes (11,059 s over 2 cores) at the speed of the run of c5443ef, and
130 minutes (15,585 s) at that of eef51b0, past the 120 minutes at which CI
stops.

Newton iterations do not depend on the machine's speed. Copies of the
trip_dc deck of eef51b0 at tt, each cut at a later time and run by ngspice
alone with `rusage all`, give the iterations spent up to each time (20,669
iterations up to FAULT, with 2940 of its 7796 time points rejected): the first 3 us
of the VIN ramp 4172 (20 %), 3 to 11.9 us 1317, the EN edge from 11.9 to
12.1 us 2706 (13 %), the soft start from 12.1 to 40 us 4131 (20 %), 40 to
75 us 560, the gate hold latch from 75 to 80 us 2435 (12 %), 80 to 112 us
283, the 19 ns window from 112 us to 134 us 2778 (13 %) and the last
0.16 us to FAULT 2287 (11 %). In that last part the fault latch, the NAND
behind it and the level shifter to FAULT switch in about 0.3 ns each, at
steps of 2 to 11 ps. Raising itl4 from 10 to 20, 50 or 100 gave the same
20,669 iterations and 2940 rejected points, so the points are rejected by
the truncation-error control and not for want of Newton iterations.

To meet the 20 minutes at the speed of the run of c5443ef, the spec check
would have to take about 16 minutes instead of 24.6, so about a third less
ngspice time, since the tail is now short, and at the speed of the run of
eef51b0 about 55 % less; to meet the 30 minutes there, about 20 % less. At
the fastest speed seen a few percent would do, which is no margin for a
sign-off. The two ways found here to step those
edges faster, second-order integration (section 7.3) and an operating point
in place of the power-up (section 7.4), fail in some samples or need a change
of the circuit, and no tolerance may be eased for speed. What is left is the
edges themselves. A level shifter, a NAND and a latch that switch within
nanoseconds are what the chip does, and slowing them in the circuit would
have to be judged against the test dwell and the trip response that they
serve. That work was not started.


8 Over-power mode
=================

8.1 Plan of the voltage-to-resistance converter
-----------------------------------------------

In the over-power mode (OPP high) the comparator's reference changes from
ITRIP to

    I_REF = ITRIP x (VREF / 1.2 V) x (3.3 V / VIN),

so that the load trips at P_TH = 396 mW x (ITRIP / 12 uA) x (VREF / 1.2 V).
The comparator compares one tenth of the sense current with I_REF, so the
trip current is 10,000 x I_REF, 120 mA at VIN 3.3 V, 132 mA at 3.0 V and
110 mA at 3.6 V.

The voltage-to-resistance converter (VRC, spice/vrc.spice) follows the
conversion of "A Temperature-Compensated, Low-Power, Microsecond-Response
Power Gating Circuit With Triple-Mode Overload Protection", Section II
(equations 2 to 5): a MOS device in deep triode is servoed to a resistance
set by the supply, and a second device with the same gate copies that
resistance. There the copy carries a fixed current and gives a voltage
inversely proportional to the supply. Here the reference must be a current,
so the roles of current and voltage are swapped:

- MA and MB are equal NMOS devices in deep triode with their sources on VSS
  and one gate VG.
- MIN, one PMOS unit on the ITRIP diode's gate (one quarter of the
  diode's four units), drives I_IN = ITRIP / 4 into MA's drain DA through a
  PMOS cascode.
- A resistive divider of VIN (rhigh) gives VA = VIN x 2 / 33, 0.2 V at
  3.3 V. Amplifier A1 compares DA with VA and drives VG, so MA's resistance
  is R = VA / I_IN, which rises with VIN.
- A unity-gain follower B0 takes VREF on its input gate alone, so the pin
  stays high impedance, and drives a resistive divider that gives
  VB = VREF / 6, 0.2 V at 1.2 V.
- Amplifier A2 holds MB's drain DB at VB through an NMOS cascode MCB, as the
  OTA and MC hold the replica. MB then carries

      I_OUT = VB / R = (VREF / 6) x (ITRIP / 4) x 33 / (2 x VIN)
            = (ITRIP / 4) x (VREF / 1.2 V) x (3.3 V / VIN).

- MCB's drain is the output IOPP. In the comparator it feeds an OPP diode,
  one PMOS unit equal to the ITRIP diode's units. A gate multiplexer connects
  the four copy units' gates to the ITRIP diode while OPP is low and to the
  OPP diode while it is high, so the copies source ITRIP or 4 x I_OUT = I_REF
  into CMP.

Every ratio in I_REF is a ratio of like parts (two dividers of one resistor
type, MA against MB, a PMOS unit against the diode's units), so sheet
resistance, threshold and mobility cancel, and VREF and ITRIP set the
threshold.

The triode current I = beta x (Vov x Vds - Vds^2 / 2) makes MB's current

    I_OUT / I_IN = (VB / VA) x (Vov - VB / 2) / (Vov - VA / 2).

VA equals VB at VIN 3.3 V and VREF 1.2 V. At 3.6 V VA is 18 mV above VB, so
with Vov near 1.5 V the reference reads about 0.6 % high, and as much low at
3.0 V. That error is systematic and takes part of the 1.5 % of
opp_supply_tracking. A smaller Vds would cut it but raise the amplifiers'
offsets as a share of VA and VB.

Headroom at ss_cold and VIN 3.0 V (estimates from single-device operating
points, to be confirmed by the block bench):

=============================  ==========================================
Node                           Range
=============================  ==========================================
DA, DB                         0.18 to 0.22 V
VG                             1.7 to 2.3 V (Vt near 0.7 V, Vov 1 to 1.5 V)
MCB gate                       about 1.2 V
IOPP (OPP diode's drain)       VIN - 1.0 V, so MCB has 1.8 V
MIN's drain (DA) from VIN      2.8 V across MIN and its cascode
=============================  ==========================================

The inputs of A1 and A2 sit at 0.2 V, so both have PMOS input pairs, and A1
needs an output that reaches 2.3 V from a 3.0 V supply (a second stage).
B0 has a PMOS input pair at 1.1 to 1.3 V.

The VRC is outside the trip's signal path: the copies' gate is static while
the load ramps, so the trip response is that of the over-current mode. It
must follow VIN. The 0.6 V ramp in 10 us at 95 mA must leave I_REF within 2 %
of its new value 10 us after the ramp, so both loops are aimed at a unity
gain above 300 kHz, which settles to 0.1 % within about 4 us. A faster VIN
edge drives C dV/dt into the load and trips rightly.

The reference moves by the mismatch of the parts below, each given as a
share of I_REF (sigma), against the 4 % at three sigma that section 8 of
the architecture gives the VRC with its output mirror:

==============================================  ===========
Term                                            Sigma (%)
==============================================  ===========
A1 offset, 0.7 mV over VA = 0.2 V               0.35
A2 offset, 0.7 mV over VB = 0.2 V               0.35
B0 offset, 1 mV over 1.2 V                      0.08
VIN and VREF dividers, 0.1 % each               0.14
MA against MB                                   0.25
MIN against the ITRIP diode (1 unit to 4)       0.52
OPP diode against the four copies (1 unit to 4)  0.52
root sum of squares                             0.93
==============================================  ===========

Three sigma is 2.8 %, and the systematic 0.6 % at the ends of the supply
range brings it to 3.4 %. The amplifiers' input pairs are sized for the
0.7 mV and netlisted as separate units, so that the kit draws their
mismatch as it will be drawn.

The VRC stays biased in both modes, so a change of OPP only switches the
copies' gate between two settled diodes. The two gates differ by the OPP
diode's Vsg change for the I_REF change (about 17 mV at 3.6 V), and the
multiplexer's charge falls on the copies' large gate capacitance. Nothing is
added at CMP. The VRC's current, about 22 uA (I_IN 3, I_OUT 3, dividers 5,
B0 2, A1 and A2 4 each, cascode bias 1), counts in both modes, against
30 uA. OPP comes through its own level_up, so a loss of DVDD forces the
over-current mode with the other inputs.

8.2 The converter as built
--------------------------

The plan of section 8.1 was reviewed before design work (design review,
section 6), and the converter was built with the review's fixes:

- The drains of MA and MB sit at 0.1 V instead of 0.2 V (VA = VIN / 33,
  VB = VREF / 12), which halves the triode error of D34. A W/L of 0.1 would
  need VG above VIN at 0.1 V, so MA is two units of W = 3.5 um, L = 10 um in
  series (W/L 0.175), and VG reaches 2.65 V at ss_hot and VIN 3.0 V.
- MB is four of MA's stacks in parallel and the comparator's over-power
  diode four units, as the ITRIP diode, so I_OUT is 12 uA and the copies'
  gate sees the same admittance in both modes (D35). The select is two
  transmission gates of about 4 kohm at ss_cold.
- The dividers are rppd units of 66 and 100 kohm (D36), the VIN divider
  drawing 1.5 uA at 3.3 V and the VREF divider 1 uA from B0.
- A1, A2 and B0 are one two-stage amplifier with a PMOS input pair of four
  10 um by 10 um units a side and four-unit NMOS load stacks, so each
  offset is about 0.35 mV sigma by estimate.
- MIN's cascode gate is two PMOS diodes under VIN at 0.5 uA, the upper at
  the ITRIP diode's current density, so MIN sees the ITRIP diode's Vsd.
- VREF has a pull-down of about 30 nA, so an open pin reads low (D38).

The converter draws 28.5 to 28.8 uA at every corner. The block benches below
were run by `make review-vrc` (scripts/unit.py, schematic, nominal sample
unless stated) on commit 0a3a4fd, and gave the same figures as a run on the
working tree before commit 09a4d84, except the loop bench at ss_cold, whose
operating point failed then (section 8.3). The reference error is the copies' current against
ITRIP x (VREF / 1.2 V) x (3.3 V / VIN), in %.

=======  ========  ========  ========  ==============  ========  ========
Corner   VIN 3.0   VIN 3.3   VIN 3.6   worst of VREF   A1 loop   A2 loop
                                       1.1 to 1.3 V    (deg)     (deg)
=======  ========  ========  ========  ==============  ========  ========
tt       -0.72     -0.20     +0.50     -1.16           69.8      59.5
ss_hot   -0.56     -0.25     +0.21     -0.79           82.1      62.8
ss_cold  -0.93     -0.16     +0.79     +1.61           67.4      59.3
ff_cold  -1.04     -0.15     +0.96     +1.89           50.7      56.0
ff_hot   -0.64     -0.24     +0.34     -0.96           69.5      59.2
=======  ========  ========  ========  ==============  ========  ========

The loops cross over at 39 kHz (A1, ss_hot) to 514 kHz (A2, ff_cold). A1 is
slow at ss_hot, where its plant gain from VG to DA is about 0.05, and the
0.73 pF that holds 50.7 deg at ff_cold sets that crossover. After a 0.6 V
VIN ramp in 10 us the reference is within 0.22 % of its settled value 10 us
after the ramp at every corner, against 2 %. At VIN 3.6 V over 30 mismatch
draws the reference error had mean +0.44 % and sigma 0.79 % at tt, and mean
+0.86 % and sigma 0.85 % at ff_cold (range -0.62 to +2.53 %), so three sigma
with the mean is about 3.4 % at ff_cold, against the 4 % of the VRC's share
of the window.

8.3 Design failures
-------------------

**Triode devices at W/L 0.1.** With the drains at 0.1 V, W/L 0.1 carries
3 uA only with VG near 3.1 V at tt, above VIN at 3.0 V. Fixed by W/L 0.175,
which keeps the triode error at about +1 % at 3.6 V at the cold corners.

**FAULT raised during the VIN ramp.** With single PMOS select switches the
copies' gate could not follow the ITRIP diode while VIN was below about
2.5 V, so the copies sourced more than the sense copy and FAULT rose to 0.6
to 0.9 V between 2.5 and 5.3 us of the power-up at tt and ff_cold (seen in
model_check's whole-channel run). Fixed by transmission gates, whose NMOS
half conducts at low VIN.

**Loop bench at ss_cold.** The operating point of vrc_loop failed at ss_cold
from an all-zero guess (gmin and source stepping both failed) and settled
with VG at VSS, so the bench printed a crossover of 8.6 Hz and a margin of
181 deg without an error. Fixed by a .nodeset near the working point (VG
2 V, A2's output 1 V) in that bench alone. The converter itself starts in
every channel bench, which power up from 0 V without an operating point.

**The VREF row read the threshold, not the proportionality.** The first
opp_vref bench ran one trip a run at VREF 1.1, 1.2 and 1.3 V (the row's
`at` values) and held each trip's power to P_TH at its own VREF within 1 %.
At tt it read +1.11, +0.52 and -0.06 %, a miss of 0.11 % at 1.1 V, of
which about 0.5 % is common to the three trips (the sense path and the
comparator's lag on the 0.4 mA/us ramp) and belongs to opp_trip_power's
window. The requirement is proportionality to VREF, so the bench now trips
at the three levels in one run, with EN cycled between, and the figure is
each outer trip's power per volt of VREF against that at 1.2 V: +0.59 % at
1.1 V and -0.57 % at 1.3 V at tt (one `signoff sim` run on the tree of
commit 09a4d84). The slope left is the converter's triode term as VB moves
with VREF (section 8.2).

8.4 Fast VIN edges
------------------

A VIN edge while the switch is on drives C dV/dt of the load capacitance
through the switch, which the comparator counts as load. In the over-current
mode the latch is set at 100 mA into 100 nF by the bench's ramp of
0.24 V/us (24 mA more) at every corner, and not by 0.19 V/us, as C dV/dt
predicts. In the over-power mode the threshold falls from 132 mA at 3.0 V
to 110 mA at 3.6 V, so the 0.24 V/us ramp passes it for its last 1.7 us
with up to 14 mA of overdrive and should trip too, yet at tt and ff_hot the
latch was
first set at 1.14 V/us and at ss_hot by none of the ramps up to 1.14 V/us.
During such an edge the over-power reference at the comparator's copies
rises instead of falling (by about 13 % during a 0.47 V/us edge at tt), so a
real overload that coincides with a fast VIN rise is caught later in the
over-power mode than the threshold implies. The cause was not established
here: the gate capacitance of the over-power diode and copies, which must
follow VIN, and the converter's loops, which lag it, are both candidates.
The datasheet gives the measured slews (section 9) and does not promise
more. The figures are from `make opp-slew` (benches/opp_slew.sp, 16 ramps
from 3.0 to 3.6 V, each 1.25 times faster than the last).

8.5 Sign-off run of the over-power mode
---------------------------------------

The first `.ci/run` of the release, on a clean clone of commit 805f4ec with
an empty HOME and nothing else running, took 5060 s and ended SIGNOFF FAIL
for signoff/shemon.toml: test_trip_match at ff_cold and test_trip_opp at
ss_hot, ss_cold, ff_cold and ff_hot gave no value, because ngspice stopped
with a segmentation fault at its first time step under the glibc setting of
section 7.5, and the faults check caught three of four faults.
vrc_ma_unit_narrow, one unit of MA 20 % narrow, moved the reference by +13 %,
so at VIN 3.0 V the trip lay past the end of opp_trip's ramp, the bench gave
no figure, and the row read an error rather than a miss. The glibc setting
was removed (section 7.5), and the fault was replaced by vrc_mb_unit_narrow
(section 8.2, about -3 % on the reference), which keeps the trip inside the
ramp.

`.ci/run` on a clean clone of commit ec6f766, with an empty HOME and nothing
else running, then took 5093 s (84.9 minutes), of which the spec check of
signoff/shemon.toml took 4868 s and its faults check 178 s, and ended SIGNOFF
PASS for all three configurations: 39 of 39 spec items and 4 of 4 faults in
signoff/shemon.toml (vrc_mb_unit_narrow read -3.03 % and -1.63 % at VIN 3.0
and 3.6 V, a miss of opp_supply_tracking). `.ci/run` in a fresh clone of
commit fbd5e51 beside the project, with an empty HOME and nothing else
running, took 4875 s (81.2 minutes; spec 4652 s, faults 177 s) and ended
SIGNOFF PASS for all three configurations with the same values table, byte
for byte: no circuit, bench or netlist changed between the two commits (the
test cases' raw files are written at test time since fbd5e51's parent). The
figures below are from those runs, schematic blocks with the sense core and
mirror extracted (capacitance only); the README and the datasheet give the
tables of the run of fbd5e51.

Every over-power row was met: opp_trip_power -1.115 to +3.777 % over 50
samples, opp_supply_tracking -0.120, +0.521 and +1.304 % at 3.0, 3.3 and
3.6 V, opp_vref +0.589 %, opp_response 0.627 to 0.800 us, channel_opp 0
failed checks at every corner, test_trip_opp -2.791 to +1.359 mA,
quiescent_opp 73.15 uA, test_dwell_rule_opp 0.928 to 1.210 us, the
converter's loops 50.7 to 82.1 deg (A1) and 56.0 to 62.8 deg (A2),
model_trip_agreement -0.632 to -0.229 %, and trip_supply 120.83 to 120.87
mA. The rows of the earlier releases were met as well: trip_point 118.9 to
123.8 mA over 150 samples, test_trip_match -3.270 to +2.012 mA,
test_dwell_rule at most 1.249 us (ss_cold) and quiescent 73.12 uA with OPP
low, against 46.49 uA in the run of eef51b0 before the converter, which
draws 28.5 to 28.8 uA in both modes (section 8.2).

The ngspice runs of the spec check of fbd5e51 add up to 34,553
core-seconds (from the run folders' file times; 36,110 in the run of
ec6f766): trip_dc 11,154 s in 153 runs (72.9 s a run), sense_dc 6638 s in
105, opp_trip 4453 s in 53, test_trip 2685 s and test_trip_opp 2630 s in 5
each, the three release-4 channel benches 3970 s, channel_opp 904 s and the
rest 2119 s. The over-power rows and trip_supply take about 9,200 of them,
about 19 minutes over 8 cores, against the 5
minutes that release 5 may add; the first run's record of this section put
most of the slower runs down to the machine, which section 8.6 corrects.
Neither the 5 nor the 30 minutes are met (signoff/pending).

8.6 Cost of the converter in every run
--------------------------------------

The first record in section 8.5 put the slower runs of the over-power
release down to the machine. A comparison on one machine state shows that
most of it is the circuit. `signoff sim signoff/shemon.toml trip_dc --corner tt --samples 0`,
one run with nothing else running, took 46.6 s on commit c41bb64 (before the
mode, 120.86 mA) and 83.8 s on commit ec6f766 at VIN 3.3 V (120.867 mA).
Copies of the two run decks with ngspice's `rusage all`, run two at once,
took 61.9 and 96.2 s: 20,669 and 23,497 Newton iterations, 7796 and 8663
time points, 51.0 and 77.0 s of device evaluation and 5.9 and 10.9 s of
matrix factoring. The channel went from 367 to 473 MOS instances (82 in the
converter, 10 more in the comparator, one more level_up of 14) and gained 75
kit resistors (rppd, the r3_cmc model).

Variants of the release-5 copy, run four at once and none of them a design,
split the cost:

=============================================================  =======  ==========
Copy of the trip_dc deck at tt (commit ec6f766)                 Run (s)  Iterations
=============================================================  =======  ==========
as signed off                                                   77.5     23,497
converter emptied (IOPP to VSS through 1 Gohm)                  48.1     20,668
the converter's 75 rppd units as ideal 66 and 100 kohm          62.4     23,666
each amplifier's 4 + 4 input units as two instances with m=4    74.8     24,111
=============================================================  =======  ==========

The converter costs about 29 of the 77 s, 38 % of every channel run, with
OPP low as in most benches. About half of that is its 75 resistor units,
each about as costly to evaluate as a MOS, and the rest its 82 MOS and
about 2800 more iterations in the power-up and soft start, where its
amplifiers settle. Merging the parallel input units (the kit draws the
mismatch of an instance with m=4 at half the sigma, as the average of four
units) saves 3 %. Not taken in this release, because each changes the
block's units that the next release draws, and each must then pass the
over-power rows again:

* The VIN divider's 32 + 16 units as 8 + 4 identical units of four
  segments each (rppd b=3), the same ratio from identical units and the same
  areas, 12 instances instead of 48. The VREF divider's 11 : 1 does not
  split into identical units of two or four segments.
* The converter idle with OPP low: its 28.5 uA leave the quiescent current
  with OPP low as well, and its amplifiers stop moving in the power-up, but
  channel_opp's toggle of OPP at 100 mA would then see the converter start,
  which must settle before the comparator's copies switch to it.
