# shemon

shemon is a high-side PMOS load switch for the pixel-array supply of an image
sensor on IHP SG13G2 (sg13_hv devices, VIN 3.0 to 3.6 V, -40 to 85 C). It
senses the load current linearly by on-resistance ratio and latches the switch
off when the load passes 120 mA. A replica PMOS, one unit beside 1000 main
units, shares the switch's gate and source strap, and an OTA drives a PMOS
cascode so that the replica's drain follows the switch's drain strap. The
replica current, 1/1000 of the load, is mirrored to the ISENSE pin (1 uA per
mA) and, divided by 10, to a current comparator that sets the fault latch. A
5-bit DAC of 5 uA steps lets a tester find the trip point with no load current,
and a trip-search sequencer in the PDK's standard cells steps its code and
reports the first code that trips. With OPP high the switch trips on load
power instead, VIN times the load current, at 396 mW for the nominal ITRIP and
a 1.2 V VREF: a voltage-to-resistance converter scales the comparator's
reference by VREF / VIN. The datasheet, doc/datasheet.rst, gives the
pins, ratings, operating conditions, electrical characteristics, curves and
the test-mode procedure.

## 1 Block diagram

```
 VIN ── 20 mohm ──┬─ SRC ──────────────┬────────────
                  │                    │
          MAIN 1000 units       REPLICA 1 unit      (common GATE)
                  │                    │ VS
 VOUT ── 20 mohm ─┴─ DRN ──► OTA + ◄── OTA - ──► cascode MC
                                                   │
                              DAC (TEST) ─────────► SNS
                                      sense mirror │ 1:1 ──► ISENSE
                                                   │ 1:10
              ITRIP ─► PMOS mirror ─► comparator ─► TRIP
 EN, TEST, CODE<4:0> ─► level_up ─► gate driver and fault latch ─► GATE
                                        └─► level_down ─► FAULT
```

## 2 Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | switch input and analog supply, 3.0 to 3.6 V |
| VOUT | output | switched supply |
| VSS | supply | ground |
| DVDD | supply | 1.08 to 1.32 V logic supply |
| EN | input | high turns the switch on, low clears the fault latch |
| FAULT | output | high while the fault latch is set |
| TEST | input | high enables the DAC |
| CODE<4:0> | input | DAC code, 5 uA a step into the sense path |
| ISENSE | output | sense current sink, 1 uA per mA of load, 0.9 V to VIN-0.5 V |
| IBIAS | input | 10 uA sourced into the IP |
| ITRIP | input | 12 uA drawn out of the IP sets the trip at 120 mA |
| OPP | input | high selects the over-power trip, low the over-current trip |
| VREF | input | 1.2 V standard from the chip's bandgap for the over-power threshold, high impedance |

EN must stay low until VIN has reached 3.0 V. The load during turn-on must
stay at or below 70 mA. If DVDD is lost while VIN is present, a VIN-domain
detector forces EN, TEST, CODE and OPP low inside the IP, so the switch turns off
and stays off until EN rises again after DVDD has returned. Once the soft
start has ended, GATE is held to VSS by a clamp that also keeps it from being
pulled below VSS by a short on VOUT. With the gate at VSS the switch's |Vgs| reaches 3.6 V at
the top of the supply, 9 % over the 3.3 V rating of the hv oxide.

## 3 Results

The table below is written by scripts/tables.py from the values table
(spec/values.csv) of one sign-off run, which it names. Each figure is the
worst over every corner and sample of its row, or the mean and 3 sigma for
the offset. The netlist column tells whether the run simulated the
schematic alone or the drawn blocks extracted inside the schematics of the
other blocks. Every bench simulates the sense core and the sense mirror from
their extracted layouts (capacitance only, with the fingers of each
schematic instance merged by `make extract`), and the other blocks from their
schematics. Rows that are not met, and parts not built, would be listed with
their reasons in signoff/pending, which CI prints.

<!-- results: written by scripts/tables.py, do not edit -->
Run: `signoff run signoff/shemon.toml` on commit fbd5e51.

| Row | Limit | Figure | Where | Netlist | Status |
|---|---|---|---|---|---|
| sense_inl | at most 0.75 % | 0.06562 % | ss_hot (worst of 5) | schematic (sense_core, sense_mirror extracted) | met on the schematic |
| sense_gain_error | -3 to 3 % | -0.1954 % | ff_hot (worst of 5) | schematic (sense_core, sense_mirror extracted) | met on the schematic |
| sense_offset | -5 to 5 mA | -2.485 to 2.646 mA | tt, 3sigma of 100 samples | schematic (sense_core, sense_mirror extracted) | met on the schematic |
| trip_point | 108 to 132 mA | 123.8 mA | ff_hot sample 30 (worst of 150) | schematic (sense_core, sense_mirror extracted) | met on the schematic |
| trip_response | at most 5 us | 0.7825 us | ss_hot (worst of 5) | schematic (sense_core, sense_mirror extracted) | met on the schematic |
| test_trip_match | -10 to 10 mA | -3.27 mA | ff_hot (worst of 5) | schematic (sense_core, sense_mirror extracted) | met on the schematic |
| quiescent | at most 180 uA | 73.12 uA | tt (worst of 1) | schematic (sense_core, sense_mirror extracted) | met on the schematic |
| switch_ron | at most 1 ohm | 0.6203 ohm | ss_hot (worst of 1) | schematic (sense_core, sense_mirror extracted) | met on the schematic |
| switch_ron_stretch | at most 0.7 ohm | 0.6203 ohm | ss_hot (worst of 1) | schematic (sense_core, sense_mirror extracted) | met on the schematic (stretch) |
| off_leakage | at most 1 uA | 0.3072 uA | ff_hot (worst of 2) | schematic (sense_core, sense_mirror extracted) | met on the schematic (stretch) |
| channel_typical | at most 0 | 0 | tt (worst of 1) | schematic (sense_core, sense_mirror extracted) | met on the schematic |
| channel_corners | at most 0 | 0 | tt (worst of 5) | schematic (sense_core, sense_mirror extracted) | met on the schematic |
| loop_phase_margin | at least 45 deg | 50.54 deg | ff_cold iload=10m, saturated at 20 mA (worst of 10) | schematic (sense_core, sense_mirror extracted) | met on the schematic |
| loop_gain_margin | at least 10 dB | 13.39 dB | ff_cold iload=10m, saturated at 20 mA (worst of 10) | schematic (sense_core, sense_mirror extracted) | met on the schematic |
| model_agreement | -2 to 2 % | 0.2889 % | ff_hot (worst of 5) | schematic (sense_core, sense_mirror extracted) | met on the schematic |
| sequencer_bench | at most 0 | 0 | tt (worst of 1) | configured (sense_core, sense_mirror extracted) | met |
| sequencer_reset | at most 0 | 0 | tt (worst of 1) | configured (sense_core, sense_mirror extracted) | met |
| sequencer_route | at most 0 | 0 | tt (worst of 1) | configured (sense_core, sense_mirror extracted) | met |
| sequencer_setup_slow | at least 0 ns | 76.77 ns | tt (worst of 1) | configured (sense_core, sense_mirror extracted) | met |
| sequencer_hold_slow | at least 0 ns | 0.2769 ns | tt (worst of 1) | configured (sense_core, sense_mirror extracted) | met |
| sequencer_setup_fast | at least 0 ns | 78.54 ns | tt (worst of 1) | configured (sense_core, sense_mirror extracted) | met |
| sequencer_hold_fast | at least 0 ns | 0.0801 ns | tt (worst of 1) | configured (sense_core, sense_mirror extracted) | met |
| model_trip_agreement | -2 to 2 % | -0.6324 % | ff_hot (worst of 5) | schematic (sense_core, sense_mirror extracted) | met on the schematic |
| test_dwell_rule | at most 1.333 us | 1.249 us | ss_cold (worst of 5) | schematic (sense_core, sense_mirror extracted) | met on the schematic |
| test_dwell_rule_opp | at most 1.333 us | 1.21 us | ss_cold (worst of 5) | schematic (sense_core, sense_mirror extracted) | met on the schematic |
| trip_supply | 108 to 132 mA | 120.9 mA | tt vdd=3.3 (worst of 3) | schematic (sense_core, sense_mirror extracted) | met on the schematic |
| sense_pin_range | -3 to 3 % | -0.358 % | ff_hot (worst of 5) | schematic (sense_core, sense_mirror extracted) | met on the schematic |
| channel_supply_crossing | at most 0 | 0 | ss_cold vdd=3.6 (worst of 1) | schematic (sense_core, sense_mirror extracted) | met on the schematic |
| channel_supplies | at most 0 | 0 | tt (worst of 5) | schematic (sense_core, sense_mirror extracted) | met on the schematic |
| channel_shorts | at most 0 | 0 | tt (worst of 5) | schematic (sense_core, sense_mirror extracted) | met on the schematic |
| channel_supplies_crossing | at most 0 | 0 | ss_cold vdd=3.6 (worst of 1) | schematic (sense_core, sense_mirror extracted) | met on the schematic |
| channel_shorts_crossing | at most 0 | 0 | ss_cold vdd=3.6 (worst of 1) | schematic (sense_core, sense_mirror extracted) | met on the schematic |
| opp_trip_power | -10 to 10 % | 3.777 % | ff_cold sample 5 (worst of 50) | schematic (sense_core, sense_mirror extracted) | met on the schematic |
| opp_supply_tracking | -1.5 to 1.5 % | 1.304 % | tt vdd=3.6 (worst of 3) | schematic (sense_core, sense_mirror extracted) | met on the schematic |
| opp_vref | -1 to 1 % | 0.5889 % | tt (worst of 1) | schematic (sense_core, sense_mirror extracted) | met on the schematic |
| opp_response | at most 5 us | 0.8 us | ss_hot (worst of 5) | schematic (sense_core, sense_mirror extracted) | met on the schematic |
| channel_opp | at most 0 | 0 | tt (worst of 5) | schematic (sense_core, sense_mirror extracted) | met on the schematic |
| test_trip_opp | -10 to 10 mA | -2.791 mA | tt (worst of 5) | schematic (sense_core, sense_mirror extracted) | met on the schematic |
| vrc_a1_phase_margin | at least 45 deg | 50.72 deg | ff_cold (worst of 5) | schematic (sense_core, sense_mirror extracted) | met on the schematic |
| vrc_a2_phase_margin | at least 45 deg | 56.03 deg | ff_cold (worst of 5) | schematic (sense_core, sense_mirror extracted) | met on the schematic |
| quiescent_opp | at most 180 uA | 73.15 uA | tt (worst of 1) | schematic (sense_core, sense_mirror extracted) | met on the schematic |
<!-- end of results -->

The sign-off extracts the drawn blocks with capacitance only. Their rows with
wire resistance extracted as well come from `make review-rc`, which writes the
table below.

<!-- review-rc: written by scripts/review_rc.py, do not edit -->
Run of commit eef51b0 by `make review-rc`, with Magic's resistance and capacitance
extraction (parasitics = "rc") of each drawn block at every corner of its own configuration.

| Configuration | Extraction | Row | Corner | Figure | Limit | Status |
|---|---|---|---|---|---|---|
| signoff/sense_core.toml | rc | sense_gain_error | tt | -0.5355 % | -3 to 3 % | met |
| signoff/sense_core.toml | rc | sense_gain_error | ss_hot | -0.3458 % | -3 to 3 % | met |
| signoff/sense_core.toml | rc | sense_gain_error | ss_cold | -0.4672 % | -3 to 3 % | met |
| signoff/sense_core.toml | rc | sense_gain_error | ff_cold | -0.8146 % | -3 to 3 % | met |
| signoff/sense_core.toml | rc | sense_gain_error | ff_hot | -0.5908 % | -3 to 3 % | met |
| signoff/sense_mirror.toml | rc | mirror_copy_error | tt | 0.01479 % | -0.5 to 0.5 % | met |
| signoff/sense_mirror.toml | rc | mirror_copy_error | ss_hot | 0.07177 % | -0.5 to 0.5 % | met |
| signoff/sense_mirror.toml | rc | mirror_copy_error | ss_cold | 0.01184 % | -0.5 to 0.5 % | met |
| signoff/sense_mirror.toml | rc | mirror_copy_error | ff_cold | 0.04052 % | -0.5 to 0.5 % | met |
| signoff/sense_mirror.toml | rc | mirror_copy_error | ff_hot | 0.1977 % | -0.5 to 0.5 % | met |
<!-- end of review-rc -->

That run is the sign-off step of `.ci/run` on a clean clone of commit
fbd5e51, and all three configurations ended SIGNOFF PASS: every row is met
at every corner and sample the limits and signoff/shemon.toml name, the four
planted faults of signoff/shemon.toml were caught, and so were the layout
faults of signoff/sense_core.toml and signoff/sense_mirror.toml. The netlist
column is signoff's own label. The sequencer rows come from the RTL in
Icarus and from the routed netlist in OpenSTA, and model_agreement and
model_trip_agreement compare the Verilog-A model with the transistors. The
open items in signoff/pending are the kit's Rparasitic resistor, which
signoff refuses ('tool:' row), and the time of `.ci/run`, 81.2 minutes in the
run above against the 30 minutes that releases 4 to 6 share (section 4).
The review-rc table above comes from commit eef51b0; neither drawn block nor
its configuration has changed since, and it was not rerun. The datasheet's
electrical characteristics give each row's source.

The sense and trip plots are drawn by scripts/plots.py from the tt runs of the
same sign-off run (`make main` draws them from its own runs).

![sense staircase](plots/sense_dc.png)
![trip transient](plots/trip_step.png)
![trip against VIN in both modes](plots/trip_supply.png)

The trip current against VIN at tt in both modes comes from the values of
the same sign-off run (rows trip_supply and opp_supply_tracking).

![sense core layout](plots/sense_core_layout.png)

The sense core (replica among its neighbouring main units in common
centroid, the cascode, and the OTA with its input pair in common centroid) is
drawn by layout/sense_core.py from the kit's PCells. signoff/sense_core.toml
runs DRC, LVS and capacitance extraction on it, with the sense gain at 100 mA
of the extracted core inside the schematic switch array as its row.

![sense mirror layout](plots/sense_mirror_layout.png)

The sense mirror (10 input, 10 ISENSE and 1 CMP units over their cascodes,
both in common centroid, with the mirror sources on a VSS plate) is drawn by
layout/sense_mirror.py. signoff/sense_mirror.toml runs DRC, LVS and
capacitance extraction on it, with the ISENSE and CMP copy errors of the
extracted mirror at 12 and 100 uA as its row. Design notes section 5 gives
its floorplan and runs.

## 4 Use

The project needs ngspice 45 with its XSPICE code models and d_cosim for
Icarus (ivlng), the IHP SG13G2 kit under PDK_ROOT, KLayout's Python
($PYTHON_EXE) for the kit's PCells, Icarus Verilog, OpenVAF, Yosys, OpenROAD
with the stock flow in $FLOW_HOME, Python 3 with numpy, scipy, matplotlib,
pytest and gdstk, and `signoff`, the sign-off command of this workplace. Its
last line is the verdict, and only SIGNOFF PASS is signed off. On a fresh
machine these two commands do all the set-up:

    make main     # drawn blocks and their netlists, whole channel at typical, plots
    make test     # measurement, netlist, model and sequencer tests

`make signoff` builds the sequencer for d_cosim (`make cosim`) and the
simulated netlists of the drawn blocks (`make extract`), and runs `signoff run
signoff/shemon.toml`, every row at every corner and sample. `make layout` draws
the sense core and the sense mirror into build/layout/. `make extract` runs
Magic's extraction of both through `signoff extract` and merges the fingers of
each schematic instance back into one device (scripts/merge_fingers.py), which
is the netlist that every bench of signoff/shemon.toml simulates: the kit then
draws mismatch once for each instance, as in the schematic, and the PSP model
is evaluated once for each instance instead of once for each finger. The
blocks' own configurations, signoff/sense_core.toml and
signoff/sense_mirror.toml, simulate Magic's netlist as it is. `make gmid`
writes the gm/ID tables used for sizing, and `make review` runs the review
cases that are not in CI: `make review-rc` runs each drawn block's row with
wire resistance extracted at every corner and writes the tables above, the
datasheet's and the design notes', and `make review-d28` reruns trip_step and
the channel's main sequence with second-order integration. `make profile`
reruns every deck bench at tt phase by phase with ngspice's rusage and writes
the record into the design notes (section 7), and `make profile-before` does
the same on the commit before the drawn mirror and the merged netlists.
`make review-vrc` runs the voltage-to-resistance converter's block benches
(reference error against VIN and VREF, loop margins, settling after a VIN
ramp) at every corner and 30 mismatch draws at tt and ff_cold, and `make
opp-slew` finds the largest rising VIN slew while on at 100 mA that does not
trip, in both modes at every corner, and writes the datasheet's table of it.
`make sequencer-tb`, `make sequencer-reset`
and `make sequencer-flow` run the sequencer's Icarus testbench, its reset
test and its flow through the stock OpenROAD flow (routing and timing at the
slow and fast corners). `make model-sense` and `make model-trip` run the long
records on the Verilog-A model (model/shemon.va) with the parameters that
model_check fits from its block runs at each corner, and write
doc/model_records.rst. `make datasheet` writes the datasheet's electrical
characteristics and curves from the last sign-off run.

`.ci/run` installs the Python packages in a virtual environment, runs the
tests, draws and extracts the drawn blocks, builds the sequencer for d_cosim
and then runs the sign-off of every configuration in signoff/, the drawn
blocks' own beside the channel's. On a clean clone of commit fbd5e51 with an
empty HOME, and nothing else running, it took 81.2 minutes (4875 s) on 8
cores, against 36.9 minutes (2212 s) for release 4 on commit eef51b0 and 20.1
minutes (1207 s) for the same release 4 benches in its fastest run. Part of
that is the machine's speed, which moves by up to a factor of two from run to
run, and most of it is the over-power mode: its rows add about 9,200 of
the 34,553 core-seconds of the spec check's ngspice runs, and its converter,
biased in both modes, makes every channel run about 1.8 times as long (trip_dc at tt 83.8 s against 46.6 s on commit
c41bb64, one run each on the same machine; design notes, sections 7.6, 8.5
and 8.6). The time is not within the 30 minutes that releases 4 to 6 share,
nor within release 4's time and the 5 minutes that the over-power mode may
add (signoff/pending). signoff starts the runs in the order of the rows, so
test_trip, test_trip_opp and the channel benches, the longest runs, start
last.

<!-- times: written by scripts/tables.py, do not edit -->
The sign-off run took 81.2 minutes (4875 s) on 8 cores. One run of each bench at tt took, under the load of that run:

| Bench | Minutes at tt |
|---|---|
| channel | 2.8 |
| channel_opp | 2.8 |
| channel_shorts | 3.2 |
| channel_supplies | 4.9 |
| comparator_delay | 0.2 |
| comparator_delay_opp | 0.5 |
| model_check | 2.8 |
| opp_step | 1.6 |
| opp_trip | 1.4 |
| opp_vref | 4.8 |
| quiescent | 0.9 |
| quiescent_opp | 0.8 |
| sense_dc | 1.2 |
| sense_loop | 0.2 |
| sense_pin | 1.0 |
| sequencer_flow | 1.2 |
| sequencer_reset | 0.0 |
| sequencer_tb | 0.0 |
| test_trip | 9.0 |
| test_trip_opp | 8.7 |
| trip_dc | 1.3 |
| trip_step | 1.4 |
| vrc_loop | 0.0 |
<!-- end of times -->
