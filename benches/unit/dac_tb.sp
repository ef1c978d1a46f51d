dac codes, TESTH cut and carry step into the sense mirror
* uses: dac bias sense_mirror

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vin    vin   0 {vdd}
vref   vref  0 {vdd}
ibias  vref  ibias 10u
xbias  vin 0 ibias testh nbias ncas iota idac bias
xota   iota  iota  vin vin sg13_hv_pmos w=4u l=4u ng=1

* ------------------------------------------------------------------------------
* Test mode and code, 10 ns edges
* ------------------------------------------------------------------------------
* 24 with TESTH low, TESTH up at 3 us, then 24 0 1 15 (0) 16 31 15 16 and TESTH
* down at 22 us. The step at 14 us goes through the common bits first, the one
* at 20 us switches every bit at once.
vtesth testh 0 pwl(0 0 3u 0 3.01u {vdd} 22u {vdd} 22.01u 0)
vc4 c4 0 pwl(0 {vdd} 8u {vdd} 8.010u 0 14.100u 0 14.110u {vdd} 18u {vdd} 18.010u 0 20u 0 20.010u {vdd})
vc3 c3 0 pwl(0 {vdd} 8u {vdd} 8.010u 0 12u 0 12.010u {vdd} 14u {vdd} 14.010u 0 16u 0 16.010u {vdd} 20u {vdd} 20.010u 0)
vc2 c2 0 pwl(0 0 12u 0 12.010u {vdd} 14u {vdd} 14.010u 0 16u 0 16.010u {vdd} 20u {vdd} 20.010u 0)
vc1 c1 0 pwl(0 0 12u 0 12.010u {vdd} 14u {vdd} 14.010u 0 16u 0 16.010u {vdd} 20u {vdd} 20.010u 0)
vc0 c0 0 pwl(0 0 10u 0 10.010u {vdd} 14u {vdd} 14.010u 0 16u 0 16.010u {vdd} 20u {vdd} 20.010u 0)

xdac   vin 0 testh c4 c3 c2 c1 c0 idac out dac

* ------------------------------------------------------------------------------
* Load, sense mirror with the cascode drain capacitance of the sense core
* ------------------------------------------------------------------------------
vout   out   sns   0
csns   sns   0     0.5p
xsm    vin 0 sns isense cmp ncas sense_mirror
radc   isense adc  1k
cadc   isense 0    2p
vadc   adc   0     1.2
vcmp   cmp   0     1.5

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vout) i(vin) i(vadc) v(sns) v(idac) v(xdac.pg)
tran 5n 24u
let iout_ua = i(vout) * 1e6
let ivin_ua = -i(vin) * 1e6
let isense_ua = -i(vadc) * 1e6
meas tran off_code24_ua avg iout_ua from=2.5u  to=2.95u
meas tran ivin_off_ua   avg ivin_ua from=2.5u  to=2.95u
meas tran code24_ua     avg iout_ua from=7.5u  to=7.95u
meas tran code0_ua      avg iout_ua from=9.5u  to=9.95u
meas tran code1_ua      avg iout_ua from=11.5u to=11.95u
meas tran code15_ua     avg iout_ua from=13.5u to=13.95u
meas tran code16_ua     avg iout_ua from=15.5u to=15.95u
meas tran code31_ua     avg iout_ua from=17.5u to=17.95u
meas tran ivin_code31_ua avg ivin_ua from=17.5u to=17.95u
meas tran off_code16_ua avg iout_ua from=23.5u to=23.95u
meas tran seq_peak_ua   max iout_ua from=14.1u to=15.5u
meas tran seq_isense_ua max isense_ua from=14.1u to=15.5u
meas tran seq_charge   integ iout_ua from=14.1u to=14.3u
meas tran direct_peak_ua max iout_ua from=20u  to=21.5u
meas tran direct_dip_ua  min iout_ua from=20u  to=21.5u
meas tran direct_isense_ua max isense_ua from=20u to=21.5u
meas tran direct_charge integ iout_ua from=20u to=20.2u
meas tran direct_final_ua avg iout_ua from=21.5u to=21.95u
meas tran sns_code31_v  avg v(sns) from=17.5u to=17.95u
meas tran iref_pin_v    avg v(idac) from=7.5u to=7.95u
meas tran t24           when iout_ua=118.8 rise=1 from=3u
let code24_error_pct = (code24_ua / 120 - 1) * 100
let code31_error_pct = (code31_ua / 155 - 1) * 100
let seq_glitch_ua = seq_peak_ua - code16_ua
let seq_isense_over_ua = seq_isense_ua - code16_ua
let seq_glitch_pc = (seq_charge - 0.2u * code16_ua) * 1e6
let direct_glitch_ua = direct_peak_ua - direct_final_ua
let direct_isense_over_ua = direct_isense_ua - direct_final_ua
let direct_glitch_pc = (direct_charge - 0.2u * direct_final_ua) * 1e6
let testh_settle_us = (t24 - 3u) * 1e6
echo "testh_low_code24_ua = $&off_code24_ua"
echo "code0_ua = $&code0_ua"
echo "code1_ua = $&code1_ua"
echo "code15_ua = $&code15_ua"
echo "code16_ua = $&code16_ua"
echo "code24_ua = $&code24_ua"
echo "code31_ua = $&code31_ua"
echo "testh_low_code16_ua = $&off_code16_ua"
echo "code24_error_pct = $&code24_error_pct"
echo "code31_error_pct = $&code31_error_pct"
echo "glitch_15_16_seq_out_peak_over_ua = $&seq_glitch_ua"
echo "glitch_15_16_seq_isense_over_ua = $&seq_isense_over_ua"
echo "glitch_15_16_seq_charge_pc = $&seq_glitch_pc"
echo "glitch_15_16_direct_out_peak_over_ua = $&direct_glitch_ua"
echo "glitch_15_16_direct_out_min_ua = $&direct_dip_ua"
echo "glitch_15_16_direct_isense_over_ua = $&direct_isense_over_ua"
echo "glitch_15_16_direct_charge_pc = $&direct_glitch_pc"
echo "testh_settle_1pct_us = $&testh_settle_us"
echo "sns_code31_v = $&sns_code31_v"
echo "iref_pin_v = $&iref_pin_v"
echo "ivin_testh_low_ua = $&ivin_off_ua"
echo "ivin_code31_ua = $&ivin_code31_ua"
.endc
.end
