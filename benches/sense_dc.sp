sense_dc  load staircase of the sense channel
* ==============================================================================
* sense_dc.sp  sense current against load, 10 to 160 mA
* ==============================================================================
.include spice/shemon.spice
.include benches/fixture.spice

* ITRIP raised so that no trip ends the staircase
.param itrip=30u

* ------------------------------------------------------------------------------
* Power-up and turn-on at 10 mA
* ------------------------------------------------------------------------------
.param ten=12u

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

* ------------------------------------------------------------------------------
* Load staircase
* ------------------------------------------------------------------------------
* 10 mA steps from 90 us. A step to I mA is held 3.5 us + 150 us x (1 mA / I)
* before its last 1.5 us, which the measurement averages. The sense loop
* settles slowest at low current and at ff_hot, where this leaves under
* 0.01 uA of the step.
vlset lset 0 pwl(0u 0.010  90u 0.010  90.5u 0.020  103u 0.020
+ 103.5u 0.030  113.5u 0.030  114u 0.040  122.8u 0.040
+ 123.3u 0.050  131.3u 0.050  131.8u 0.060  139.3u 0.060
+ 139.8u 0.070  146.9u 0.070  147.4u 0.080  154.3u 0.080
+ 154.8u 0.090  161.5u 0.090  162u 0.100  168.5u 0.100
+ 169u 0.110  175.4u 0.110  175.9u 0.120  182.1u 0.120
+ 182.6u 0.130  188.8u 0.130  189.3u 0.140  195.4u 0.140
+ 195.9u 0.150  201.9u 0.150  202.4u 0.160)

xdut vin vout 0 dvdd en fault test c4 c3 c2 c1 c0 isense ibias itrip opp vref shemon

.control
set filetype=ascii
save time v(lset) i(vadc) v(xdut.xchannel.gate)
* Steps of at most 0.25 us, which the settling after each load step and the
* gate hold at the end of the soft start keep shorter where they need it.
* uic: the run starts from every node at 0 V with VIN at 0 V, as the chip
* powers up, with no operating point.
tran 0.1u 208.5u 0 0.25u uic
write sense_dc.raw v(lset) i(vadc) v(xdut.xchannel.gate)
.endc
.end
