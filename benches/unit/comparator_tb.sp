comparator thresholds, delay and static current
* uses: comparator

* ==============================================================================
* comparator_tb.sp  trip thresholds, delay and idle current
* ==============================================================================

.options method=gear reltol=1e-4
.csparam half={vdd/2}

* ------------------------------------------------------------------------------
* Supply and references
* ------------------------------------------------------------------------------
vsup   vinsrc 0 {vdd}
rsup   vinsrc vin 1
inbias bench nbias 10u
xnbias nbias nbias 0 0 sg13_hv_nmos w=10u l=4u ng=1
itrip  itrip 0 12u
citrip itrip 0 2p

* ------------------------------------------------------------------------------
* Sense copy stand-in
* ------------------------------------------------------------------------------
* Zero, 8 -> 16 -> 8 uA over 100 us, then a step from 9.6 to 14.4 uA.
vbench bench 0 {vdd}
isense bench sd pwl(0 0 5u 0 6u 8u 10u 8u 60u 16u 110u 8u 111u 9.6u 120u 9.6u 120.01u 14.4u 125u 14.4u)
vcas   ncas 0 1.4
xsdc   sd  ncas sdx 0 sg13_hv_nmos w=4u l=2u ng=1
xsd    sdx sd   0   0 sg13_hv_nmos w=4u l=2u ng=1
xsoc   cd  ncas sox 0 sg13_hv_nmos w=4u l=2u ng=1
xso    sox sd   0   0 sg13_hv_nmos w=4u l=2u ng=1
vsns   cmp cd 0

* ------------------------------------------------------------------------------
* Device and TRIP load
* ------------------------------------------------------------------------------
xdut vin 0 itrip cmp nbias trip 0 iopp comparator
xlp  tripb trip vin vin sg13_hv_pmos w=2u l=0.5u ng=1
xln  tripb trip 0   0   sg13_hv_nmos w=1u l=0.6u ng=1

.control
set num_threads=1
save v(trip) v(cmp) i(vsns) i(vsup)
tran 5n 125u

meas tran t_rise when v(trip)=$&half rise=1
meas tran t_fall when v(trip)=$&half fall=1
meas tran i_rise find i(vsns) at=t_rise
meas tran i_fall find i(vsns) at=t_fall
meas tran t_delay when v(trip)=$&half rise=2
let delay = t_delay - 120.005u
let rise_ua = i_rise * 1e6
let fall_ua = i_fall * 1e6
let hyst_ua = rise_ua - fall_ua
let delay_us = delay * 1e6
meas tran isup_idle avg i(vsup) from=3u to=4.5u
meas tran isns_idle avg i(vsns) from=3u to=4.5u
meas tran isup_trip avg i(vsup) from=124u to=125u
meas tran isns_trip avg i(vsns) from=124u to=125u
let idle_ua = (-isup_idle - 12u - isns_idle) * 1e6
let trip_ua = (-isup_trip - 12u - isns_trip) * 1e6
echo "rise_threshold_ua = $&rise_ua"
echo "fall_threshold_ua = $&fall_ua"
echo "hysteresis_ua = $&hyst_ua"
echo "delay_us = $&delay_us"
echo "static_idle_ua = $&idle_ua"
echo "static_tripped_ua = $&trip_ua"
.endc
.end
