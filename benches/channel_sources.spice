* ==============================================================================
* channel_sources.spice  supplies, EN, load and short of the channel benches
* ==============================================================================
* The deck sets every parameter below. Times of 1 s and beyond lie after
* every run, so those events never happen.

vvin  vin_set  0 pwl(0 0 {tvin} 0 {tvin+10u} {vdd})
vdvdd dvdd_set 0 pwl(0 0 {tdvdd} 0 {tdvdd+2u} {dvdd} {tlost} {dvdd} {tlost+1u} 0 {tback} 0 {tback+2u} {dvdd})
ven   en_set   0 pwl(0 0 {ten1} 0 {ten1+10n} {dvdd} {ten2} {dvdd} {ten2+enfall} 0 {ten3} 0 {ten3+10n} {dvdd})
vtest test_set 0 0
vopp  opp_set  0 0
vvref vref_set 0 1.2
vc4   c4_set   0 0
vc3   c3_set   0 0
vc2   c2_set   0 0
vc1   c1_set   0 0
vc0   c0_set   0 0
vlset lset     0 pwl(0 {load0} {tload1} {load0} {tload1+5u} {load1} {tload2} {load1}
+ {tload2+1u} {load2} {tload3} {load2} {tload3+1u} {load3})

* ------------------------------------------------------------------------------
* Hard short on VOUT
* ------------------------------------------------------------------------------
* Part of the load, not of the IP: 5 mohm to VSS closing in 10 ns.
vshort shorted 0 pwl(0 0 {tshort} 0 {tshort+10n} 1)
bshort vout    0 i = v(vout) * v(shorted) * 200

xdut vin vout 0 dvdd en fault test c4 c3 c2 c1 c0 isense ibias itrip opp vref shemon
