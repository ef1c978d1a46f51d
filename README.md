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
stay at or below 70 mA. If DVDD is lost while VIN is present, a VIN-domain
detector forces EN, TEST and CODE low inside the IP, so the switch turns off
and stays off until EN rises again after DVDD has returned. Once the soft
start has ended, GATE is held to VSS by a clamp that also keeps it from being
pulled below VSS by a short on VOUT. With the gate at VSS the switch's |Vgs| reaches 3.6 V at
the top of the supply, 9 % over the 3.3 V rating of the hv oxide.

## 3 Results

The table below is written by scripts/tables.py from the values table
(spec/values.csv) of one sign-off run, which it names. Each figure is the
worst over every corner and sample of its row, or the mean and 3 sigma for
the offset. The netlist column tells whether the run simulated the
schematic alone or the extracted sense core inside the schematic of the
other blocks. Every bench simulates the extracted core, since the sense core
is the only block drawn. Rows that are not met yet, and parts not built yet,
are listed with their reasons in signoff/pending, which CI prints.

<!-- results: written by scripts/tables.py, do not edit -->
<!-- end of results -->

![sense staircase](plots/sense_dc.png)
![trip transient](plots/trip_step.png)
![sense core layout](plots/sense_core_layout.png)

The sense core (replica among its neighbouring main units in common
centroid, the cascode, and the OTA with its input pair in common centroid) is
drawn by layout/sense_core.py from the kit's PCells. signoff/sense_core.toml
runs DRC, LVS and capacitance extraction on it, with the sense gain at 100 mA
of the extracted core inside the schematic switch array as its row.

## 4 Use

The project needs ngspice 45, the IHP SG13G2 kit under PDK_ROOT, KLayout's
Python ($PYTHON_EXE) for the kit's PCells, Python 3 with numpy, scipy,
matplotlib, pytest and gdstk, and `signoff`, the sign-off command of this
workplace. Its last line is the verdict, and only SIGNOFF PASS is signed off.
On a fresh machine these two commands do all the set-up:

    make main     # sense core layout, whole channel at typical, plots in plots/
    make test     # measurement and netlist tests

`make signoff` runs `signoff run signoff/shemon.toml`, every row at every
corner and sample. `make layout` draws the sense core into
build/layout/sense_core.gds, `make gmid` writes the gm/ID tables used for
sizing, and `make review` runs the review cases that are not in CI.
`.ci/run` installs the Python packages in a virtual environment, runs the
tests, draws the core and then runs the sign-off of every configuration in
signoff/.

<!-- times: written by scripts/tables.py, do not edit -->
<!-- end of times -->
