gate_driver power-up, soft start and trip
* uses: gate_driver

* ==============================================================================
* gate_driver_tb.sp  power-up, soft start, trip and latch hold
* ==============================================================================

.options method=gear reltol=1e-4
.csparam half={vdd/2}
.csparam gate_off={vdd-0.2}
.csparam vout_95={0.95*vdd}

* ------------------------------------------------------------------------------
* Supply ramp and references
* ------------------------------------------------------------------------------
vsup   vinsrc 0 pwl(0 0 1u 0 11u {vdd})
rsup   vinsrc vin 50m
vdrv   vin vdrv 0
vbench bench 0 {vdd}
inbias bench nbias 10u
xnbias nbias nbias 0 0 sg13_hv_nmos w=10u l=4u ng=1

* ------------------------------------------------------------------------------
* Control inputs
* ------------------------------------------------------------------------------
* ENH high at 20 us, low at 200 us, high again at 210 us. TRIP pulse at 150 us.
venh  enhsrc 0 pwl(0 0 20u 0 20.01u {vdd} 200u {vdd} 200.01u 0 210u 0 210.01u {vdd})
renh  enhsrc enh 1k
vtrip tripsrc 0 pwl(0 0 150u 0 150.01u {vdd} 151u {vdd} 151.01u 0)
rtrip tripsrc trip 1k

* ------------------------------------------------------------------------------
* Switch and load
* ------------------------------------------------------------------------------
rbus vin src 20m
xsw  vout gate src src sg13_hv_pmos w=10000u l=0.5u ng=4000
xcwg gate 0 cparasitic c=2p
cload vout capmid 100n
rload capmid capgnd 10m
vcap  capgnd 0 0
bload vout 0 i = 50m * min(1, max(v(vout), 0) / 0.3)

* ------------------------------------------------------------------------------
* Device and FAULTN load
* ------------------------------------------------------------------------------
xdut vdrv 0 vout gate enh trip nbias faultn gate_driver
xlp  faultb faultn vin vin sg13_hv_pmos w=2u l=0.5u ng=1
xln  faultb faultn 0   0   sg13_hv_nmos w=1u l=0.6u ng=1

.control
set num_threads=1
save v(vout) v(gate) v(faultn) v(trip) v(enh) i(vcap) i(vdrv)
tran 10n 280u

meas tran icap_peak max i(vcap) from=20u to=149u
meas tran t_enh when v(enh)=$&half rise=1
meas tran t_vout95 when v(vout)=$&vout_95 rise=1
meas tran gate_on find v(gate) at=149u
meas tran t_trip when v(trip)=$&half rise=1
meas tran t_gate_off when v(gate)=$&gate_off rise=1 from=150u
meas tran faultn_powerup find v(faultn) at=19u
meas tran gate_powerup find v(gate) at=19u
meas tran faultn_held find v(faultn) at=199u
meas tran gate_held find v(gate) at=199u
meas tran faultn_cleared find v(faultn) at=279u
meas tran gate_after find v(gate) at=279u
meas tran idrv_idle avg i(vdrv) from=17u to=19u
meas tran idrv_on avg i(vdrv) from=140u to=149u
meas tran idrv_fault avg i(vdrv) from=190u to=199u

let turn_on_ma = icap_peak * 1e3
let vout95_us = (t_vout95 - t_enh) * 1e6
let trip_us = (t_gate_off - t_trip) * 1e6
let reset_after_powerup = (faultn_powerup gt half) and (gate_powerup gt gate_off)
let set_after_trip_falls = (faultn_held lt half) and (gate_held gt gate_off)
let reset_after_enh_cycle = faultn_cleared gt half
let idle_ua = idrv_idle * 1e6
let on_ua = idrv_on * 1e6
let fault_ua = idrv_fault * 1e6
echo "turn_on_peak_ma = $&turn_on_ma"
echo "vout_95pct_us = $&vout95_us"
echo "gate_at_149us_v = $&gate_on"
echo "trip_to_gate_us = $&trip_us"
echo "latch_reset_after_powerup = $&reset_after_powerup"
echo "latch_set_after_trip_falls = $&set_after_trip_falls"
echo "latch_reset_after_enh_cycle = $&reset_after_enh_cycle"
echo "gate_at_279us_v = $&gate_after"
echo "idle_current_ua = $&idle_ua"
echo "on_current_ua = $&on_ua"
echo "fault_current_ua = $&fault_ua"
.endc
.end
