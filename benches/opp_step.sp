opp_step  over-power step response
* ==============================================================================
* opp_step.sp  OPP high, turn-on at 60 mA, then 60 to 240 mA in 1 us
* ==============================================================================
.include spice/shemon.spice
.include benches/fixture.spice

.param itrip=12u vref=1.2

* ------------------------------------------------------------------------------
* Power-up, turn-on and step
* ------------------------------------------------------------------------------
.param topp=6u ten=12u tstep=90u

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
vlset lset     0 pwl(0 0.060 {tstep} 0.060 {tstep+1u} 0.240)

xdut vin vout 0 dvdd en fault test c4 c3 c2 c1 c0 isense ibias itrip opp vref shemon

.control
set filetype=ascii
save time v(lset) v(fault) v(opp) v(en) v(vin) v(vref_set) @iitrip[current] i(vvin) v(xdut.xchannel.gate)
* uic: the run starts from every node at 0 V with VIN at 0 V, as the chip
* powers up, with no operating point.
tran 0.1u 100u 0 0.1u uic
write opp_step.raw v(lset) v(fault) v(opp) v(en) v(vin) v(vref_set) @iitrip[current] i(vvin)
+ v(xdut.xchannel.gate)
.endc
.end
