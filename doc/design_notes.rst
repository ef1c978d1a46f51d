=====================
shemon design notes
=====================

1 Feedback loops and bias
=========================

The channel has one analog feedback loop, the drain-equalising loop through
the OTA, the cascode MC and the replica. Its stability is shown by the
sense_loop testbench, which opens the loop between the OTA output and the MC
gate with a Tian probe at 10 and 150 mA. The bias block has no self-biased
loop, because every current is mirrored from IBIAS, so it has no start-up row.
The fault latch, the Schmitt trigger and the level shifters are bistable and
are set by real edges or by their power-up skew.

2 Design failures
=================

Each entry gives the failure met while building, its cause and its fix.

2.1 On-resistance above the plan
--------------------------------

The 1000 units measure 0.62 ohm at tt and 0.90 ohm at ss_hot (switch_ron),
where the plan assumed 0.4 and 0.65 ohm. The hv PMOS at L = 0.5 um carries
less current per width than assumed. The limit of 1.0 ohm is met, and the
stretch goal of 0.7 ohm is missed. A larger array is the fix and is left
for the corner work.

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
latch set, because gmin stepping loses the hint. The transient testbenches
hold the latch reset through the operating point with .ic, released at
t = 0, and fail unless GATE is low at the start.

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
  0.38 mV over 30 samples. The compensation was cut from 3 pF to 1.2 pF for
  settling.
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
are written as plain resistors, the form an extraction gives to wires.
