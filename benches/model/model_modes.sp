channel model at 100 mA and through a trip in both modes
* ==============================================================================
* model_modes.sp  the Verilog-A channel in the transistor run's fixture
* ==============================================================================
.include benches/fixture.spice
.include benches/model/modes.spice

ndut vin vout 0 dvdd en fault test c4 c3 c2 c1 c0 isense ibias itrip opp vref channel

.include benches/step_limit.spice
bdone1  done1 0 v = v(fault) + {dvdd} * u(time - {tend1})
xlimit1 0 done1 step_limit_until start={tlim1}
xlimit2 0 fault step_limit_until start={tlim2}

.control
pre_osdi shemon.osdi
set filetype=ascii
save time v(lset) i(vadc) v(fault) v(opp)
stop when v(fault) > 0.7 when time > $&tstop
* Steps of at most 0.1 us. At 0.25 us the first-order integration of the
* gate's slow tail moves the sense at 100 mA by 0.0005 %.
tran 0.1u $&tend 0 0.1u
write model_modes.raw v(lset) i(vadc) v(fault) v(opp)
.endc
.end
