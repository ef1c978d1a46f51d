core_dc  sense gain of the drawn core inside the switch array
* ==============================================================================
* core_dc.sp  sense current at 100 mA load, switch fully on
* ==============================================================================
.include spice/switch_array.spice

* ------------------------------------------------------------------------------
* Supply, gate and bias
* ------------------------------------------------------------------------------
vsupply vsup 0   {vdd}
rsupply vsup vin 10m
vgate   gate 0   0
iota    iota 0   4u

* ------------------------------------------------------------------------------
* Switch array, core and load
* ------------------------------------------------------------------------------
xswitch vin vout src drn gate switch_array
xcore   vin 0 src drn gate sns iota mcg mcg sense_core
iload   vout 0 100m

* A source at 0.7 V stands in for the sense mirror's diode input, and its
* current is the sense current.
vsns    sns 0 0.7

.control
op
let isns_ua = i(vsns) * 1e6
let gain_error_pct = 100 * (isns_ua / 100 - 1)
echo "isns_ua = $&isns_ua"
echo "gain_error_pct = $&gain_error_pct"
.endc
.end
