sense_pin  sense gain at both ends of the ISENSE range
* ==============================================================================
* sense_pin.sp  sense gain with ISENSE at 0.9 V and VIN - 0.5 V
* ==============================================================================
.include spice/shemon.spice
.include benches/fixture.spice

* ITRIP raised so that 150 mA does not trip
.param itrip=30u

* ------------------------------------------------------------------------------
* Power-up, EN edge at 12 us, 70 mA through the soft start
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
* Load and pin steps
* ------------------------------------------------------------------------------
* The soft start ends by 85 us at every corner (72.3 us after EN at ff_hot),
* and the measurement fails if GATE is not below 0.1 V in a window it averages.
* Holds follow sense_dc's staircase: 3.5 us + 150 us x (1 mA / I) before the
* last 1.5 us, which the measurement averages, and 2.5 us after a pin step.
*   90.0 us    100 mA, pin at 0.9 V
*   97.0 us    100 mA, pin at VIN - 0.5 V
*  101.5 us    150 mA, pin at VIN - 0.5 V
*  108.0 us    150 mA, pin at 0.9 V, to 112.5 us
.param tload1=90u tpin1=97u tload2=101.5u tpin2=108u tedge=0.5u
vlset lset 0 pwl(0 0.070 {tload1} 0.070 {tload1+tedge} 0.100
+ {tload2} 0.100 {tload2+tedge} 0.150)

xdut vin vout 0 dvdd en fault test c4 c3 c2 c1 c0 isense ibias itrip opp vref shemon

.csparam vdd={vdd}
.csparam tpin1={tpin1}
.csparam tload2={tload2}
.csparam tpin2={tpin2}
.csparam tedge={tedge}

.control
set filetype=ascii

* The fixture's ADC source is a DC 1.2 V, so its steps are set here. The
* ADC voltage is the pin's target plus the nominal 1 kohm drop at the load
* (1 uA per mA).
let low_100 = 0.9 + 0.100
let high_100 = vdd - 0.5 + 0.100
let high_150 = vdd - 0.5 + 0.150
let low_150 = 0.9 + 0.150
let pin1_end = tpin1 + tedge
let load2_end = tload2 + tedge
let pin2_end = tpin2 + tedge
alter @vadc[pwl] = [ 0 $&low_100 $&tpin1 $&low_100 $&pin1_end $&high_100 $&tload2 $&high_100 $&load2_end $&high_150 $&tpin2 $&high_150 $&pin2_end $&low_150 ]

save time v(lset) v(adc) v(isense) v(vin) i(vadc) v(xdut.xchannel.gate)
* uic: the run starts from every node at 0 V with VIN at 0 V, as the chip
* powers up, with no operating point.
tran 0.1u 112.5u 0 0.25u uic
write sense_pin.raw v(lset) v(adc) v(isense) v(vin) i(vadc) v(xdut.xchannel.gate)
.endc
.end
