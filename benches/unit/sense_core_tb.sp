sense_core DC transfer over load current
* uses: switch_array sense_core ota

* ==============================================================================
* Supply, gate and bias
* ==============================================================================
vsupply vsup  0 {vdd}
rsupply vsup  vin 10m
vgate   gate  0 0
iota    iota  0 4u

* ==============================================================================
* Switch, sense core and load
* ==============================================================================
xsw   vin vout src drn gate switch_array
vcore vin   vinc 0
xcore vinc 0 src drn gate sns iota mcg mcg sense_core
iload vout 0 0

* Stand-in for the sense mirror input
vsns  sns 0 1.3

.control
set num_threads=1
dc iload 0 160m 2m
let isense = i(vsns) * 1e6
let dvs = (v(xcore.vs) - v(drn)) * 1e6
let ota_supply = i(vcore) * 1e6
* Sense current, replica Vds error and ratio error
meas dc isense_10_ua  find isense at=10m
meas dc isense_50_ua  find isense at=50m
meas dc isense_100_ua find isense at=100m
meas dc isense_150_ua find isense at=150m
meas dc dvs_10_uv  find dvs at=10m
meas dc dvs_50_uv  find dvs at=50m
meas dc dvs_100_uv find dvs at=100m
meas dc dvs_150_uv find dvs at=150m
let error_10_pct  = (isense_10_ua  / 10  - 1) * 100
let error_50_pct  = (isense_50_ua  / 50  - 1) * 100
let error_100_pct = (isense_100_ua / 100 - 1) * 100
let error_150_pct = (isense_150_ua / 150 - 1) * 100
echo "error_10_pct = $&error_10_pct"
echo "error_50_pct = $&error_50_pct"
echo "error_100_pct = $&error_100_pct"
echo "error_150_pct = $&error_150_pct"

* Supply and cascode gate
meas dc ota_supply_ua find ota_supply at=100m
meas dc vmcg_10  find v(mcg) at=10m
meas dc vmcg_150 find v(mcg) at=150m
meas dc vs_150 find v(xcore.vs) at=150m
.endc
.end
