whole channel on transistors at 100 mA and through a trip in both modes
* ==============================================================================
* channel_modes.sp  100 mA, over-current trip, EN cycled, over-power trip
* ==============================================================================
* scripts/model_check.py sets the expected trips trip_oc and trip_opp from the
* fitted model, so that each ramp starts just below its trip.
.include spice/shemon.spice
.include benches/fixture.spice
.include benches/model/modes.spice

xdut vin vout 0 dvdd en fault test c4 c3 c2 c1 c0 isense ibias itrip opp vref shemon

* ------------------------------------------------------------------------------
* Step limit near each trip
* ------------------------------------------------------------------------------
* About 19 ns steps from a little below each expected trip to its FAULT edge.
* The first window is also closed at the end of its ramp, so that it stays
* shut once EN has cleared FAULT.
.include benches/step_limit.spice
bdone1  done1 0 v = v(fault) + {dvdd} * u(time - {tend1})
xlimit1 0 done1 step_limit_until start={tlim1}
xlimit2 0 fault step_limit_until start={tlim2}

.control
set filetype=ascii
save time v(lset) i(vadc) v(fault) v(opp) v(xdut.xchannel.gate)
stop when v(fault) > 0.7 when time > $&tstop
* uic: the run starts from every node at 0 V with VIN at 0 V, as the chip
* powers up, with no operating point.
tran 0.1u $&tend 0 0.25u uic
write channel_modes.raw v(lset) i(vadc) v(fault) v(opp) v(xdut.xchannel.gate)
.endc
.end
