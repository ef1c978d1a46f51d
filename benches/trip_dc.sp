trip_dc  slow load ramp through the trip point
* ==============================================================================
* trip_dc.sp  turn-on at 70 mA, ramp at 0.4 mA/us to the FAULT edge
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
vopp  opp_set  0 0
vvref vref_set 0 1.2
vc4   c4_set   0 0
vc3   c3_set   0 0
vc2   c2_set   0 0
vc1   c1_set   0 0
vc0   c0_set   0 0
* 0.4 mA/us from 104 to 136 mA. At the comparator's delay of about 1.2 us
* near its threshold the load moves about 0.5 mA past the trip before FAULT
* rises, against 0.25 mA at 0.2 mA/us.
vlset lset     0 pwl(0 0.070 {tmove} 0.070 {tmove+2u} 0.104 {tmove+82u} 0.136)

* ------------------------------------------------------------------------------
* Step limit near the trip
* ------------------------------------------------------------------------------
* About 19 ns steps from the ramp's 112 mA (tlim) on, while the power-up and
* soft start step up to the 0.1 us maximum, as in sense_dc.
.include benches/step_limit.spice
.param tlim={tmove+22u}
xlimit 0 step_limit start={tlim} stop=1

xdut vin vout 0 dvdd en fault test c4 c3 c2 c1 c0 isense ibias itrip opp vref shemon

.control
set filetype=ascii
save time v(lset) v(fault) v(xdut.xchannel.gate)
stop when v(fault) > 0.7 when time > 90u
* Steps of at most 0.25 us, and about 19 ns from tlim on. With 0.1 us at the
* trip, 5 of 150 runs stopped with 'timestep too small' as the comparator's
* Schmitt inverter began to regenerate. uic: the run starts from every node
* at 0 V with VIN at 0 V, as the chip powers up, with no operating point.
tran 0.1u 180u 0 0.25u uic
write trip_dc.raw v(lset) v(fault) v(xdut.xchannel.gate)
.endc
.end
