sense_dc  load sweep of the sense channel
* ==============================================================================
* sense_dc.sp  sense current against load, 0 to 160 mA
* ==============================================================================
.include spice/shemon.spice
.include benches/fixture.spice

* ITRIP raised so that no trip ends the sweep
.param itrip=30u

vvin  vin_set  0 {vdd}
vdvdd dvdd_set 0 {dvdd}
ven   en_set   0 {dvdd}
vtest test_set 0 0
vc4   c4_set   0 0
vc3   c3_set   0 0
vc2   c2_set   0 0
vc1   c1_set   0 0
vc0   c0_set   0 0
vlset lset     0 0

xdut vin vout 0 dvdd en fault test c4 c3 c2 c1 c0 isense ibias itrip shemon

* latch reset
.nodeset v(xdut.xchannel.xdriver.q)=0 v(xdut.xchannel.xdriver.qb)={vdd}

.control
set filetype=ascii
dc vlset 0 0.16 0.002
write sense_dc.raw v(lset) i(vadc) v(xdut.xchannel.gate)
.endc
.end
