sense_mirror ratio, compliance and settling
* uses: sense_mirror bias

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vin    vin   0 {vdd}
ibias  vin   ibias 10u
vtesth testh 0 0
xbias  vin 0 ibias testh nbias ncas vin vin bias

* ------------------------------------------------------------------------------
* DC mirror, ADC model on ISENSE, CMP held
* ------------------------------------------------------------------------------
isns   vin   sns_m 100u
vsns   sns_m sns   0
csns   sns   0     0.5p
xdc    vin 0 sns isense cmp ncas sense_mirror
radc   isense adc  1k
cadc   isense 0    2p
vadc   adc   0     1.2
vcmp   cmp   0     1.5

* ------------------------------------------------------------------------------
* ISENSE compliance
* ------------------------------------------------------------------------------
isns2  vin   sns2  150u
xcomp  vin 0 sns2 isense2 cmp2 ncas sense_mirror
vhold  isense2 0   1.2
vcmp2  cmp2  0     1.5

* ------------------------------------------------------------------------------
* Settling, 60 to 240 uA with 10 ns edges
* ------------------------------------------------------------------------------
isns3  vin   sns3  pwl(0 60u 1u 60u 1.01u 240u)
csns3  sns3  0     0.5p
xstep  vin 0 sns3 isense3 cmp3 ncas sense_mirror
radc3  isense3 adc3 1k
cadc3  isense3 0   2p
vadc3  adc3  0     1.2
vcmp3  cmp3  0     1.5

.options method=gear reltol=1e-4
.control
set num_threads=1

* ratio sweep
dc isns 0 400u 1u
let isense_ua = -i(vadc) * 1e6
let cmp_ua    = -i(vcmp) * 1e6
let sns_ua    = i(vsns) * 1e6
meas dc is10  find isense_ua at=10u
meas dc is100 find isense_ua at=100u
meas dc is150 find isense_ua at=150u
meas dc ic10  find cmp_ua    at=10u
meas dc ic100 find cmp_ua    at=100u
meas dc ic150 find cmp_ua    at=150u
meas dc vsns0   find v(sns) at=0
meas dc vsns10  find v(sns) at=10u
meas dc vsns100 find v(sns) at=100u
meas dc vsns400 find v(sns) at=400u
meas dc vx120   find v(xdc.xcm) at=120u
let isense_err_10_pct  = (is10 / 10 - 1) * 100
let isense_err_100_pct = (is100 / 100 - 1) * 100
let isense_err_150_pct = (is150 / 150 - 1) * 100
let cmp_err_10_pct     = (ic10 / 1 - 1) * 100
let cmp_err_100_pct    = (ic100 / 10 - 1) * 100
let cmp_err_150_pct    = (ic150 / 15 - 1) * 100
echo "isense_err_10_pct = $&isense_err_10_pct"
echo "isense_err_100_pct = $&isense_err_100_pct"
echo "isense_err_150_pct = $&isense_err_150_pct"
echo "cmp_err_10_pct = $&cmp_err_10_pct"
echo "cmp_err_100_pct = $&cmp_err_100_pct"
echo "cmp_err_150_pct = $&cmp_err_150_pct"
echo "sns_v_at_0ua = $&vsns0"
echo "sns_v_at_10ua = $&vsns10"
echo "sns_v_at_100ua = $&vsns100"
echo "sns_v_at_400ua = $&vsns400"
echo "cmp_cascode_source_v_at_120ua = $&vx120"

* ISENSE compliance at 150 and 240 uA
dc vhold 0.9 3.2 0.01
let vtop = v(vin)[0] - 0.5
set vtopv = "$&vtop"
let is_ua = -i(vhold) * 1e6
meas dc is_low  find is_ua at=0.9
meas dc is_high find is_ua at=$vtopv
let isense_compliance_150_pct = (is_high - is_low) / is_low * 100
echo "isense_compliance_150_pct = $&isense_compliance_150_pct"
alter isns2 dc=240u
dc vhold 0.9 3.2 0.01
let is_ua = -i(vhold) * 1e6
meas dc is_low2  find is_ua at=0.9
meas dc is_high2 find is_ua at=$vtopv
let isense_compliance_240_pct = (is_high2 - is_low2) / is_low2 * 100
echo "isense_compliance_240_pct = $&isense_compliance_240_pct"

* CMP cascode range at 120 uA
alter isns2 dc=120u
dc vcmp2 0 2 0.01
let ic_ua = -i(vcmp2) * 1e6
meas dc ic_hi find ic_ua at=1.5
meas dc ic_05 find ic_ua at=0.5
meas dc ic_03 find ic_ua at=0.3
let cmp_drop_05_pct = (ic_05 / ic_hi - 1) * 100
let cmp_drop_03_pct = (ic_03 / ic_hi - 1) * 100
echo "cmp_drop_at_0v5_pct = $&cmp_drop_05_pct"
echo "cmp_drop_at_0v3_pct = $&cmp_drop_03_pct"

* settling
tran 2n 3u
let is3_ua = -i(vadc3) * 1e6
meas tran is3_end find is3_ua at=2.9u
meas tran is3_peak max is3_ua from=1u to=3u
meas tran t_band when is3_ua=237.6 cross=last
let settle_1pct_us = (t_band - 1u) * 1e6
echo "isense_final_ua = $&is3_end"
echo "isense_peak_ua = $&is3_peak"
echo "settle_1pct_us = $&settle_1pct_us"
.endc
.end
