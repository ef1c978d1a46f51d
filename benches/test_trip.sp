test_trip  test-mode trip search against the load trip
* ==============================================================================
* test_trip.sp  sequencer search at zero load, then a load ramp
* ==============================================================================
.include spice/shemon.spice
.include benches/fixture.spice

.param itrip=12u

* ------------------------------------------------------------------------------
* Power-up, turn-on at zero load, EN cycled after the search
* ------------------------------------------------------------------------------
* The longest search (code 31) ends at 232.7 us. EN low at 234 us clears the
* latch while 70 mA empties VOUT, EN high at 242 us, then 104 mA at 329 us
* and 0.2 mA/us from 329 us to the FAULT edge.
vvin  vin_set  0 pwl(0 0 10u {vdd})
vdvdd dvdd_set 0 pwl(0 0 2u {dvdd})
ven   en_set   0 pwl(0 0 12u 0 12.01u {dvdd} 234u {dvdd} 234.01u 0 242u 0 242.01u {dvdd})
vlset lset     0 pwl(0 0 234u 0 235u 0.070 327u 0.070 329u 0.104 489u 0.136)

* ------------------------------------------------------------------------------
* Step limit at the trips
* ------------------------------------------------------------------------------
* About 19 ns steps from 176 us (code 19, below any test-mode trip) to 236 us
* (after EN falls), and again from 368 us (the load ramp past 112 mA) until
* FAULT rises, while the rest steps up to 0.1 us.
.include benches/step_limit.spice
xlimit_search 0       step_limit       start=176u stop=236u
xlimit_ramp   0 fault step_limit_until start=368u

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
* Reset released at 4 us, START at 95 us with the switch on. The dwell
* input is tied to 0 in the wrapper, so each code is held 42 clocks and
* judged on FAULT as it stood 40 clocks after the code was set.
vresetn reset_n 0 pwl(0 0 4u 0 4.01u {dvdd})
vstart  start   0 pwl(0 0 95u 0 95.01u {dvdd} 99u {dvdd} 99.01u 0)

.model clock   d_osc       cntl_array=[-1 1] freq_array=[10Meg 10Meg] rise_delay=1n fall_delay=1n
.model tologic adc_bridge  in_low={dvdd/2} in_high={dvdd/2}
.model topin   dac_bridge  out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=10n t_fall=10n
.model search  d_cosim     simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer_cosim.vvp"]

aclock 0 clk clock
ain    [reset_n start fault] [reset_n_d start_d fault_d] tologic
aseq   [clk reset_n_d start_d fault_d]
+      [test_d c4_d c3_d c2_d c1_d c0_d done_d error_d r4_d r3_d r2_d r1_d r0_d] search
aout   [test_d c4_d c3_d c2_d c1_d c0_d done_d error_d r4_d r3_d r2_d r1_d r0_d]
+      [test_set c4_set c3_set c2_set c1_set c0_set done error result4 result3 result2 result1 result0] topin

xdut vin vout 0 dvdd en fault test c4 c3 c2 c1 c0 isense ibias itrip shemon

.control
set filetype=ascii
* Any XSPICE device lowers trtol to 1 for the whole circuit. Keep the
* default of 7, so that the channel is stepped as in trip_dc.
set xtrtol=7
save time v(lset) v(fault) v(test) v(en) v(c4) v(c3) v(c2) v(c1) v(c0) v(start) v(done) v(error)
+ v(result4) v(result3) v(result2) v(result1) v(result0) v(xdut.xchannel.gate)

* Steps of at most 0.1 us, and about 19 ns in the step-limit windows. With
* 50 ns throughout, the search at ff_cold stopped with 'timestep too small'
* on a trip edge. The run is not paused at the FAULT
* edge: of the runs paused there by 'stop when', ngspice aborted on a
* corrupted heap after the pause at ff_cold in one of two here and in one
* sign-off run. It ends at 480 us instead, with the ramp at 134.2 mA, above
* the trip point's 132 mA limit. uic: the run starts from every node at 0 V
* with VIN at 0 V, as the chip powers up, with no operating point.
tran 50n 480u 0 0.1u uic
write test_trip.raw v(lset) v(fault) v(test) v(en) v(c4) v(c3) v(c2) v(c1) v(c0) v(start) v(done)
+ v(error) v(result4) v(result3) v(result2) v(result1) v(result0) v(xdut.xchannel.gate)
.endc
.end
