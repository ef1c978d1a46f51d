sense_mirror ratio spread over repeated instances
* uses: sense_mirror bias

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vin    vin   0 {vdd}
ibias  vin   ibias 10u
vtesth testh 0 0
xbias  vin 0 ibias testh nbias ncas vin vin bias

* ------------------------------------------------------------------------------
* 12 mirrors at 120 uA, each its own mismatch draw
* ------------------------------------------------------------------------------
isns00 vin sns00 120u
xm00 vin 0 sns00 is00 cmp00 ncas sense_mirror
vis00 is00 0 1.2
vcm00 cmp00 0 1.5
isns01 vin sns01 120u
xm01 vin 0 sns01 is01 cmp01 ncas sense_mirror
vis01 is01 0 1.2
vcm01 cmp01 0 1.5
isns02 vin sns02 120u
xm02 vin 0 sns02 is02 cmp02 ncas sense_mirror
vis02 is02 0 1.2
vcm02 cmp02 0 1.5
isns03 vin sns03 120u
xm03 vin 0 sns03 is03 cmp03 ncas sense_mirror
vis03 is03 0 1.2
vcm03 cmp03 0 1.5
isns04 vin sns04 120u
xm04 vin 0 sns04 is04 cmp04 ncas sense_mirror
vis04 is04 0 1.2
vcm04 cmp04 0 1.5
isns05 vin sns05 120u
xm05 vin 0 sns05 is05 cmp05 ncas sense_mirror
vis05 is05 0 1.2
vcm05 cmp05 0 1.5
isns06 vin sns06 120u
xm06 vin 0 sns06 is06 cmp06 ncas sense_mirror
vis06 is06 0 1.2
vcm06 cmp06 0 1.5
isns07 vin sns07 120u
xm07 vin 0 sns07 is07 cmp07 ncas sense_mirror
vis07 is07 0 1.2
vcm07 cmp07 0 1.5
isns08 vin sns08 120u
xm08 vin 0 sns08 is08 cmp08 ncas sense_mirror
vis08 is08 0 1.2
vcm08 cmp08 0 1.5
isns09 vin sns09 120u
xm09 vin 0 sns09 is09 cmp09 ncas sense_mirror
vis09 is09 0 1.2
vcm09 cmp09 0 1.5
isns10 vin sns10 120u
xm10 vin 0 sns10 is10 cmp10 ncas sense_mirror
vis10 is10 0 1.2
vcm10 cmp10 0 1.5
isns11 vin sns11 120u
xm11 vin 0 sns11 is11 cmp11 ncas sense_mirror
vis11 is11 0 1.2
vcm11 cmp11 0 1.5

.control
set num_threads=1
op
let cmp_err = vector(12)
let isense_err = vector(12)
let cmp_err[0] = (-i(vcm00) * 10 / 120u - 1) * 100
let isense_err[0] = (-i(vis00) / 120u - 1) * 100
let cmp_err[1] = (-i(vcm01) * 10 / 120u - 1) * 100
let isense_err[1] = (-i(vis01) / 120u - 1) * 100
let cmp_err[2] = (-i(vcm02) * 10 / 120u - 1) * 100
let isense_err[2] = (-i(vis02) / 120u - 1) * 100
let cmp_err[3] = (-i(vcm03) * 10 / 120u - 1) * 100
let isense_err[3] = (-i(vis03) / 120u - 1) * 100
let cmp_err[4] = (-i(vcm04) * 10 / 120u - 1) * 100
let isense_err[4] = (-i(vis04) / 120u - 1) * 100
let cmp_err[5] = (-i(vcm05) * 10 / 120u - 1) * 100
let isense_err[5] = (-i(vis05) / 120u - 1) * 100
let cmp_err[6] = (-i(vcm06) * 10 / 120u - 1) * 100
let isense_err[6] = (-i(vis06) / 120u - 1) * 100
let cmp_err[7] = (-i(vcm07) * 10 / 120u - 1) * 100
let isense_err[7] = (-i(vis07) / 120u - 1) * 100
let cmp_err[8] = (-i(vcm08) * 10 / 120u - 1) * 100
let isense_err[8] = (-i(vis08) / 120u - 1) * 100
let cmp_err[9] = (-i(vcm09) * 10 / 120u - 1) * 100
let isense_err[9] = (-i(vis09) / 120u - 1) * 100
let cmp_err[10] = (-i(vcm10) * 10 / 120u - 1) * 100
let isense_err[10] = (-i(vis10) / 120u - 1) * 100
let cmp_err[11] = (-i(vcm11) * 10 / 120u - 1) * 100
let isense_err[11] = (-i(vis11) / 120u - 1) * 100
print cmp_err isense_err
let cmp_mean = mean(cmp_err)
let cmp_sigma = sqrt(mean((cmp_err - cmp_mean)^2) * 12/11)
let isense_mean = mean(isense_err)
let isense_sigma = sqrt(mean((isense_err - isense_mean)^2) * 12/11)
echo "cmp_ratio_mean_pct = $&cmp_mean"
echo "cmp_ratio_sigma_pct = $&cmp_sigma"
echo "isense_ratio_mean_pct = $&isense_mean"
echo "isense_ratio_sigma_pct = $&isense_sigma"
.endc
.end
