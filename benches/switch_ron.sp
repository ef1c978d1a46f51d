switch_ron  on-resistance from the VIN pin to the VOUT pin
* ==============================================================================
* switch_ron.sp  turn-on at 50 mA, then 100 mA
* ==============================================================================
.include spice/shemon.spice
.include benches/fixture.spice

.param itrip=12u

* ------------------------------------------------------------------------------
* Power-up, turn-on and load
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
vlset lset     0 pwl(0 0.050 {tmove} 0.050 {tmove+2u} 0.100)

xdut vin vout 0 dvdd en fault test c4 c3 c2 c1 c0 isense ibias itrip opp vref shemon

.control
set filetype=ascii
save time v(vin) v(vout) v(lset) v(xdut.xchannel.gate)
tran 0.2u 100u
write switch_ron.raw v(vin) v(vout) v(lset) v(xdut.xchannel.gate)
.endc
.end
