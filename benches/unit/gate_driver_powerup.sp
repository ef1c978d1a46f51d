gate_driver power-up with ENH following VIN
* uses: gate_driver

* ==============================================================================
* gate_driver_powerup.sp  latch state when ENH rises with VIN
* ==============================================================================

.options method=gear reltol=1e-4
.csparam half={vdd/2}

* ------------------------------------------------------------------------------
* Supply ramp and references
* ------------------------------------------------------------------------------
* ENH follows the VIN ramp, so the latch loop is closed from the start and only
* the skew decides its state.
vsup   vinsrc 0 pwl(0 0 1u 0 11u {vdd})
rsup   vinsrc vin 50m
vbench bench 0 {vdd}
inbias bench nbias 10u
xnbias nbias nbias 0 0 sg13_hv_nmos w=10u l=4u ng=1
renh   vin enh 1k
rtrip  trip 0 1k

* ------------------------------------------------------------------------------
* Switch and load
* ------------------------------------------------------------------------------
rbus vin src 20m
xsw  vout gate src src sg13_hv_pmos w=10000u l=0.5u ng=4000
xcwg gate 0 cparasitic c=2p
cload vout capmid 100n
rload capmid 0 10m
bload vout 0 i = 50m * min(1, max(v(vout), 0) / 0.3)

* ------------------------------------------------------------------------------
* Device and FAULTN load
* ------------------------------------------------------------------------------
xdut vin 0 vout gate enh trip nbias faultn gate_driver
xlp  faultb faultn vin vin sg13_hv_pmos w=2u l=0.5u ng=1
xln  faultb faultn 0   0   sg13_hv_nmos w=1u l=0.6u ng=1

.control
set num_threads=1
save v(faultn) v(gate)
tran 10n 15u
meas tran faultn_end find v(faultn) at=14u
let reset_with_enh_high = faultn_end gt half
echo "latch_reset_with_enh_high = $&reset_with_enh_high"
.endc
.end
