comparator thresholds on a slow ramp
* uses: comparator

* ==============================================================================
* comparator_slow.sp  trip thresholds at 0.01 uA/us
* ==============================================================================

.options method=gear reltol=1e-4
.csparam half={vdd/2}

* ------------------------------------------------------------------------------
* Supply and references
* ------------------------------------------------------------------------------
vsup   vinsrc 0 {vdd}
rsup   vinsrc vin 1
vbench bench 0 {vdd}
inbias bench nbias 10u
xnbias nbias nbias 0 0 sg13_hv_nmos w=10u l=4u ng=1
itrip  itrip 0 12u
citrip itrip 0 2p

* ------------------------------------------------------------------------------
* Sense copy stand-in
* ------------------------------------------------------------------------------
* 11 -> 13 uA, back to 12 and down to 10 uA, 100 us a leg, which is the slope
* that the 0.2 mA/us load ramp of trip_dc gives at CMP. The span covers the
* stand-in's own mismatch (about 2 % sigma) in mismatch runs.
isense bench sd pwl(0 0 5u 0 6u 11u 10u 11u 110u 13u 111u 13u 112u 12u 212u 10u)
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
save v(trip) v(cmp) i(vsns)
tran 5n 212u
meas tran t_rise when v(trip)=$&half rise=1
meas tran t_fall when v(trip)=$&half fall=1
meas tran i_rise find i(vsns) at=t_rise
meas tran i_fall find i(vsns) at=t_fall
meas tran cmp_rise find v(cmp) at=t_rise
meas tran cmp_fall find v(cmp) at=t_fall
let rise_ua = i_rise * 1e6
let fall_ua = i_fall * 1e6
let hyst_ua = rise_ua - fall_ua
echo "slow_rise_threshold_ua = $&rise_ua"
echo "slow_fall_threshold_ua = $&fall_ua"
echo "slow_hysteresis_ua = $&hyst_ua"
echo "cmp_at_rise_v = $&cmp_rise"
echo "cmp_at_fall_v = $&cmp_fall"
.endc
.end
