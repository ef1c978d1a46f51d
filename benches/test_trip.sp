test_trip  test-mode trip search against the load trip
* ==============================================================================
* test_trip.sp  sequencer search at zero load, then a load ramp
* ==============================================================================
* 70 mA from 235 us, 104 mA at 329 us and 0.2 mA/us from 329 us to the end.
vlset lset     0 pwl(0 0 234u 0 235u 0.070 327u 0.070 329u 0.104 489u 0.136)
vopp  opp_set  0 0

.include benches/test_trip.spice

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
