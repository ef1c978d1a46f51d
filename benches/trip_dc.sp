trip_dc  slow load ramp through the trip point
* ==============================================================================
* trip_dc.sp  load ramp at 0.2 mA/us from 104 mA to the FAULT edge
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
vlset lset     0 pwl(0 0.104 2u 0.104 162u 0.136)

xdut vin vout 0 dvdd en fault test c4 c3 c2 c1 c0 isense ibias itrip shemon

* latch reset, held through the operating point
.ic v(xdut.xchannel.xdriver.q)=0 v(xdut.xchannel.xdriver.qb)={vdd}

.control
set filetype=ascii
save time v(lset) v(fault) v(xdut.xchannel.gate)
stop when v(fault) > 0.7
tran 50n 170u
write trip_dc.raw v(lset) v(fault) v(xdut.xchannel.gate)
.endc
.end
