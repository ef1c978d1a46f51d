level_up delays, static currents and DVDD-absent output
* uses: level_up dvdd_detect

* ==============================================================================
* level_up_tb.sp  VIN first, DVDD late, then one input pulse
* ==============================================================================

.options method=gear reltol=1e-4
.csparam half={vdd/2}
.csparam dhalf={dvdd/2}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* VIN ramps at 1 us, DVDD only at 20 us. IN pulses high from 40 us to 60 us.
vsup  vinsrc 0 pwl(0 0 1u 0 11u {vdd})
rsup  vinsrc vin 1
vmvin vin vdut 0
vdsup dsrc 0 pwl(0 0 20u 0 30u {dvdd})
rdsup dsrc dvdd 1
vmdd  dvdd ddut 0

* ------------------------------------------------------------------------------
* Input from DVDD logic
* ------------------------------------------------------------------------------
vin_l insrc 0 pwl(0 0 40u 0 40.01u {dvdd} 60u {dvdd} 60.01u 0)
rin   insrc in 1k

* ------------------------------------------------------------------------------
* Device and load
* ------------------------------------------------------------------------------
* The load stands in for ENH of gate_driver and its wire. The detector has
* its own VIN branch, so the shifter's currents are read alone.
xdut vdut 0 ddut in out lost level_up
xdet vin  0 dvdd lost dvdd_detect
xcwd lost 0 cparasitic c=60f
xlp  outb out vin vin sg13_hv_pmos w=4u l=0.5u ng=1
xln  outb out 0   0   sg13_hv_nmos w=2u l=0.6u ng=1
xcwl out 0 cparasitic c=30f

* ------------------------------------------------------------------------------
* Pull-down against load
* ------------------------------------------------------------------------------
* Copies of one pull-down and one load of level_up, both with VIN/2 on the
* drain, the pull-down with DVDD on its gate and the load with full Vsg.
vrs   rsup 0 {vdd}
vrg   rgate 0 {dvdd}
vrm   rmid 0 {vdd/2}
vmpd  rmid rpd 0
xrpd  rpd rgate 0 0 sg13_hv_nmos w=8u l=0.6u ng=2
vmpu  rpu rmid 0
xrpu  rpu 0 rsup rsup sg13_hv_pmos w=0.5u l=2u ng=1

.control
set num_threads=1
save v(out) v(in) i(vmvin) i(vmdd) i(vmpd) i(vmpu)
tran 2n 80u
meas tran out_absent find v(out) at=19u
meas tran out_dvdd_low find v(out) at=39u
meas tran t_in_r when v(in)=$&dhalf rise=1
meas tran t_out_r when v(out)=$&half rise=1 from=40u
meas tran t_in_f when v(in)=$&dhalf fall=1
meas tran t_out_f when v(out)=$&half fall=1 from=60u
meas tran ivin_absent avg i(vmvin) from=17u to=19u
meas tran ivin_low avg i(vmvin) from=36u to=39u
meas tran ivin_high avg i(vmvin) from=56u to=59u
meas tran idd_low avg i(vmdd) from=36u to=39u
meas tran idd_high avg i(vmdd) from=56u to=59u
meas tran ipd find i(vmpd) at=79u
meas tran ipu find i(vmpu) at=79u
let tplh_ns = (t_out_r - t_in_r) * 1e9
let tphl_ns = (t_out_f - t_in_f) * 1e9
let vin_absent_na = ivin_absent * 1e9
let vin_low_na = ivin_low * 1e9
let vin_high_na = ivin_high * 1e9
let dvdd_low_na = idd_low * 1e9
let dvdd_high_na = idd_high * 1e9
let pd_ua = ipd * 1e6
let pu_ua = ipu * 1e6
let pd_over_pu = ipd / ipu
echo "out_dvdd_absent_v = $&out_absent"
echo "out_in_low_v = $&out_dvdd_low"
echo "tplh_ns = $&tplh_ns"
echo "tphl_ns = $&tphl_ns"
echo "ivin_dvdd_absent_na = $&vin_absent_na"
echo "ivin_in_low_na = $&vin_low_na"
echo "ivin_in_high_na = $&vin_high_na"
echo "idvdd_in_low_na = $&dvdd_low_na"
echo "idvdd_in_high_na = $&dvdd_high_na"
echo "pulldown_ua = $&pd_ua"
echo "load_ua = $&pu_ua"
echo "pulldown_over_load = $&pd_over_pu"
.endc
.end
