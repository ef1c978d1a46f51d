channel  whole channel through its main sequence
* ==============================================================================
* channel.sp  turn-on, sense, trip, latch and restart
* ==============================================================================
.include spice/shemon.spice
.include benches/fixture.spice

.param itrip=12u

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------
* EN at 20 us into 50 mA, 100 mA from 115 us, 240 mA at 130 us (the trip),
* 50 mA at 140 us, EN low at 195 us and high again at 205 us.
.param tvin=0 tdvdd=0 tlost=1 tback=2 tshort=1
.param ten1=20u ten2=195u enfall=10n ten3=205u
.param load0=0.050 tload1=115u load1=0.100 tload2=130u load2=0.240 tload3=140u load3=0.050
.include benches/channel_sources.spice

.control
set filetype=ascii

* Output and maximum step of 0.1 us. With 0.2 us steps a trip or a DVDD-loss
* edge inside one step ended the run at ff_cold with 'timestep too small' at
* node vin. 0.1 us ran through at every corner and the supply crossing.
* uic: the run starts from every node at 0 V with VIN at 0 V, as the chip
* powers up, with no operating point.
save time v(vin) v(vout) v(fault) v(lset) v(esr) i(vvin) i(vadc) v(xdut.xchannel.gate)
tran 0.1u 300u 0 0.1u uic
write channel_main.raw v(vin) v(vout) v(fault) v(lset) v(esr) i(vvin) i(vadc) v(xdut.xchannel.gate)
.endc
.end
