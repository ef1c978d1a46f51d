trip_dc  slow load ramp through the trip point
* ==============================================================================
* trip_dc.sp  turn-on at 70 mA, ramp at 0.2 mA/us to the FAULT edge
* ==============================================================================
.include spice/shemon.spice
.include benches/fixture.spice

.param itrip=12u

* ------------------------------------------------------------------------------
* Power-up, turn-on and ramp
* ------------------------------------------------------------------------------
.param ten=12u tmove=90u

vvin  vin_set  0 pwl(0 0 10u {vdd})
vdvdd dvdd_set 0 pwl(0 0 2u {dvdd})
ven   en_set   0 pwl(0 0 {ten} 0 {ten+10n} {dvdd})
vtest test_set 0 0
vc4   c4_set   0 0
vc3   c3_set   0 0
vc2   c2_set   0 0
vc1   c1_set   0 0
vc0   c0_set   0 0
vlset lset     0 pwl(0 0.070 {tmove} 0.070 {tmove+2u} 0.104 {tmove+162u} 0.136)

xdut vin vout 0 dvdd en fault test c4 c3 c2 c1 c0 isense ibias itrip shemon

.control
set filetype=ascii
save time v(lset) v(fault) v(xdut.xchannel.gate)
stop when v(fault) > 0.7 when time > 90u
* Steps of at most 20 ns. With 0.1 us, 5 of 150 runs stopped with 'timestep
* too small' as the comparator's Schmitt inverter began to regenerate.
tran 0.1u 260u 0 20n
write trip_dc.raw v(lset) v(fault) v(xdut.xchannel.gate)
.endc
.end
