dac code 24 spread over repeated instances
* uses: dac bias

* ------------------------------------------------------------------------------
* Supplies and static code 24 with TESTH high
* ------------------------------------------------------------------------------
vin    vin   0 {vdd}
vref   vref  0 {vdd}
vhigh  high  0 {vdd}

* ------------------------------------------------------------------------------
* 10 bias and DAC pairs, each its own mismatch draw, OUT held at 1 V
* ------------------------------------------------------------------------------
ibias00 vref ibias00 10u
xbias00 vin 0 ibias00 high nbias00 ncas00 iota00 idac00 bias
xota00  iota00 iota00 vin vin sg13_hv_pmos w=4u l=4u ng=1
xdac00  vin 0 high high high 0 0 0 idac00 out00 dac
vout00  out00 0 1
ibias01 vref ibias01 10u
xbias01 vin 0 ibias01 high nbias01 ncas01 iota01 idac01 bias
xota01  iota01 iota01 vin vin sg13_hv_pmos w=4u l=4u ng=1
xdac01  vin 0 high high high 0 0 0 idac01 out01 dac
vout01  out01 0 1
ibias02 vref ibias02 10u
xbias02 vin 0 ibias02 high nbias02 ncas02 iota02 idac02 bias
xota02  iota02 iota02 vin vin sg13_hv_pmos w=4u l=4u ng=1
xdac02  vin 0 high high high 0 0 0 idac02 out02 dac
vout02  out02 0 1
ibias03 vref ibias03 10u
xbias03 vin 0 ibias03 high nbias03 ncas03 iota03 idac03 bias
xota03  iota03 iota03 vin vin sg13_hv_pmos w=4u l=4u ng=1
xdac03  vin 0 high high high 0 0 0 idac03 out03 dac
vout03  out03 0 1
ibias04 vref ibias04 10u
xbias04 vin 0 ibias04 high nbias04 ncas04 iota04 idac04 bias
xota04  iota04 iota04 vin vin sg13_hv_pmos w=4u l=4u ng=1
xdac04  vin 0 high high high 0 0 0 idac04 out04 dac
vout04  out04 0 1
ibias05 vref ibias05 10u
xbias05 vin 0 ibias05 high nbias05 ncas05 iota05 idac05 bias
xota05  iota05 iota05 vin vin sg13_hv_pmos w=4u l=4u ng=1
xdac05  vin 0 high high high 0 0 0 idac05 out05 dac
vout05  out05 0 1
ibias06 vref ibias06 10u
xbias06 vin 0 ibias06 high nbias06 ncas06 iota06 idac06 bias
xota06  iota06 iota06 vin vin sg13_hv_pmos w=4u l=4u ng=1
xdac06  vin 0 high high high 0 0 0 idac06 out06 dac
vout06  out06 0 1
ibias07 vref ibias07 10u
xbias07 vin 0 ibias07 high nbias07 ncas07 iota07 idac07 bias
xota07  iota07 iota07 vin vin sg13_hv_pmos w=4u l=4u ng=1
xdac07  vin 0 high high high 0 0 0 idac07 out07 dac
vout07  out07 0 1
ibias08 vref ibias08 10u
xbias08 vin 0 ibias08 high nbias08 ncas08 iota08 idac08 bias
xota08  iota08 iota08 vin vin sg13_hv_pmos w=4u l=4u ng=1
xdac08  vin 0 high high high 0 0 0 idac08 out08 dac
vout08  out08 0 1
ibias09 vref ibias09 10u
xbias09 vin 0 ibias09 high nbias09 ncas09 iota09 idac09 bias
xota09  iota09 iota09 vin vin sg13_hv_pmos w=4u l=4u ng=1
xdac09  vin 0 high high high 0 0 0 idac09 out09 dac
vout09  out09 0 1

.control
set num_threads=1
op
let code24_err = vector(10)
let code24_err[0] = (i(vout00) / 120u - 1) * 100
let code24_err[1] = (i(vout01) / 120u - 1) * 100
let code24_err[2] = (i(vout02) / 120u - 1) * 100
let code24_err[3] = (i(vout03) / 120u - 1) * 100
let code24_err[4] = (i(vout04) / 120u - 1) * 100
let code24_err[5] = (i(vout05) / 120u - 1) * 100
let code24_err[6] = (i(vout06) / 120u - 1) * 100
let code24_err[7] = (i(vout07) / 120u - 1) * 100
let code24_err[8] = (i(vout08) / 120u - 1) * 100
let code24_err[9] = (i(vout09) / 120u - 1) * 100
print code24_err
let mean24 = mean(code24_err)
let sigma24 = sqrt(mean((code24_err - mean24)^2) * 10/9)
echo "code24_mean_pct = $&mean24"
echo "code24_sigma_pct = $&sigma24"
.endc
.end
