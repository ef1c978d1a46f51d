opp_vref  over-power trip at three VREF levels in one run
* ==============================================================================
* opp_vref.sp  trips at VREF 1.1, 1.2 and 1.3 V, EN cycled between
* ==============================================================================
.include spice/shemon.spice
.include benches/fixture.spice

.param itrip=12u

* ------------------------------------------------------------------------------
* Expected trips
* ------------------------------------------------------------------------------
.param vref1=1.1 vref2=1.2 vref3=1.3
.param load1={0.396 * (vref1 / 1.2) / vdd}
.param load2={0.396 * (vref2 / 1.2) / vdd}
.param load3={0.396 * (vref3 / 1.2) / vdd}

* ------------------------------------------------------------------------------
* Power-up and three trips
* ------------------------------------------------------------------------------
* Each stage turns on, waits out the soft start and the gate hold latch
* (78 us after EN, as in trip_dc), then ramps at 0.4 mA/us from 8 mA under
* its expected trip to 8 mA over. EN falls 8 us after the ramp's end with
* 50 mA of load, VREF moves to the next level, and EN rises 10 us later.
.param ten1=12u  tmove1=90u  tend1={tmove1+42u}
.param ten2={tend1+18u}  tmove2={ten2+78u}  tend2={tmove2+42u}
.param ten3={tend2+18u}  tmove3={ten3+78u}  tend3={tmove3+42u}

vvin  vin_set  0 pwl(0 0 10u {vdd})
vdvdd dvdd_set 0 pwl(0 0 2u {dvdd})
ven   en_set   0 pwl(0 0 {ten1} 0 {ten1+10n} {dvdd} {tend1+8u} {dvdd} {tend1+8.01u} 0
+ {ten2} 0 {ten2+10n} {dvdd} {tend2+8u} {dvdd} {tend2+8.01u} 0 {ten3} 0 {ten3+10n} {dvdd})
vtest test_set 0 0
vopp  opp_set  0 pwl(0 0 6u 0 6.01u {dvdd})
vvref vref_set 0 pwl(0 {vref1} {tend1+10u} {vref1} {tend1+11u} {vref2}
+ {tend2+10u} {vref2} {tend2+11u} {vref3})
vc4   c4_set   0 0
vc3   c3_set   0 0
vc2   c2_set   0 0
vc1   c1_set   0 0
vc0   c0_set   0 0
vlset lset     0 pwl(0 0.070 {tmove1} 0.070 {tmove1+2u} {load1-0.008} {tend1} {load1+0.008}
+ {tend1+8u} {load1+0.008} {tend1+9u} 0.050
+ {tmove2} 0.050 {tmove2+2u} {load2-0.008} {tend2} {load2+0.008}
+ {tend2+8u} {load2+0.008} {tend2+9u} 0.050
+ {tmove3} 0.050 {tmove3+2u} {load3-0.008} {tend3} {load3+0.008})

* ------------------------------------------------------------------------------
* Step limits near the trips
* ------------------------------------------------------------------------------
* About 19 ns steps from 4 mA under each expected trip to the ramp's end.
.include benches/step_limit.spice
xlimit1 0 step_limit start={tmove1+12u} stop={tend1}
xlimit2 0 step_limit start={tmove2+12u} stop={tend2}
xlimit3 0 step_limit start={tmove3+12u} stop={tend3}

xdut vin vout 0 dvdd en fault test c4 c3 c2 c1 c0 isense ibias itrip opp vref shemon

.control
set filetype=ascii
save time v(lset) v(fault) v(opp) v(en) v(vin) v(vref_set) @iitrip[current] v(xdut.xchannel.gate)
* uic: the run starts from every node at 0 V with VIN at 0 V, as the chip
* powers up, with no operating point.
tran 0.1u 410u 0 0.25u uic
write opp_vref.raw v(lset) v(fault) v(opp) v(en) v(vin) v(vref_set) @iitrip[current] v(xdut.xchannel.gate)
.endc
.end
