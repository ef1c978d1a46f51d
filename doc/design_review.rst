===============================
shemon design review findings
===============================

1 Findings on the plan
======================

The plan was reviewed against the specification before design work. The
table below gives each finding, its fix and the test or run that shows it.
Figures and verdicts of the rows named here are in the results table of the
README, which is generated from one sign-off run.

=====  =========================================  ========================================  ===========================================================
Item   Failing case and fix                       Shown by                                  Status
=====  =========================================  ========================================  ===========================================================
D1     Bus resistance outside the replica's       sense_gain_error; make review-d1          Met. review-d1 doubles every strap segment in a copy and
       reference. Replica source and OTA input    (every strap segment doubled)             reruns sense_dc at tt and ff_cold (section 3).
       on the SRC and DRN straps.
D2     ITRIP into a PMOS diode. The bench draws   trip_point, 30 samples at every corner    See the results table.
       12 uA out of it, one mirror stage.
D3     Turn-on trips the latch. Soft start by a   channel (inrush figure, 70 mA turn-on)    Met where channel runs through (results table).
       2.5 uA gate sink and 10 pF Miller cap.
D4     Latch state undefined at the start.        every bench; GATE checks in measure.py,   Replaced by D14. No bench holds the latch with .ic or
       Real EN edges and GATE checked.            tests/test_measure.py                     .nodeset any more.
D5     Power-up with DVDD absent. Keeper on       channel_supplies cases vin_first and      Met where channel_supplies runs through (results table).
       each level_up output, latch skewed to      dvdd_first
       reset, FAULT flag that needs VIN.
D6     One-sided test-mode quantisation.          test_trip_match                           See the results table.
       Report (k - 1/2) x 5 mA.
D7     DAC carry glitch. Common bits first,       test_trip (steps through 15 to 16 and     See the results table.
       then the new code.                         23 to 24)
D8     Gate stress at 3.6 V (minor). Stated.      README, section 2                         Stated.
D9     Replica ratio mismatch. Six replica        sense_offset (100 samples), trip_point    Ratio sigma in section 3.
       fingers among 48 main fingers, 16 switch   (30 samples)
       instances.
D10    Replica fingers narrower than the          make review-d10; the extracted core       review-d10 compares identical models and cannot fail. The
       switch's. Every unit 2.5 um fingers.                                                 extracted core carries the replica's own drain diffusion.
D11    CI time dominated by trip_dc.              CI time in the README                     Replaced by D14: trip_dc starts from turn-on.
D12    Bench load shorts VOUT (minor). 10 mohm    benches/fixture.spice                     Met.
       is the capacitor's series resistance.
=====  =========================================  ========================================  ===========================================================

2 Findings on the first release
===============================

The first release (the whole channel at typical) was reviewed as netlists
and benches and run in a clean clone. Its findings are numbered on from the
plan's.

=====  =========================================  ========================================  ===========================================================
Item   Failing case and fix                       Shown by                                  Status
=====  =========================================  ========================================  ===========================================================
D13    Transients stop at the trip edge with      every row measured at every corner and    Met. Every run finishes in the CI run of b70d4d0, with
       'timestep too small'.                      sample                                    inner-net wire loads and 20 ns steps (design notes 2.8).
D14    A bench's start depends on the operating   every bench at ss_cold and over the       Met. Every bench ramps VIN with EN low, raises EN with at
       point. Benches start from EN low and a     samples                                   most 70 mA of load, and then moves to what it measures.
       real EN edge.
D15    A hard short on VOUT while on pulls GATE   channel_shorts case short_on              Gate hold NMOS after the soft start (design notes 2.10).
       below VSS through the Miller capacitor.                                              Met at every corner.
D16    Losing DVDD leaves the switch on.          channel_supplies case dvdd_loss           DVDD detector forces every level_up output low (design
                                                                                            notes 2.11). Met at every corner.
D17    Loop stability in the soft start not       loop_phase_margin, loop_gain_margin       Met. Compensation raised to 7.9 pF (design notes 2.9).
       shown. sense_loop also opens the loop      (points on, sat_20ma, sat_30ma,
       with the switch saturated.                 sat_90ma, sat_100ma)
D18    test_trip's timing reads the bench. Dwell  test_dwell_rule (comparator_delay);       4 us dwell, at least three comparator delays (design
       of at least three comparator delays, k     test_trip; tests/test_measure.py          notes, section 2.13).
       the first code whose dwell ends high.
D19    Devices outside the model card's range.    tests/test_device_range.py                Met. Wide devices are fingers, long ones series stacks
                                                                                            (design notes, section 2.12).
D20    Wire resistance without its temperature    switch_ron at ss_hot; signoff/pending     Straps are plain resistors with tc1=3.53e-3. The kit's
       coefficient.                               row strap_rparasitic                      Rparasitic is refused by signoff ('tool:' row).
D21    README figures not from the landed state.  scripts/tables.py, tests/test_tables.py   Met. The results table names its run and commit.
=====  =========================================  ========================================  ===========================================================

The lesser remarks were mended as follows. The DAC steering switches are four
times wider, so every bit's cascode stays saturated at ss_cold and 3.0 V.
level_down has its 20 fF wire load on FAULT again. The comments on the OTA's
fold sources and output cascode and on the level_up loads were brought in
line with the bias they describe.

3 Second review of the plan
===========================

Four cases were raised by reading the plan and the specification. Each was
run as the shortest simulation that shows it.

S1, strap gradient. The netlist had all bus resistance between the pins and
single SRC and DRN nodes, so every unit saw one Vds. A strap model fed from one
end showed the replica reading 2 % low at mid-array and 7 % low at the far
end at ff_cold. The case held. switch_array now has 16 instances along 60 mohm
ladders, with VIN fed at one end of the source strap and VOUT taken from the
other end of the drain strap, and the sense core taps both straps at the
point where the local Vds equals the array's mean (design notes 2.7).

S2, soft start gain. With the switch saturated the follower factor of the
cascode is near 1 and the loop gain is at its highest. The case held: with
1.2 pF of compensation the phase margin at 20 mA and ff_cold was a few
degrees. sense_loop now opens the loop at four saturated points as well as
fully on, and the compensation is 7.9 pF (design notes 2.9).

S3, supply crossing. VIN and DVDD are independent, and no corner pairs 3.6 V
with 1.08 V. The case held for the first level_up, whose loads were sized
against VIN 3.0 V. The project's own row channel_supply_crossing runs the
whole channel at slow, -40 C, VIN 3.6 V and DVDD 1.08 V, and the level_up
loads were lengthened (design notes 2.11).

S4, state after a search. The sequencer is not built yet. The rule is in its
pending row: the result is kept in a register of its own and TEST and CODE
return to 0 at the end of every search, error and no-trip included, so that
EN alone clears the latch. test_trip already returns TEST and CODE to 0 and
then cycles EN with nothing else reset.

4 Review of the sequencer and the test mode
===========================================

The sequencer and the test mode were reviewed by working the logic's
sequences through the RTL clock by clock. D22 to D24 were found in the
first version of the RTL, on which sequencer_tb (`bash rtl/tb/run.sh
sequencer_tb failures`) failed 415 checks, and the bench now checks each of
them. D25 follows from the latch's reset and is not simulated.

=====  =========================================  ========================================  ===========================================================
Item   Failing case and fix                       Shown by                                  Status
=====  =========================================  ========================================  ===========================================================
D22    FAULT judged behind its two flip-flops     sequencer_tb (trips with a comparator     Met. Each code is held two clocks past its dwell and judged
       gave a code 3.8 us, not 4 us.              delay close to the dwell); test_dwell     on FAULT as it stood at the dwell's end (design notes,
                                                  _rule                                     section 2.14).
D23    A search that ended with an error left     sequencer_tb                              Met. RESULT is cleared at START.
       the previous RESULT.
D24    Two searches ending the same way gave no   sequencer_tb                              Met. DONE is low for one clock after START.
       new DONE edge.
D25    A search with EN low never trips, because  datasheet, section 7                      The sequencer leaves EN to the chip. The test procedure
       EN low holds the latch reset, and ends                                               raises EN with the load off before START.
       with ERROR.
D26    The state after a search (S4).             sequencer_tb (TEST and CODE 0 at DONE,    Met. test_trip cycles EN after DONE and trips again on the
                                                  RESULT held); test_trip                   load ramp at every corner.
=====  =========================================  ========================================  ===========================================================

5 Review of releases 2 to 4
===========================

Releases 2 and 3 were reviewed by running the drawn core with wire resistance
extracted and by rerunning benches with one setting changed. D27 and D28 come
from that review, D31 and D32 from the review of the plan for releases 4 to 6.

=====  =========================================  ========================================  ===========================================================
Item   Failing case and fix                       Shown by                                  Status
=====  =========================================  ========================================  ===========================================================
D27    The drawn core put tens of ohms into the   make review-rc (core_dc at every corner   Met. -0.35 to -0.81 % with resistance extracted, against
       replica's Vds (-34 % gain at tt with       with parasitics = "rc"), recorded in      -27.6 to -40.4 % before the redraw (design notes, section
       resistance extracted). Wide straps with    the design notes, the README and the      4). The 0.5 % aimed at is missed at tt, ff_cold and ff_hot.
       via arrays on every column, pins at the    datasheet
       replica row, Kelvin lines to the OTA.
D28    Every transient ran first-order Gear,      make review-d28 (trip_step and the        Recorded. No ringing over 1 mV that first-order Gear hid,
       which damps ringing.                       channel's main sequence at tt and         on 12 nominal runs (design notes, section 6.1).
                                                  ff_cold with gear2 and trap)              Second-order integration stopped at regenerative edges in
                                                                                            7 to 12 of 30 ff_cold samples of trip_dc, so the sign-off
                                                                                            keeps first-order Gear (design notes, section 7).
D31    The 30-minute sign-off was spent by        make profile (design notes, section 7);   Open. .ci/run took 20.1 minutes on commit 869f62e, 26.0
       release 4. Release 4 at most 20 minutes.   the CI time                               on c5443ef and 36.9 on eef51b0 with the same benches: not
                                                                                            within 20, and within 30 only at the faster speeds
                                                                                            (design notes, section 7.6). With the over-power mode
                                                                                            81.2 minutes on fbd5e51: its rows take about 9,200
                                                                                            core-seconds, and its converter makes each channel run
                                                                                            about 1.8 times as long (design notes, sections 8.5 and
                                                                                            8.6). Not within 30, nor within release 4's time and 5
                                                                                            minutes (signoff/pending).
D32    A fault that patches only a drawn block's  faults check of signoff/shemon.toml       Met where the faults check passes. sense_mirror_nine_units
       schematic changes nothing once the block                                             patches the layout script and the schematic, with build =
       is simulated extracted.                                                              "make extract".
=====  =========================================  ========================================  ===========================================================

6 Review of the over-power mode
===============================

The plan of the over-power mode (architecture, section 8) was reviewed
before the work was filed, which gave D29, D30 and D33. The converter's own
plan (design notes, section 8.1) was then read before design work by one
reviewer who had no part in it, hunting faults in operation, at limits and
mode changes, and against the budgets, with single-device operating points
and DC sweeps of the PDK's models. That review gave D34 to D41. No
transient was run for it.

=====  =========================================  ========================================  ===========================================================
Item   Failing case and fix                       Shown by                                  Status
=====  =========================================  ========================================  ===========================================================
D29    The threshold had no voltage standard:     opp_trip_power (10 samples at every       See the results table.
       rppd alone moves it +11.2 % at ss_hot.     corner); opp_vref at tt
       VREF pin, resistors only as ratios.
D30    A 5 % tracking window passes half the      opp_supply_tracking (1.5 % at 3.0, 3.3    See the results table. The planted fault
       1/VIN slope and hides a slip. Tracking     and 3.6 V); the fault                     vrc_mb_unit_narrow moves the reference by about -3 %
       within 1.5 %, the window split.            vrc_mb_unit_narrow                        (vrc_tb at tt).
D33    A fast VIN step trips rightly through C    channel_opp (0.6 V in 10 us at 95 mA in   See the results table; the slew limits are in the
       dV/dt. The settling is judged on a 10 us   both modes); make opp-slew for the        datasheet's operating conditions.
       ramp, the largest slew is stated.          datasheet
D34    Triode error twice the plan's: about       make review-vrc (vrc_tb at every          Drains at 0.1 V, W/L 0.175 (design notes, section 8.2).
       +1.3 % at 3.6 V at tt and +2.1 % at        corner, VIN 3.0 to 3.6 V, VREF 1.1 to     Block error at 3.6 V +0.21 to +0.96 %, over VREF up to
       ff_cold with the drains at 0.2 V, and      1.3 V); opp_supply_tracking; opp_vref     1.89 % at ff_cold.
       1.05 % over VREF at tt.
D35    One OPP diode unit against four copies     test_dwell_rule_opp (comparator_delay     Four OPP diode units, transmission-gate select. See the
       multiplies their Miller load on CMP, about with OPP high at ss_cold)                 results table.
       1.36 us of delay against 1.333 us.
D36    MA against MB and the dividers cannot      make review-vrc (30 mismatch draws at tt  MA and MB as stacks of units, rppd dividers. Sigma 0.79 %
       reach the plan's mismatch at the implied   and ff_cold); opp_trip_power              at tt and 0.85 % at ff_cold at 3.6 V.
       sizes (1.2 % sigma, over 4 % at 3 sigma).
D37    The no-trip cases at 3.6 V (100 mA with    channel_opp at every corner, nominal      The channel cases run on the nominal sample. The
       OPP toggled, 101 mA at the end of the      sample; datasheet, section 4              datasheet states the mode change and VIN ramps only below
       ramp) lie inside the window that the                                                 85 % of P_TH / VIN. The cases with the worst trip sample
       budgets allow (down to 99 mA).                                                       were not run.
D38    A missing VREF trips at once, a VREF at    VREF pull-down of about 30 nA (design     Pull-down fitted, so an open pin trips in the over-power
       2.0 V sets the trip near 200 mA.           notes, section 8.2); datasheet, section   mode and FAULT reports it. No window detector: a wrong
                                                  4                                         VREF, as a wrong ITRIP, is the chip's to prevent. No
                                                                                            channel case with VREF at 0 V or open was run.
D39    A1's plant gain moves 3.7 times over the   vrc_a1_phase_margin and                   See the results table. make review-vrc gave 50.7 to 82.1
       corners (minor), so the loop is checked    vrc_a2_phase_margin (vrc_loop at every    deg for A1 and 56.0 to 62.8 deg for A2.
       at ff_cold as well as ss_hot.              corner)
D40    MIN's cascode bias was not given (minor).  spice/vrc.spice; make review-vrc          Two PMOS diodes under VIN, the upper at the ITRIP diode's
                                                                                            density.
D41    The headroom table left out ss_hot, where  make review-vrc (vrc_tb at ss_hot)        VG 2.65 V at ss_hot and VIN 3.0 V with W/L 0.175.
       VG reaches 2.58 V at 3.0 V (minor).
D42    A VIN fall of 0.6 V in 0.6 us at 94 mA     datasheet, section 9                      Stated. The converter is unchanged.
       into 10 nF sets the latch, as A2 loses
       DB. The datasheet limits VIN falls.
=====  =========================================  ========================================  ===========================================================
