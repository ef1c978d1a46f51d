opp_slew  largest VIN slew while on that does not trip
* ==============================================================================
* opp_slew.sp  VIN ramps of rising slew at 100 mA into 100 nF
* ==============================================================================
* mode (0 over-current, 1 over-power) comes from signoff's at parameter, so
* this deck sets none.
.include spice/shemon.spice
.include benches/fixture.spice

.param itrip=12u

* ------------------------------------------------------------------------------
* Power-up, turn-on and load
* ------------------------------------------------------------------------------
* VIN comes up to the corner's supply and moves to 3.0 V from 80 to 95 us
* (at most 4 mA out of the 100 nF), because a rising ramp adds C dV/dt to
* the switch current while the over-power threshold falls. 100 mA from 92 us.
.param topp=6u ten=12u

vdvdd dvdd_set 0 pwl(0 0 2u {dvdd})
ven   en_set   0 pwl(0 0 {ten} 0 {ten+10n} {dvdd})
vtest test_set 0 0
vopp  opp_set  0 pwl(0 0 {topp} 0 {topp+10n} {mode*dvdd})
vvref vref_set 0 1.2
vc4   c4_set   0 0
vc3   c3_set   0 0
vc2   c2_set   0 0
vc1   c1_set   0 0
vc0   c0_set   0 0
vlset lset     0 pwl(0 0.070 90u 0.070 92u 0.100)

* ------------------------------------------------------------------------------
* VIN ramps
* ------------------------------------------------------------------------------
* Each ramp rises from 3.0 to 3.6 V, falls back at 0.1 V/us and holds 10 us,
* so that the over-power reference settles before the next one. The slew
* grows by 1.25 from one ramp to the next.
*
*   slew (V/us)  start (us)  end (us)
*   0.0400       100.000     115.000
*   0.0500       131.000     143.000
*   0.0625       159.000     168.600
*   0.0781       184.600     192.280
*   0.0977       208.280     214.424
*   0.1221       230.424     235.339
*   0.1526       251.339     255.271
*   0.1907       271.271     274.417
*   0.2384       290.417     292.934
*   0.2980       308.934     310.947
*   0.3725       326.947     328.558
*   0.4657       344.558     345.846
*   0.5821       361.846     362.877
*   0.7276       378.877     379.701
*   0.9095       395.701     396.361
*   1.1369       412.361     412.889
vvin vin_set 0 pwl(0 0 10u {vdd} 80u {vdd} 95u 3.0
+ 100.000u 3.0 115.000u 3.6 121.000u 3.0
+ 131.000u 3.0 143.000u 3.6 149.000u 3.0
+ 159.000u 3.0 168.600u 3.6 174.600u 3.0
+ 184.600u 3.0 192.280u 3.6 198.280u 3.0
+ 208.280u 3.0 214.424u 3.6 220.424u 3.0
+ 230.424u 3.0 235.339u 3.6 241.339u 3.0
+ 251.339u 3.0 255.271u 3.6 261.271u 3.0
+ 271.271u 3.0 274.417u 3.6 280.417u 3.0
+ 290.417u 3.0 292.934u 3.6 298.934u 3.0
+ 308.934u 3.0 310.947u 3.6 316.947u 3.0
+ 326.947u 3.0 328.558u 3.6 334.558u 3.0
+ 344.558u 3.0 345.846u 3.6 351.846u 3.0
+ 361.846u 3.0 362.877u 3.6 368.877u 3.0
+ 378.877u 3.0 379.701u 3.6 385.701u 3.0
+ 395.701u 3.0 396.361u 3.6 402.361u 3.0
+ 412.361u 3.0 412.889u 3.6 418.889u 3.0)

xdut vin vout 0 dvdd en fault test c4 c3 c2 c1 c0 isense ibias itrip opp vref shemon

.control
set filetype=ascii
save time v(vin) v(fault) v(opp) v(lset) v(xdut.xchannel.gate)
stop when v(fault) > 0.7 when time > 90u
* uic: the run starts from every node at 0 V with VIN at 0 V, as the chip
* powers up, with no operating point.
tran 0.1u 429u 0 0.1u uic
write opp_slew.raw v(vin) v(fault) v(opp) v(lset) v(xdut.xchannel.gate)
.endc
.end
