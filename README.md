# shemon

shemon is a high-side PMOS load switch for the pixel-array supply of an image
sensor on IHP SG13G2 (sg13_hv devices, VIN 3.0 to 3.6 V, -40 to 85 C). It
senses the load current linearly by on-resistance ratio and latches the switch
off when the load passes 120 mA. A replica PMOS, one unit beside 1000 main
units, shares the switch's gate and source strap, and an OTA drives a PMOS
cascode so that the replica's drain follows the switch's drain strap. The
replica current, 1/1000 of the load, is mirrored to the ISENSE pin (1 uA per
mA) and, divided by 10, to a current comparator that sets the fault latch. A
5-bit DAC of 5 uA steps lets a tester find the trip point with no load current.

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

EN must stay low until VIN has reached 3.0 V. The load during turn-on must
stay at or below 70 mA. With the gate at VSS the switch's |Vgs| reaches 3.6 V at
the top of the supply, 9 % over the 3.3 V rating of the hv oxide.

## 3 Results

The figures below come from the schematic (junction areas and estimated wire
loads, no layout) in ngspice 45. Each names the testbench run that made it:
`signoff sim signoff/shemon.toml BENCH --corner C --samples 0` on the state of
this repository. The full sign-off run covers every corner and the mismatch
samples and is the reference.

| Row | Limit | Figure | Run |
|---|---|---|---|
| sense nonlinearity, 10 to 150 mA | at most 0.75 % | 0.0019 % | sense_dc, tt |
| sense gain error at 100 mA | within 3 % | 0.004 % | sense_dc, tt |
| trip point | 108 to 132 mA | 120.45 mA | trip_dc, tt and ff_cold |
| trip response | at most 5 us | 0.28 us | trip_step, tt |
| test-mode trip minus load trip | within 10 mA | 2.04 mA (code 25) | test_trip, tt |
| quiescent current | at most 180 uA | 46.0 uA | quiescent, tt |
| on-resistance | at most 1.0 ohm | 0.90 ohm | switch_ron, ss_hot |
| off-state leakage | at most 1 uA | 0.012 uA | leakage, ss_hot |
| loop phase margin, 10 and 150 mA | at least 45 deg | 82.5 and 65.7 deg | sense_loop, tt |
| loop gain margin, 10 and 150 mA | at least 10 dB | 36.3 and 25.3 dB | sense_loop, tt |
| whole channel, failed checks | 0 | 0 | channel, tt |

The peak turn-on current into 100 nF is 20.5 mA (channel, tt). Rows that are
not met yet, and parts that are not built yet, are listed with their reasons in
signoff/pending, which CI prints.

![sense sweep](plots/sense_dc.png)
![trip transient](plots/trip_step.png)

## 4 Use

The project needs ngspice 45, the IHP SG13G2 kit under PDK_ROOT, Python 3
with numpy, scipy, matplotlib and pytest, and `signoff`, the sign-off command
of this workplace. On a fresh machine these two commands do all the set-up:

    make main     # whole channel at typical, load sweep and trip plots in plots/
    make test     # measurement tests

`make signoff` runs `signoff run signoff/shemon.toml`, every row at every
corner. Its last line is the verdict, and only SIGNOFF PASS is signed off.
`make gmid` writes the gm/ID tables used for sizing, and `make review` runs the
review cases that are not in CI. `.ci/run` installs the Python packages in a
virtual environment, runs the tests and then the sign-off of every
configuration in signoff/.
