channel  whole channel through its operating sequences
* ==============================================================================
* channel.sp  turn-on, sense, trip, latch, restart and supply orders
* ==============================================================================
.include spice/shemon.spice
.include benches/fixture.spice

.param itrip=12u

* ------------------------------------------------------------------------------
* Sequence parameters, main sequence first
* ------------------------------------------------------------------------------
.param tvin=0 tdvdd=0 ten1=20u ten2=285u ten3=295u
.param load0=0.050 tload1=185u load1=0.100 tload2=220u load2=0.240 tload3=230u load3=0.050

vvin  vin_set  0 pwl(0 0 {tvin} 0 {tvin+10u} {vdd})
vdvdd dvdd_set 0 pwl(0 0 {tdvdd} 0 {tdvdd+2u} {dvdd})
ven   en_set   0 pwl(0 0 {ten1} 0 {ten1+10n} {dvdd} {ten2} {dvdd} {ten2+10n} 0 {ten3} 0 {ten3+10n} {dvdd})
vtest test_set 0 0
vc4   c4_set   0 0
vc3   c3_set   0 0
vc2   c2_set   0 0
vc1   c1_set   0 0
vc0   c0_set   0 0
vlset lset     0 pwl(0 {load0} {tload1} {load0} {tload1+5u} {load1} {tload2} {load1}
+ {tload2+1u} {load2} {tload3} {load2} {tload3+1u} {load3})

xdut vin vout 0 dvdd en fault test c4 c3 c2 c1 c0 isense ibias itrip shemon

.control
set filetype=ascii
save time v(vin) v(vout) v(fault) v(lset) v(esr) i(vvin) i(vadc) v(xdut.xchannel.gate)

* main sequence
tran 50n 480u
write channel_main.raw v(vin) v(vout) v(fault) v(lset) v(esr) i(vvin) i(vadc) v(xdut.xchannel.gate)

* VIN first, DVDD late, EN after DVDD
alterparam tdvdd=40u
alterparam ten1=60u
alterparam ten2=1000u
alterparam ten3=1001u
alterparam load0=0.010
alterparam load1=0.010
alterparam load2=0.010
alterparam load3=0.010
reset
tran 50n 230u
write channel_vin_first.raw v(vin) v(vout) v(fault) v(lset) v(esr) i(vvin) i(vadc) v(xdut.xchannel.gate)

* DVDD first with EN low, turn-on at 70 mA
alterparam tvin=20u
alterparam tdvdd=0
alterparam ten1=50u
alterparam load0=0.070
alterparam load1=0.070
alterparam load2=0.070
alterparam load3=0.070
reset
tran 50n 220u
write channel_dvdd_first.raw v(vin) v(vout) v(fault) v(lset) v(esr) i(vvin) i(vadc) v(xdut.xchannel.gate)

* EN raised into a short on VOUT
alterparam tvin=0
alterparam ten1=20u
alterparam load0=2
alterparam load1=2
alterparam load2=2
alterparam load3=2
reset
tran 50n 200u
write channel_short.raw v(vin) v(vout) v(fault) v(lset) v(esr) i(vvin) i(vadc) v(xdut.xchannel.gate)
.endc
.end
