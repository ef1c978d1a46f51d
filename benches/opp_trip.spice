* ==============================================================================
* opp_trip.spice  over-power trip on a slow load ramp
* ==============================================================================
* The including deck sets vref, or leaves it to signoff's at parameter.
.include spice/shemon.spice
.include benches/fixture.spice

.param itrip=12u

* ------------------------------------------------------------------------------
* Expected trip current
* ------------------------------------------------------------------------------
.param trip_power={0.396 * (vref / 1.2) * (itrip / 12u)}
.param trip_load={trip_power / vdd}

* ------------------------------------------------------------------------------
* Power-up, turn-on and ramp
* ------------------------------------------------------------------------------
* OPP rises at 6 us, after DVDD and before EN. The load moves from 70 mA to
* 16 mA under the expected trip at 90 us and ramps at 0.4 mA/us to 16 mA over.
.param topp=6u ten=12u tmove=90u

vvin  vin_set  0 pwl(0 0 10u {vdd})
vdvdd dvdd_set 0 pwl(0 0 2u {dvdd})
ven   en_set   0 pwl(0 0 {ten} 0 {ten+10n} {dvdd})
vtest test_set 0 0
vopp  opp_set  0 pwl(0 0 {topp} 0 {topp+10n} {dvdd})
vvref vref_set 0 {vref}
vc4   c4_set   0 0
vc3   c3_set   0 0
vc2   c2_set   0 0
vc1   c1_set   0 0
vc0   c0_set   0 0
vlset lset     0 pwl(0 0.070 {tmove} 0.070 {tmove+2u} {trip_load-0.016}
+ {tmove+82u} {trip_load+0.016})

* ------------------------------------------------------------------------------
* Step limit near the trip
* ------------------------------------------------------------------------------
* About 19 ns steps from 8 mA under the expected trip, as in trip_dc.
.include benches/step_limit.spice
.param tlim={tmove+22u}
xlimit 0 step_limit start={tlim} stop=1

xdut vin vout 0 dvdd en fault test c4 c3 c2 c1 c0 isense ibias itrip opp vref shemon

.control
set filetype=ascii
save time v(lset) v(fault) v(opp) v(en) v(vin) v(vref_set) @iitrip[current] v(xdut.xchannel.gate)
stop when v(fault) > 0.7 when time > 90u
* uic: the run starts from every node at 0 V with VIN at 0 V, as the chip
* powers up, with no operating point.
tran 0.1u 180u 0 0.25u uic
write opp_trip.raw v(lset) v(fault) v(opp) v(en) v(vin) v(vref_set) @iitrip[current] v(xdut.xchannel.gate)
.endc
