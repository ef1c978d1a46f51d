test_trip_opp  test-mode trip search in the over-power mode
* ==============================================================================
* test_trip_opp.sp  sequencer search and load ramp with OPP high
* ==============================================================================
* OPP rises at 6 us, before EN. The load ramp is placed around the expected
* over-power trip at the corner's VIN: 70 mA from 235 us, 16 mA under the
* trip at 329 us and 0.2 mA/us from there to the end.
.param trip_load={0.396 / vdd}

vlset lset     0 pwl(0 0 234u 0 235u 0.070 327u 0.070 329u {trip_load-0.016}
+ 489u {trip_load+0.016})
vopp  opp_set  0 pwl(0 0 6u 0 6.01u {dvdd})

.include benches/test_trip.spice

.control
set filetype=ascii
* Any XSPICE device lowers trtol to 1 for the whole circuit. Keep the
* default of 7, as in test_trip.
set xtrtol=7
* Save only OPP beyond test_trip's vectors. With v(vin) as well, ngspice
* stopped with a segmentation fault at the first step at ss_cold and ff_cold,
* as its overrun of the design notes (section 7.5) would when the heap's
* layout shifts.
save time v(lset) v(fault) v(test) v(en) v(opp) v(c4) v(c3) v(c2) v(c1) v(c0) v(start) v(done)
+ v(error) v(result4) v(result3) v(result2) v(result1) v(result0) v(xdut.xchannel.gate)

* Steps and end as in test_trip. At 480 us the ramp stands 14.2 mA over the
* expected trip, beyond its 10 % window at every VIN (13.2 mA at most). uic:
* the run starts from every node at 0 V with VIN at 0 V, as the chip powers
* up, with no operating point.
tran 50n 480u 0 0.1u uic
write test_trip.raw v(lset) v(fault) v(test) v(en) v(opp) v(c4) v(c3) v(c2) v(c1) v(c0) v(start)
+ v(done) v(error) v(result4) v(result3) v(result2) v(result1) v(result0) v(xdut.xchannel.gate)
.endc
.end
