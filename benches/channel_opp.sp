channel_opp  whole channel through the over-power mode
* ==============================================================================
* channel_opp.sp  mode changes, VIN ramps, over-power trip and restart
* ==============================================================================
.include spice/shemon.spice
.include benches/fixture.spice

.param itrip=12u

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------
* EN at 20 us into 50 mA, 100 mA from 90 us, OPP toggled at 100, 110, 120
* and 130 us, 95 mA from 138 us. VIN ramps by 0.6 V in 10 us from 165 us with
* OPP low, returns over 30 us, and ramps again from 240 us with OPP high
* (from 232 us). 240 mA at 275 us (the trip), 50 mA at 285 us, EN low at
* 300 us and high again at 310 us.
*
* The ramps start from the corner's end of the supply range and cross the
* whole range. At tt VIN is moved from 3.3 V to 3.0 V over 20 us before the
* first ramp (1.5 mA into the 100 nF), so that both ramps rise, which is the
* direction that adds C dV/dt to the load while the over-power threshold falls.
.param vstart={vdd < 3.45 ? 3.0 : 3.6}
.param vend={vstart < 3.3 ? 3.6 : 3.0}

vvin  vin_set  0 pwl(0 0 10u {vdd} 140u {vdd} 160u {vstart} 165u {vstart} 175u {vend} 200u {vend}
+ 230u {vstart} 240u {vstart} 250u {vend})
vdvdd dvdd_set 0 pwl(0 0 2u {dvdd})
ven   en_set   0 pwl(0 0 20u 0 20.01u {dvdd} 300u {dvdd} 300.01u 0 310u 0 310.01u {dvdd})
vopp  opp_set  0 pwl(0 0 100u 0 100.01u {dvdd} 110u {dvdd} 110.01u 0 120u 0 120.01u {dvdd}
+ 130u {dvdd} 130.01u 0 232u 0 232.01u {dvdd})
vtest test_set 0 0
vvref vref_set 0 1.2
vc4   c4_set   0 0
vc3   c3_set   0 0
vc2   c2_set   0 0
vc1   c1_set   0 0
vc0   c0_set   0 0
vlset lset     0 pwl(0 0.050 90u 0.050 95u 0.100 138u 0.100 139u 0.095 275u 0.095 276u 0.240
+ 285u 0.240 286u 0.050)

xdut vin vout 0 dvdd en fault test c4 c3 c2 c1 c0 isense ibias itrip opp vref shemon

.control
set filetype=ascii

* The over-power reference is read as the drain currents of the comparator's
* four over-power diode units, which carry the converter's output in either
* mode and match the four copies into CMP. The copies cannot stand in for it,
* because below the trip they carry only the sense current. The comparator is
* a schematic, so signoff keeps its device names. Once it is drawn they are
* renumbered, these vectors are missing and the measurement fails.
save time v(vin) v(vout) v(fault) v(opp) v(en) v(lset) v(vref_set) @iitrip[current] i(vvin)
+ @n.xdut.xchannel.xcomp.xodiode1.nsg13_hv_pmos[ids] @n.xdut.xchannel.xcomp.xodiode2.nsg13_hv_pmos[ids]
+ @n.xdut.xchannel.xcomp.xodiode3.nsg13_hv_pmos[ids] @n.xdut.xchannel.xcomp.xodiode4.nsg13_hv_pmos[ids]
+ v(xdut.xchannel.gate)

* Output and maximum step of 0.1 us, as in the channel testbench. uic: the
* run starts from every node at 0 V with VIN at 0 V, as the chip powers up,
* with no operating point.
tran 0.1u 395u 0 0.1u uic
write channel_opp.raw v(vin) v(vout) v(fault) v(opp) v(en) v(lset) v(vref_set) @iitrip[current] i(vvin)
+ @n.xdut.xchannel.xcomp.xodiode1.nsg13_hv_pmos[ids] @n.xdut.xchannel.xcomp.xodiode2.nsg13_hv_pmos[ids]
+ @n.xdut.xchannel.xcomp.xodiode3.nsg13_hv_pmos[ids] @n.xdut.xchannel.xcomp.xodiode4.nsg13_hv_pmos[ids]
+ v(xdut.xchannel.gate)
.endc
.end
