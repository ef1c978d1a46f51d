leakage  off-state current into VOUT held at 0 V
* ==============================================================================
* leakage.sp  switch held off by EN low, VOUT at 0 V
* ==============================================================================
.include spice/shemon.spice
.include benches/fixture.spice

.param itrip=12u

* ------------------------------------------------------------------------------
* Power-up with EN low
* ------------------------------------------------------------------------------
vvin  vin_set  0 pwl(0 0 10u {vdd})
vdvdd dvdd_set 0 pwl(0 0 2u {dvdd})
ven   en_set   0 0
vtest test_set 0 0
vopp  opp_set  0 0
vvref vref_set 0 1.2
vc4   c4_set   0 0
vc3   c3_set   0 0
vc2   c2_set   0 0
vc1   c1_set   0 0
vc0   c0_set   0 0
vlset lset     0 0
vvout vout     0 0

xdut vin vout 0 dvdd en fault test c4 c3 c2 c1 c0 isense ibias itrip opp vref shemon

.control
set filetype=ascii
save time i(vvout) v(vin) v(xdut.xchannel.gate)
tran 0.5u 60u
write leakage.raw i(vvout) v(vin) v(xdut.xchannel.gate)
.endc
.end
