sense_core response to load steps and recovery from the rails
* uses: switch_array sense_core ota

* ==============================================================================
* Supply, gate and bias
* ==============================================================================
vsupply vsup  0    {vdd}
rsupply vsup  vin  10m
vgate   gdrv  0    pwl(0 0 19u 0 19.1u {vdd} 24u {vdd} 25u 0)
rgate   gdrv  gate 1k
iota    iota  0    4u

* ==============================================================================
* Switch, sense core, load and sense node
* ==============================================================================
* Zero load until 5 us, 60 mA until 10 us, then 60 to 240 mA with a 1 us edge.
* Later the load is removed, the switch is turned off from 19 to 24 us and
* 60 mA is applied again at 30 us.
xsw   vin vout src drn gate switch_array
xcore vin 0 src drn gate sns iota mcg mcg sense_core
iload vout 0  pwl(0 0 5u 0 5.2u 60m 10u 60m 11u 240m 16u 240m 17u 0 30u 0 30.2u 60m)
cload vout esr 100n
rload esr  0   10m
vsns  sns 0 1.3

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vsns) v(mcg) v(xcore.vs) v(drn) i(vsupply)
tran 2n 35u
let isense = i(vsns) * 1e6

* Recovery from zero load
meas tran isense_60_ua avg isense from=9.5u to=10u
let band_60 = abs(isense - isense_60_ua) - 0.6
meas tran recover_zero_s when band_60 = 0 cross=last from=5u to=10u
let recovery_zero_us = (recover_zero_s - 5.2u) * 1e6
echo "recovery_zero_load_us = $&recovery_zero_us"

* Step 60 to 240 mA, 1 % band of the step
meas tran isense_240_ua avg isense from=14.5u to=15u
let band_240 = abs(isense - isense_240_ua) - 1.8
meas tran settle_s when band_240 = 0 cross=last from=10u to=15u
let settle_us = (settle_s - 11u) * 1e6
echo "settle_after_edge_us = $&settle_us"

* Recovery from switch off
meas tran isense_on_ua avg isense from=34.5u to=35u
let band_on = abs(isense - isense_on_ua) - 0.6
meas tran recover_off_s when band_on = 0 cross=last from=30u to=35u
let recovery_off_us = (recover_off_s - 30.2u) * 1e6
echo "recovery_switch_off_us = $&recovery_off_us"

* Cascode gate levels
meas tran mcg_off_v   avg v(mcg) from=23u to=24u
meas tran mcg_zero_v  avg v(mcg) from=4u to=5u
meas tran mcg_240_v   avg v(mcg) from=14u to=15u
.endc
.end
