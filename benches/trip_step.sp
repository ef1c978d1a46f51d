trip_step  over-current step response
* ==============================================================================
* trip_step.sp  turn-on at 60 mA, then 60 to 240 mA in 1 us
* ==============================================================================
.include spice/shemon.spice
.include benches/fixture.spice

.param itrip=12u

* ------------------------------------------------------------------------------
* Power-up, turn-on and step
* ------------------------------------------------------------------------------
.param ten=12u tstep=90u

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
vlset lset     0 pwl(0 0.060 {tstep} 0.060 {tstep+1u} 0.240)

xdut vin vout 0 dvdd en fault test c4 c3 c2 c1 c0 isense ibias itrip opp vref shemon

.control
set filetype=ascii
save time v(lset) v(fault) v(xdut.xchannel.gate) i(vvin)
tran 0.1u 100u
write trip_step.raw v(lset) v(fault) v(xdut.xchannel.gate) i(vvin)
.endc
.end
