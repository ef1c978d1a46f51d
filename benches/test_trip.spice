* ==============================================================================
* test_trip.spice  sequencer search at zero load, then a load ramp
* ==============================================================================
* The including deck sets vlset (the load), vopp (the mode) and the control
* block. Its ramp must reach 16 mA under the expected trip at 329 us and rise
* at 0.2 mA/us.
.include spice/shemon.spice
.include benches/fixture.spice

.param itrip=12u

* ------------------------------------------------------------------------------
* Power-up, turn-on at zero load, EN cycled after the search
* ------------------------------------------------------------------------------
* The longest search (code 31) ends at 232.7 us. EN low at 234 us clears the
* latch while 70 mA empties VOUT, and EN is high again at 242 us.
vvin  vin_set  0 pwl(0 0 10u {vdd})
vdvdd dvdd_set 0 pwl(0 0 2u {dvdd})
ven   en_set   0 pwl(0 0 12u 0 12.01u {dvdd} 234u {dvdd} 234.01u 0 242u 0 242.01u {dvdd})
vvref vref_set 0 1.2

* ------------------------------------------------------------------------------
* Step limit at the trips
* ------------------------------------------------------------------------------
* About 19 ns steps from 176 us (code 19, below any test-mode trip) to 236 us
* (after EN falls), and again from 368 us (the load ramp 8 mA under the
* expected trip) until FAULT rises, while the rest steps up to 0.1 us.
.include benches/step_limit.spice
xlimit_search 0       step_limit       start=176u stop=236u
xlimit_ramp   0 fault step_limit_until start=368u

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
* Reset released at 4 us, START at 95 us with the switch on. The dwell
* input is tied to 0 in the wrapper, so each code is held 42 clocks and
* judged on FAULT as it stood 40 clocks after the code was set.
vresetn reset_n 0 pwl(0 0 4u 0 4.01u {dvdd})
vstart  start   0 pwl(0 0 95u 0 95.01u {dvdd} 99u {dvdd} 99.01u 0)

.model clock   d_osc       cntl_array=[-1 1] freq_array=[10Meg 10Meg] rise_delay=1n fall_delay=1n
.model tologic adc_bridge  in_low={dvdd/2} in_high={dvdd/2}
.model topin   dac_bridge  out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=10n t_fall=10n
.model search  d_cosim     simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer_cosim.vvp"]

aclock 0 clk clock
ain    [reset_n start fault] [reset_n_d start_d fault_d] tologic
aseq   [clk reset_n_d start_d fault_d]
+      [test_d c4_d c3_d c2_d c1_d c0_d done_d error_d r4_d r3_d r2_d r1_d r0_d] search
aout   [test_d c4_d c3_d c2_d c1_d c0_d done_d error_d r4_d r3_d r2_d r1_d r0_d]
+      [test_set c4_set c3_set c2_set c1_set c0_set done error result4 result3 result2 result1 result0] topin

xdut vin vout 0 dvdd en fault test c4 c3 c2 c1 c0 isense ibias itrip opp vref shemon
