gate_driver hard short on VOUT while the switch is on
* uses: gate_driver switch_array

* ==============================================================================
* gate_driver_short.sp  gate clamp through a hard output short
* ==============================================================================

.options method=gear reltol=1e-4
.csparam half={vdd/2}
.csparam gate_off={vdd-0.2}
.param tshort=150u ttrip={tshort+0.2u}
.csparam tshort={tshort}
.csparam ttrip={ttrip}

* ------------------------------------------------------------------------------
* Supply and references
* ------------------------------------------------------------------------------
vsup   vinsrc 0 pwl(0 0 1u 0 11u {vdd})
rsup   vinsrc vin 50m
vmsw   vin vsw 0
vdrv   vin vdrv 0
vbench bench 0 {vdd}
inbias bench nbias 10u
xnbias nbias nbias 0 0 sg13_hv_nmos w=10u l=4u ng=1

* ------------------------------------------------------------------------------
* Control inputs
* ------------------------------------------------------------------------------
* ENH rises at 20 us. TRIP stands in for the comparator, 0.2 us after the
* short, and is high for 1 us.
venh  enhsrc 0 pwl(0 0 20u 0 20.01u {vdd})
renh  enhsrc enh 1k
vtrip tripsrc 0 pwl(0 0 {ttrip} 0 {ttrip+10n} {vdd} {ttrip+1u} {vdd} {ttrip+1.01u} 0)
rtrip tripsrc trip 1k

* ------------------------------------------------------------------------------
* Switch, load and short
* ------------------------------------------------------------------------------
* The short's conductance ramps to 200 S (5 mohm) in 10 ns.
xsw   vsw vout src drn gate switch_array
cload vout capmid 100n
rload capmid capgnd 10m
vcap  capgnd 0 0
bload vout 0 i = 50m * min(1, max(v(vout), 0) / 0.3)
vgsh  gsh 0 pwl(0 0 {tshort} 0 {tshort+10n} 200)
bsh   vout 0 i = v(vout) * v(gsh)

* ------------------------------------------------------------------------------
* Device and FAULTN load
* ------------------------------------------------------------------------------
xdut vdrv 0 vout gate enh trip nbias faultn gate_driver
xlp  faultb faultn vin vin sg13_hv_pmos w=2u l=0.5u ng=1
xln  faultb faultn 0   0   sg13_hv_nmos w=1u l=0.6u ng=1

.control
set num_threads=1
save v(vout) v(gate) v(trip) v(enh) v(faultn) v(xdut.hold) i(vcap) i(vmsw)
tran 10n 160u

meas tran icap_peak max i(vcap) from=20u to=$&tshort
meas tran t_enh when v(enh)=$&half rise=1
meas tran t_hold when v(xdut.hold)=$&half rise=1
meas tran gate_before find v(gate) at=$&tshort
meas tran gate_min min v(gate) from=$&tshort to=160u
meas tran isw_peak max i(vmsw) from=$&tshort to=160u
meas tran t_trip when v(trip)=$&half rise=1
meas tran t_gate_off when v(gate)=$&gate_off rise=1 from=$&tshort
meas tran gate_end find v(gate) at=159.9u
meas tran faultn_end find v(faultn) at=159.9u
meas tran isw_end find i(vmsw) at=159.9u

let turn_on_ma = icap_peak * 1e3
let hold_us = (t_hold - t_enh) * 1e6
let trip_us = (t_gate_off - t_trip) * 1e6
let peak_a = isw_peak
let end_ma = isw_end * 1e3
let latched_off = (gate_end gt gate_off) and (faultn_end lt half)
echo "turn_on_peak_ma = $&turn_on_ma"
echo "enh_to_hold_us = $&hold_us"
echo "gate_before_short_v = $&gate_before"
echo "gate_min_v = $&gate_min"
echo "switch_peak_a = $&peak_a"
echo "trip_to_gate_us = $&trip_us"
echo "switch_end_ma = $&end_ma"
echo "latched_off = $&latched_off"
.endc
.end
