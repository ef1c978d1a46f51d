level_down delays and static currents
* uses: level_down

* ==============================================================================
* level_down_tb.sp  FAULTN to FAULT inverter, one pulse
* ==============================================================================

.options method=gear reltol=1e-4
.csparam half={vdd/2}
.csparam dhalf={dvdd/2}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* VIN ramps at 1 us with DVDD absent, and IN follows it (FAULTN high, no
* fault). DVDD comes up at 20 us, and IN pulses low from 40 us to 60 us.
vsup  vinsrc 0 pwl(0 0 1u 0 11u {vdd})
rsup  vinsrc vin 1
vmvin vin vdut 0
vdsup dsrc 0 pwl(0 0 20u 0 30u {dvdd})
rdsup dsrc dvdd 1
vmdd  dvdd ddut 0

* ------------------------------------------------------------------------------
* Input from FAULTN
* ------------------------------------------------------------------------------
vflt  fltsrc 0 pwl(0 0 1u 0 11u {vdd} 40u {vdd} 40.001u 0 60u 0 60.001u {vdd})
rin   fltsrc in 1k

* ------------------------------------------------------------------------------
* Device and load
* ------------------------------------------------------------------------------
* The load stands in for a standard-cell input and its wire. IN has the 1 ns
* edges of the FAULTN inverter that drives it.
xdut vdut ddut 0 in out level_down
xlp  outb out dvdd dvdd sg13_hv_pmos w=1u l=0.5u ng=1
xln  outb out 0    0    sg13_hv_nmos w=1u l=0.6u ng=1
xcwl out 0 cparasitic c=20f

.control
set num_threads=1
save v(out) v(in) i(vmdd) i(vmvin)
tran 2n 80u
meas tran out_absent find v(out) at=19u
meas tran t_in_f when v(in)=$&half fall=1
meas tran t_out_r when v(out)=$&dhalf rise=1 from=40u
meas tran t_in_r when v(in)=$&half rise=2
meas tran t_out_f when v(out)=$&dhalf fall=1 from=60u
meas tran idd_low avg i(vmdd) from=56u to=59u
meas tran idd_high avg i(vmdd) from=76u to=79u
meas tran ivin_low avg i(vmvin) from=56u to=59u
meas tran ivin_high avg i(vmvin) from=76u to=79u
let tplh_ns = (t_out_r - t_in_f) * 1e9
let tphl_ns = (t_out_f - t_in_r) * 1e9
let dvdd_in_low_na = idd_low * 1e9
let dvdd_in_high_na = idd_high * 1e9
let vin_in_low_na = ivin_low * 1e9
let vin_in_high_na = ivin_high * 1e9
echo "out_dvdd_absent_v = $&out_absent"
echo "tplh_ns = $&tplh_ns"
echo "tphl_ns = $&tphl_ns"
echo "idvdd_in_low_na = $&dvdd_in_low_na"
echo "idvdd_in_high_na = $&dvdd_in_high_na"
echo "ivin_in_low_na = $&vin_in_low_na"
echo "ivin_in_high_na = $&vin_in_high_na"
.endc
.end
