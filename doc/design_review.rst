===============================
shemon design review findings
===============================

1 Findings
==========

The plan was reviewed against the specification before design work. The
table below gives each finding, its fix and the test or run that shows it.
Figures are from the schematic at the run named, with no layout.

=====  =========================================  ========================================  ===========================================================
Item   Failing case and fix                       Shown by                                  Status
=====  =========================================  ========================================  ===========================================================
D1     Bus resistance outside the replica's       sense_dc gain_error_pct; make review-d1   Met at tt, gain error 0.004 % with 20 mohm a side.
       reference. Replica source and OTA input    (bus doubled to 40 mohm a side)           review-d1 is a make target and has not been run yet.
       on the SRC and DRN straps.
D2     ITRIP into a PMOS diode. The bench draws   trip_dc, 30 samples at every corner      Met at tt and ff_cold without mismatch (120.45 mA);
       12 uA out of it, one mirror stage.                                                   the full run gives the mismatch samples.
D3     Turn-on trips the latch. Soft start by a   channel (inrush figure, 70 mA turn-on)   Met at tt, peak 20.5 mA, no trip at 70 mA.
       2.5 uA gate sink and 10 pF Miller cap.
D4     Latch state undefined at the start.        every bench; GATE checks in measure.py,  Met. The tests include a sweep that fails when GATE rises.
       Real EN edges, latch reset held through    tests/test_measure.py
       the operating point, GATE checked.
D5     Power-up with DVDD absent. Keeper on       channel cases vin_first and dvdd_first    Met at tt.
       each level_up output, latch skewed to
       reset, FAULT flag that needs VIN.
D6     One-sided test-mode quantisation.          test_trip                                 Met at tt, code 25, 2.04 mA.
       Report (k - 1/2) x 5 mA.
D7     DAC carry glitch. Common bits first,       test_trip (steps through 15 to 16)        Met at tt; the search passes the carry without a trip.
       then the new code.
D8     Gate stress at 3.6 V (minor). Stated.      README, section 2                         Stated.
D9     Replica ratio mismatch. Four replica       sense_offset (100 samples), trip_point    Run in the full sign-off; figure in the design notes
       instances, 16 switch instances.            (30 samples)                              once recorded.
D10    Replica fingers narrower than the          make review-d10                           Met, difference below 1e-9 % at tt and ff_cold
       switch's. Every unit 4 x 2.5 um.                                                     (same finger width, so identical by construction).
D11    CI time dominated by trip_dc. Runs start   trip_dc run time; CI time                 trip_dc takes about 10 s a run at tt.
       from an operating point and end at the
       FAULT edge.
D12    Bench load shorts VOUT (minor). 10 mohm    benches/fixture.spice                     Met.
       is the capacitor's series resistance.
=====  =========================================  ========================================  ===========================================================

The full sign-off run on this state (404 s on 8 cores) gives no figure for
some mismatch samples and corners, so the rows that show D2, D6, D7 and D9
over corners and mismatch are open. In 14 of the 150 trip_dc runs, in 3 of
the 5 test_trip corners and in the channel run at ss_hot, ngspice stops with
'timestep too small'. In 6 of the 100 sense_dc mismatch samples the DC sweep
ends with GATE off. Each stands in signoff/pending with its reason, and the
replica ratio sigma for D9 is not recorded yet. The run review-d1 has not been
run.
