channel_supplies  whole channel through supply order and DVDD loss
* ==============================================================================
* channel_supplies.sp  VIN first, DVDD first, DVDD lost while on
* ==============================================================================
.include spice/shemon.spice
.include benches/fixture.spice

.param itrip=12u

* ------------------------------------------------------------------------------
* Sequence parameters, VIN first
* ------------------------------------------------------------------------------
* DVDD at 40 us, EN at 60 us, 10 mA
.param tvin=0 tdvdd=40u tlost=1 tback=2 tshort=1
.param ten1=60u ten2=1 enfall=10n ten3=2
.param load0=0.010 tload1=115u load1=0.010 tload2=130u load2=0.010 tload3=140u load3=0.010
.include benches/channel_sources.spice

.control
set filetype=ascii

* Steps as in channel.sp. uic: each run starts from every node at 0 V with
* VIN at 0 V (at tvin in the DVDD-first run), as the chip powers up.
save time v(vin) v(vout) v(fault) v(lset) v(esr) i(vvin) i(vadc) v(xdut.xchannel.gate)

* VIN first, DVDD late, EN after DVDD, 10 mA
tran 0.1u 160u 0 0.1u uic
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
tran 0.1u 150u 0 0.1u uic
write channel_dvdd_first.raw v(vin) v(vout) v(fault) v(lset) v(esr) i(vvin) i(vadc) v(xdut.xchannel.gate)

* DVDD and EN lost while the switch is on at 50 mA, restored with EN low
alterparam tvin=0
alterparam ten1=20u
alterparam load0=0.050
alterparam load1=0.050
alterparam load2=0.050
alterparam load3=0.050
alterparam tlost=110u
alterparam tback=130u
alterparam ten2=110u
alterparam enfall=1u
alterparam ten3=140u
reset
tran 0.1u 240u 0 0.1u uic
write channel_dvdd_loss.raw v(vin) v(vout) v(fault) v(lset) v(esr) i(vvin) i(vadc) v(xdut.xchannel.gate)
.endc
.end
