trip_step  over-current step response
* ==============================================================================
* trip_step.sp  load step 60 to 240 mA with a 1 us edge
* ==============================================================================
.include spice/shemon.spice
.include benches/fixture.spice

.param itrip=12u

vvin  vin_set  0 {vdd}
vdvdd dvdd_set 0 {dvdd}
ven   en_set   0 {dvdd}
vtest test_set 0 0
vc4   c4_set   0 0
vc3   c3_set   0 0
vc2   c2_set   0 0
vc1   c1_set   0 0
vc0   c0_set   0 0
vlset lset     0 pwl(0 0.060 5u 0.060 6u 0.240)

xdut vin vout 0 dvdd en fault test c4 c3 c2 c1 c0 isense ibias itrip shemon

* latch reset, held through the operating point
.ic v(xdut.xchannel.xdriver.q)=0 v(xdut.xchannel.xdriver.qb)={vdd}

.control
set filetype=ascii
save time v(lset) v(fault) v(xdut.xchannel.gate) i(vvin)
tran 10n 20u
write trip_step.raw v(lset) v(fault) v(xdut.xchannel.gate) i(vvin)
.endc
.end
