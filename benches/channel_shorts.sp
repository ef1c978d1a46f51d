channel_shorts  whole channel into a short and with a short while on
* ==============================================================================
* channel_shorts.sp  EN into a shorted VOUT, hard short while on
* ==============================================================================
.include spice/shemon.spice
.include benches/fixture.spice

.param itrip=12u

* ------------------------------------------------------------------------------
* Sequence parameters, EN raised into a short
* ------------------------------------------------------------------------------
* EN at 20 us with a 2 A load on VOUT
.param tvin=0 tdvdd=0 tlost=1 tback=2 tshort=1
.param ten1=20u ten2=1 enfall=10n ten3=2
.param load0=2 tload1=115u load1=2 tload2=130u load2=2 tload3=140u load3=2
.include benches/channel_sources.spice

.control
set filetype=ascii

* Steps as in channel.sp. uic: each run starts from every node at 0 V with
* VIN at 0 V, as the chip powers up.
save time v(vin) v(vout) v(fault) v(lset) v(esr) i(vvin) i(vadc) v(xdut.xchannel.gate)

* EN raised into a short on VOUT
tran 0.1u 120u 0 0.1u uic
write channel_short.raw v(vin) v(vout) v(fault) v(lset) v(esr) i(vvin) i(vadc) v(xdut.xchannel.gate)

* hard short appearing while the switch is on at 50 mA
alterparam load0=0.050
alterparam load1=0.050
alterparam load2=0.050
alterparam load3=0.050
alterparam tshort=110u
reset
tran 0.1u 130u 0 0.1u uic
write channel_short_on.raw v(vin) v(vout) v(fault) v(lset) v(esr) i(vvin) i(vadc) v(xdut.xchannel.gate)
.endc
.end
