=====================================================
shemon high-side load switch with current sense
=====================================================

1 Description
=============

shemon is a high-side PMOS load switch for the pixel-array supply of an
image sensor, built from sg13_hv devices of the IHP SG13G2 PDK. It senses
the load current linearly by on-resistance ratio and latches the switch off
when the load passes 120 mA. A replica PMOS, one unit of the 1000-unit main
switch, shares the switch's gate and source strap and is placed among its
fingers. An OTA drives a PMOS cascode so that the replica's drain follows
the switch's drain strap, so the replica carries 1/1000 of the load current.
A cascoded NMOS mirror delivers this current to the ISENSE pin (1 uA per mA
of load) and, divided by 10, to a current comparator whose reference is
mirrored from ITRIP. The comparator sets a fault latch that pulls the gate
to VIN until EN is taken low and high again.

A 5-bit DAC adds 5 uA steps to the sense path while TEST is high, so a
tester can find the trip point with no load current. The trip-search
sequencer steps the DAC code upward from 0 and reports the first code that
sets the fault latch. It is the only logic in the IP and is built from the
PDK's standard cells on DVDD.

The block diagram shows the signal path.

::

   VIN ── Rbus ─┬─ SRC ───────────────┬──────────────────────────────
                │ S                   │ S
        MAIN 1000 units        REPLICA 1 unit          (common GATE)
                │ D                   │ D
   VOUT ── Rbus ┴─ DRN ─► OTA + ◄── OTA - ─► cascode MC
                                                │ ILOAD / 1000
                              DAC (TEST) ──────►┤
                              sense mirror ─────┼──── 1:1 ──► ISENSE
                                                │ 1:10
   ITRIP ─► PMOS mirror ─► comparator with hysteresis ─► TRIP
   EN, TEST, CODE<4:0> ─► level_up ─► gate driver and fault latch ─► GATE
                                            └─► level_down ─► FAULT
   sequencer (DVDD) drives TEST and CODE<4:0> and reads FAULT

2 Pins
======

The IP has the pins in the following table. Logic pins are in the DVDD
domain, so the chip's core logic drives them directly.

=========  =========  ==================  ==========================================
Pin        Direction  Domain              Function
=========  =========  ==================  ==========================================
VIN        supply     3.0 to 3.6 V        switch input and analog supply
VOUT       output     VIN                 switched supply to the pixel array
VSS        supply     0 V                 ground
DVDD       supply     1.08 to 1.32 V      logic supply of the level shifters and
                                          the sequencer
EN         input      DVDD                high turns the switch on, low clears the
                                          fault latch
FAULT      output     DVDD                high while the fault latch is set
TEST       input      DVDD                high enables the DAC and its bias
CODE<4:0>  input      DVDD                DAC code, 5 uA a step into the sense path
ISENSE     output     0.9 V to VIN-0.5 V  sense current sink, 1 uA per mA of load
IBIAS      input      current             10 uA reference sourced into the IP
ITRIP      input      current             reference drawn out of the IP, sets the
                                          trip point
OPP        input      DVDD                high selects the over-power trip, low the
                                          over-current trip
VREF       input      1.1 to 1.3 V        voltage standard for the over-power
                                          threshold, high impedance
=========  =========  ==================  ==========================================

3 Absolute ratings
==================

The ratings in the following table are the limits over which the design has
been simulated. No stress beyond them has been simulated, and none is
characterised.

==================================  ==================  =================================
Parameter                           Rating              Note
==================================  ==================  =================================
VIN to VSS                          at most 3.6 V       top of the simulated supply range
DVDD to VSS                         at most 1.32 V      top of the simulated supply range
Junction temperature                -40 to 85 C
Switch gate to source, abs(Vgs)     3.6 V at VIN 3.6 V  9 % over the 3.3 V oxide rating
==================================  ==================  =================================

The gate oxide of the sg13_hv devices is made for a 3.3 V supply. Once the
soft start has ended the gate driver holds GATE at VSS, so abs(Vgs) of the
switch equals VIN and reaches 3.6 V at the top of the supply range. No clamp
is fitted, because a clamp at VIN - 3.3 V would cost on-resistance at 3.0 V.
The lifetime effect of this exposure has not been assessed and must be
accepted by the product that uses the IP.

4 Operating conditions
======================

The IP meets section 5 under the conditions in the following table.

==================================  ===============================================
Condition                           Value
==================================  ===============================================
VIN                                 3.0 to 3.6 V
DVDD                                1.08 to 1.32 V, in any order with VIN
Temperature                         -40 to 85 C
EN at power-up                      held low until VIN has reached 3.0 V
Load current during turn-on         at most 70 mA until the soft start has ended
IBIAS                               10 uA sourced into the pin
ITRIP                               12 uA drawn out of the pin for a 120 mA trip
ISENSE voltage                      0.9 V to VIN - 0.5 V
Sequencer clock                     10 MHz on DVDD
==================================  ===============================================

EN low resets the fault latch, so the chip's power-on reset must hold EN low
while VIN ramps. The IP powers up with the switch off and the latch reset in
either order of VIN and DVDD. The comparator compares one tenth of the sense
current with ITRIP, so the trip point is 10 mA per uA of ITRIP. The soft
start limits the current into a 100 nF load to 30 mA, and a load of up to
70 mA during turn-on does not trip the latch. If DVDD is lost while VIN is
present, the switch turns off and stays off until EN rises again after DVDD
has returned.

5 Electrical characteristics
============================

The following table gives every row of the specification with its limit,
its worst figure over the corners and samples of one sign-off run, and the
netlist it was simulated on. The corners are typical (tt, 3.3 V, 27 C) and
the extremes of process, supply and temperature (ss at 3.0 V and ff at
3.6 V, each at -40 and 85 C). The sense core and the sense mirror are
simulated from their extracted layouts (capacitance only, the fingers of each
schematic instance merged into one device) and the other blocks from their
schematics. Rows with a
sample count are run over fixed-seed mismatch samples. The table is written
by ``make datasheet`` from the last full sign-off run and is never edited by
hand.

.. electrical characteristics: written by scripts/tables.py, do not edit

Generated by scripts/tables.py from ``build/signoff/shemon/spec/values.csv`` of the run ``signoff run signoff/shemon.toml``
on commit fbd5e51.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 18 16 8

   * - Parameter
     - Limit
     - Figure
     - Where
     - Source
     - Status
   * - Sense nonlinearity from 10 to 150 mA, share of 150 mA full scale, transistors (sense_inl)
     - at most 0.75 %
     - 0.06562 %
     - ss_hot (worst of 5)
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic
   * - Sense current at 100 mA load against 100 uA, extracted sense core (sense_gain_error)
     - -3 to 3 %
     - -0.1954 %
     - ff_hot (worst of 5)
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic
   * - Untrimmed offset referred to load current, mean plus and minus 3 sigma (sense_offset)
     - -5 to 5 mA
     - -2.485 to 2.646 mA
     - tt, 3sigma of 100 samples
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic
   * - Load current that sets the fault latch on a slow ramp, nominal 120 mA, every sample (trip_point)
     - 108 to 132 mA
     - 123.8 mA
     - ff_hot sample 30 (worst of 150)
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic
   * - 60 to 240 mA step with 1 us edge, load crossing 120 mA to switch current below 10 mA, extracted (trip_response)
     - at most 5 us
     - 0.7825 us
     - ss_hot (worst of 5)
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic
   * - Trip found by the test-mode DAC search minus trip by real load current (test_trip_match)
     - -10 to 10 mA
     - -3.27 mA
     - ff_hot (worst of 5)
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic
   * - Switch on, zero load, DAC off, every supply and reference current (quiescent)
     - at most 180 uA
     - 73.12 uA
     - tt (worst of 1)
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic
   * - VIN to VOUT at 100 mA (switch_ron)
     - at most 1 ohm
     - 0.6203 ohm
     - ss_hot (worst of 1)
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic
   * - VIN to VOUT at 100 mA (switch_ron_stretch)
     - at most 0.7 ohm
     - 0.6203 ohm
     - ss_hot (worst of 1)
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic (stretch)
   * - Current into VOUT held at 0 V with the switch off, 85 C (off_leakage)
     - at most 1 uA
     - 0.3072 uA
     - ff_hot (worst of 2)
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic (stretch)
   * - Turn-on, sense, trip, latched off, restart after EN is cycled (channel_typical)
     - at most 0
     - 0
     - tt (worst of 1)
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic
   * - Turn-on, sense, trip, latched off, restart after EN is cycled (channel_corners)
     - at most 0
     - 0
     - tt (worst of 5)
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic
   * - Drain-equalising loop through the OTA and the cascode (loop_phase_margin)
     - at least 45 deg
     - 50.54 deg
     - ff_cold iload=10m, saturated at 20 mA (worst of 10)
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic
   * - Drain-equalising loop through the OTA and the cascode (loop_gain_margin)
     - at least 10 dB
     - 13.39 dB
     - ff_cold iload=10m, saturated at 20 mA (worst of 10)
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic
   * - Verilog-A sense output at 100 mA against the extracted transistors (model_agreement)
     - -2 to 2 %
     - 0.2889 %
     - ff_hot (worst of 5)
     - Verilog-A model against the extracted core
     - met on the schematic
   * - Self-checking bench around the channel's behavioural model (sequencer_bench)
     - at most 0
     - 0
     - tt (worst of 1)
     - sequencer RTL in Icarus
     - met
   * - Outputs after reset in Icarus (sequencer_reset)
     - at most 0
     - 0
     - tt (worst of 1)
     - sequencer RTL in Icarus
     - met
   * - Routed with the kit's stock OpenROAD flow (sequencer_route)
     - at most 0
     - 0
     - tt (worst of 1)
     - sequencer routed in standard cells
     - met
   * - Slow corner, 5 % derate (sequencer_setup_slow)
     - at least 0 ns
     - 76.77 ns
     - tt (worst of 1)
     - sequencer routed in standard cells
     - met
   * - Slow corner, 5 % derate (sequencer_hold_slow)
     - at least 0 ns
     - 0.2769 ns
     - tt (worst of 1)
     - sequencer routed in standard cells
     - met
   * - Fast corner, 5 % derate (sequencer_setup_fast)
     - at least 0 ns
     - 78.54 ns
     - tt (worst of 1)
     - sequencer routed in standard cells
     - met
   * - Fast corner, 5 % derate (sequencer_hold_fast)
     - at least 0 ns
     - 0.0801 ns
     - tt (worst of 1)
     - sequencer routed in standard cells
     - met
   * - Verilog-A trip current against the transistors, worse of the over-current and over-power modes (model_trip_agreement)
     - -2 to 2 %
     - -0.6324 %
     - ff_hot (worst of 5)
     - Verilog-A model against the extracted core
     - met on the schematic
   * - Comparator delay for one DAC step to 1 mA over the trip, a third of the 4 us dwell at most (test_dwell_rule)
     - at most 1.333 us
     - 1.249 us
     - ss_cold (worst of 5)
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic
   * - Comparator delay for one DAC step to 1 mA over the over-power trip, a third of the 4 us dwell at most (test_dwell_rule_opp)
     - at most 1.333 us
     - 1.21 us
     - ss_cold (worst of 5)
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic
   * - Over-current trip point on the nominal sample at VIN 3.0, 3.3 and 3.6 V (trip_supply)
     - 108 to 132 mA
     - 120.9 mA
     - tt vdd=3.3 (worst of 3)
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic
   * - Sense gain error at 100 and 150 mA with ISENSE at 0.9 V and at VIN - 0.5 V, worst point (sense_pin_range)
     - -3 to 3 %
     - -0.358 %
     - ff_hot (worst of 5)
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic
   * - Main sequence of the whole channel at ss, -40 C, VIN 3.6 V, DVDD 1.08 V (channel_supply_crossing)
     - at most 0
     - 0
     - ss_cold vdd=3.6 (worst of 1)
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic
   * - VIN first with DVDD late, DVDD first with EN low, DVDD and EN lost while on and restored (channel_supplies)
     - at most 0
     - 0
     - tt (worst of 5)
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic
   * - EN raised into a shorted VOUT, hard short on VOUT while on at 50 mA (channel_shorts)
     - at most 0
     - 0
     - tt (worst of 5)
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic
   * - Supply order and DVDD loss at ss, -40 C, VIN 3.6 V, DVDD 1.08 V (channel_supplies_crossing)
     - at most 0
     - 0
     - ss_cold vdd=3.6 (worst of 1)
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic
   * - Shorts at ss, -40 C, VIN 3.6 V, DVDD 1.08 V (channel_shorts_crossing)
     - at most 0
     - 0
     - ss_cold vdd=3.6 (worst of 1)
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic
   * - Load power VIN x I at the trip on a slow ramp with OPP high against P_TH, every sample (opp_trip_power)
     - -10 to 10 %
     - 3.777 %
     - ff_cold sample 5 (worst of 50)
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic
   * - Over-power trip current against P_TH / VIN at VIN 3.0, 3.3 and 3.6 V (opp_supply_tracking)
     - -1.5 to 1.5 %
     - 1.304 %
     - tt vdd=3.6 (worst of 3)
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic
   * - Over-power trip power per volt of VREF at 1.1 and 1.3 V against that at 1.2 V, three trips in one run (opp_vref)
     - -1 to 1 %
     - 0.5889 %
     - tt (worst of 1)
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic
   * - 60 to 240 mA step with 1 us edge and OPP high, load crossing 0.396 W / VIN to switch current below 10 mA (opp_response)
     - at most 5 us
     - 0.8 us
     - ss_hot (worst of 5)
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic
   * - OPP toggled while on, VIN ramps of 0.6 V in 10 us in both modes, over-power trip, restart (channel_opp)
     - at most 0
     - 0
     - tt (worst of 5)
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic
   * - Trip found by the test-mode DAC search minus trip by real load current, OPP high (test_trip_opp)
     - -10 to 10 mA
     - -2.791 mA
     - tt (worst of 5)
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic
   * - Phase margin of the converter's A1 loop, which servoes MA to VIN / 33 (vrc_a1_phase_margin)
     - at least 45 deg
     - 50.72 deg
     - ff_cold (worst of 5)
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic
   * - Phase margin of the converter's A2 loop, which holds MB at VREF / 12 through MCB (vrc_a2_phase_margin)
     - at least 45 deg
     - 56.03 deg
     - ff_cold (worst of 5)
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic
   * - Switch on, zero load, DAC off, OPP high, every supply and reference current (quiescent_opp)
     - at most 180 uA
     - 73.15 uA
     - tt (worst of 1)
     - extracted sense core and sense mirror, other blocks schematic
     - met on the schematic

.. end of electrical characteristics

The sign-off extracts the drawn blocks with capacitance only, which drops
their wire resistance. The sense gain and the mirror's copies depend on it,
so each drawn block's own row is also run with resistance extracted
(``make review-rc``). The table below is written by that target.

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

6 Typical curves
================

The curves are drawn by ``make datasheet`` (scripts/plots.py) from the raw
files and values of the run named in section 5, except the layouts, which
are drawn by ``make layout-plot``.

.. figure:: ../plots/sense_corners.png

   Sense current and its nonlinearity against load current at every corner
   (sense_dc).

.. figure:: ../plots/trip_spread.png

   Trip point by load current over the mismatch samples of each corner
   (trip_dc).

.. figure:: ../plots/trip_step.png

   Response to a load step from 60 to 240 mA with a 1 us edge, at tt
   (trip_step).

.. figure:: ../plots/test_trip.png

   Test-mode search at zero load followed by EN cycling and a load ramp to
   the trip, at tt (test_trip).

.. figure:: ../plots/trip_supply.png

   Trip current against VIN at tt on the nominal sample, with OPP low
   (trip_dc) and OPP high (opp_trip), beside 120 mA and 396 mW / VIN. Drawn
   from the values of the sign-off run of commit fbd5e51 (schematic blocks,
   sense core and mirror extracted), the run of the tables above.

.. figure:: ../plots/sense_core_layout.png

   Layout of the sense core (replica, neighbouring main units, dummies,
   cascode and OTA) in common centroid.

.. figure:: ../plots/sense_mirror_layout.png

   Layout of the sense mirror (10 input, 10 ISENSE and 1 CMP units over their
   cascodes in common centroid, dummies at the row ends, sources on one VSS
   plate).

7 Test-mode procedure
=====================

The test mode finds the trip point with no load current. The DAC adds
5 uA a code to the sense current, which is 5 mA of load, so the code that
trips the comparator measures the trip point. The sequencer reports the
first code k whose dwell ends with FAULT high. The trip point then lies
between (k - 1) x 5 mA and k x 5 mA, and is reported as (k - 1/2) x 5 mA,
which is within 2.5 mA of the threshold. The sign-off row test_trip_match
compares this figure with the trip by load current in the same run at every
corner.

A tester runs the test mode in the following steps:

1. Power VIN and DVDD with EN low, and apply IBIAS and ITRIP.
2. Raise EN with at most 70 mA of load and wait for the soft start to end.
   The testbench waits 83 us.
3. Remove the load current. Release reset_n and apply the 10 MHz clock.
4. Raise START. The sequencer reads START at its clock edges and starts on
   the first edge at which it sees START high after seeing it low.
5. Wait for DONE. At the default dwell the search takes 43 clocks a code,
   at most 1376 clocks (137.6 us) up to the end of code 31.
6. If ERROR is high, the part fails. ERROR means that FAULT was already high
   at START or that no code up to 31 set the latch.
7. Read RESULT (k) and compute (k - 1/2) x 5 mA.
8. Take EN low and high again. The search ends with the fault latch set and
   the switch off, and only EN clears the latch. EN must rise with at most
   70 mA of load, as at power-up.

The dwell is the number of clocks that each code is held, set on the dwell
port. A dwell of 0 selects the default of 40 clocks (4 us). The dwell must
be at least three times the comparator's delay for one step to 1 mA over
the threshold, so that a code just over the threshold trips within its own
dwell. The sign-off row test_dwell_rule holds that delay to 1.333 us at
every corner. FAULT reaches the sequencer through two flip-flops, so each
code is held two clocks past its dwell and judged on FAULT as it stood when
the dwell ended. A FAULT edge within those two clocks is counted at the next
code.

8 Sequencer timing and ports
============================

The sequencer is clocked on the rising edge of clk, and reset_n clears it
asynchronously. Its ports are given in the following table.

===========  =========  =====  ================================================
Port         Direction  Width  Function
===========  =========  =====  ================================================
clk          input      1      10 MHz clock
reset_n      input      1      asynchronous reset, active low
start        input      1      rising edge starts a search
fault        input      1      FAULT pin of the channel, synchronised inside
dwell        input      8      clocks a code is held, 0 selects 40
test         output     1      TEST pin, high during a search
code         output     5      CODE<4:0> pins
done         output     1      high once a search has ended, cleared by the
                                next START
error        output     1      FAULT high at START, or no code tripped
result       output     5      first code whose dwell ended with FAULT high,
                                held until the next search reports
===========  =========  =====  ================================================

The events of one search, counted in clocks from the edge that sees START,
are given in the following table for a dwell of D clocks (40 by default)
and a trip at code k.

=====================  ================================================
Clock                  Event
=====================  ================================================
0                      START seen, DONE, ERROR and RESULT cleared
1                      TEST high, CODE 0
n (D + 3) - 2          end of the dwell of code n - 1, FAULT sampled
n (D + 3)              code n - 1 judged, CODE holds the bits common
                       to n - 1 and n
n (D + 3) + 1          CODE is n
(k + 1) (D + 3)        FAULT judged high: RESULT k, DONE high, TEST
                       low, CODE 0
=====================  ================================================

Each step takes two clocks. The first keeps only the bits common to the old
and new codes, and the second sets the new code, so a carry never passes
through a higher code. When FAULT is already high at START, the sequencer
raises DONE and ERROR on clock 1 and starts no search. After the dwell of
code 31 ends with FAULT low, it raises DONE and ERROR and returns TEST and
CODE to 0. The sequencer leaves EN to the chip.

9 Over-power mode
=================

With OPP high the switch trips on load power, VIN times the load current,
instead of on load current. The threshold is

    P_TH = 396 mW x (ITRIP / 12 uA) x (VREF / 1.2 V),

so with the nominal references the load trips at 132 mA at VIN 3.0 V,
120 mA at 3.3 V and 110 mA at 3.6 V. The comparator then compares one tenth
of the sense current with ITRIP x (VREF / 1.2 V) x (3.3 V / VIN) instead of
ITRIP. A voltage-to-resistance converter, after "A Temperature-Compensated,
Low-Power, Microsecond-Response Power Gating Circuit With Triple-Mode
Overload Protection", Section II, makes that reference: a triode NMOS is
servoed to a resistance proportional to VIN at a quarter of ITRIP, and four
devices of its size, held at VREF / 12 on the same gate, sink the
reference. The IP's own resistors and devices enter the threshold only as
ratios, so ITRIP and VREF set it.

The fault latch, its clearing by EN and the response to a load step are
those of the over-current mode. OPP may change while the switch is on. The
converter is biased in both modes, so a change of OPP only moves the
comparator's reference between two settled currents. The test mode works in
both modes and finds the trip current at the VIN of the search.

VREF must be driven whenever OPP is high. The pin draws about 30 nA to VSS,
so an open VREF reads low, the reference falls to zero and the switch trips
at once in the over-power mode, which FAULT reports. The IP does not check
the VREF level, so a VREF outside 1.1 to 1.3 V moves the threshold with it,
as a wrong ITRIP does. A loss of DVDD forces OPP low with the other logic
inputs.

The conditions of the over-power mode are given in the following table.
The load limits keep 15 % between the load and the threshold, because the
threshold may lie up to 10 % below P_TH over corners and mismatch.

=========================================  ===============================================
Condition                                  Value
=========================================  ===============================================
VREF                                       1.1 to 1.3 V, from a source of at most 10 kohm
Load when OPP changes while on             at most 85 % of the lower of 120 mA and
                                           P_TH / VIN (94 mA at VIN 3.6 V)
Load while VIN ramps 0.6 V in 10 us        at most 85 % of P_TH / VIN at the VIN reached,
                                           less C dV/dt of the load capacitance
VIN fall while the switch is on            at most 0.6 V in 10 us. A faster fall can set
                                           the latch, and a fall of 0.6 V in 0.6 us sets
                                           it with 10 nF on VOUT at 85 % of P_TH / VIN
                                           (94 mA at VIN 3.6 V).
Load during turn-on with OPP high          at most 70 mA, and at most 85 % of P_TH / VIN
                                           less the 30 mA of turn-on current
=========================================  ===============================================

A rise of VIN while the switch is on drives C dV/dt of the load capacitance
through the switch, which the comparator counts as load: 0.6 V in 1 us into
100 nF adds 60 mA. The largest slew of a rising VIN that does not set the
latch at 100 mA into 100 nF is given in the following table for each corner
and mode. A falling VIN is limited by the table of conditions above.

.. slew: written by scripts/opp_slew.py, do not edit

From `make opp-slew` on commit 85ba30b (schematic blocks with the sense core
and mirror extracted, nominal sample). Each entry is the fastest of the
bench's VIN ramps from 3.0 to 3.6 V that did not set the latch, in V/us,
with the first that did in parentheses.

=======  ====================  ====================
Corner   OPP low (V/us)        OPP high (V/us)
=======  ====================  ====================
tt       0.19 (0.24)           0.91 (1.14)
ss_hot   0.19 (0.24)           1.13 (none tripped)
ss_cold  0.19 (0.24)           0.58 (0.73)
ff_cold  0.19 (0.24)           0.19 (0.24)
ff_hot   0.19 (0.24)           0.91 (1.14)
=======  ====================  ====================

.. end of slew
