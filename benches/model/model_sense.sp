channel model over a 1 mA load staircase
* ==============================================================================
* model_sense.sp  the Verilog-A channel from 10 to 160 mA
* ==============================================================================
* scripts/model_records.py appends the staircase source vlset and the model
* card, fitted at the corner by model_check.
.include benches/fixture.spice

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

ndut vin vout 0 dvdd en fault test c4 c3 c2 c1 c0 isense ibias itrip opp vref channel

.control
pre_osdi shemon.osdi
set filetype=ascii
save time v(lset) i(vadc) v(fault)
tran 0.05u 392u
write model_sense.raw v(lset) i(vadc) v(fault)
.endc
