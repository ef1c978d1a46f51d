dvdd_detect with level_up, supply orders and DVDD loss
* uses: level_up dvdd_detect

* ==============================================================================
* dvdd_detect_tb.sp  supply orders, DVDD lost and restored
* ==============================================================================

.options method=gear reltol=1e-4
.csparam half={vdd/2}
.csparam high={vdd-0.2}
.csparam dhalf={dvdd/2}
.csparam dloss={0.9*dvdd}

* ------------------------------------------------------------------------------
* Shifter with detector and loads
* ------------------------------------------------------------------------------
* Each copy has its own supplies. LOST carries the wire and the force gates of
* the six other shifters, and OUT the ENH input of gate_driver.
.subckt copy vinsup dvddsup insrc out lost
rsup  vinsup vin 1
vmdet vin vdet 0
rdsup dvddsup dvdd 1
rin   insrc in 1k
xdet  vdet 0 dvdd lost dvdd_detect
xdut  vin 0 dvdd in out lost level_up
xlp   outb out vin vin sg13_hv_pmos w=4u l=0.5u ng=1
xln   outb out 0   0   sg13_hv_nmos w=2u l=0.6u ng=1
xcwl  out  0 cparasitic c=30f
xcwd  lost 0 cparasitic c=60f
xf1   0 lost 0 0 sg13_hv_nmos w=1u l=0.6u ng=1
xf2   0 lost 0 0 sg13_hv_nmos w=1u l=0.6u ng=1
xf3   0 lost 0 0 sg13_hv_nmos w=1u l=0.6u ng=1
xf4   0 lost 0 0 sg13_hv_nmos w=1u l=0.6u ng=1
xf5   0 lost 0 0 sg13_hv_nmos w=1u l=0.6u ng=1
xf6   0 lost 0 0 sg13_hv_nmos w=1u l=0.6u ng=1
.ends copy

* ------------------------------------------------------------------------------
* VIN first
* ------------------------------------------------------------------------------
* DVDD at 40 us, IN high at 60 us
vva va_vin  0 pwl(0 0 1u 0 11u {vdd})
vda va_dvdd 0 pwl(0 0 40u 0 42u {dvdd})
via va_in   0 pwl(0 0 60u 0 60.01u {dvdd})
xa  va_vin va_dvdd va_in a_out a_lost copy

* ------------------------------------------------------------------------------
* DVDD first
* ------------------------------------------------------------------------------
* VIN from 10 us to 20 us, IN high at 60 us
vvb vb_vin  0 pwl(0 0 10u 0 20u {vdd})
vdb vb_dvdd 0 pwl(0 0 1u 0 3u {dvdd})
vib vb_in   0 pwl(0 0 60u 0 60.01u {dvdd})
xb  vb_vin vb_dvdd vb_in b_out b_lost copy

* ------------------------------------------------------------------------------
* DVDD lost and restored
* ------------------------------------------------------------------------------
* IN high at 30 us. DVDD and IN fall together in 2 us at 100 us, DVDD returns
* at 150 us with IN low, and IN rises again at 200 us.
vvc vc_vin  0 pwl(0 0 1u 0 11u {vdd})
vdc vc_dvdd 0 pwl(0 0 1u 0 3u {dvdd} 100u {dvdd} 102u 0 150u 0 152u {dvdd})
vic vc_in   0 pwl(0 0 30u 0 30.01u {dvdd} 100u {dvdd} 102u 0 200u 0 200.01u {dvdd})
xc  vc_vin vc_dvdd vc_in c_out c_lost copy

* ------------------------------------------------------------------------------
* Slow DVDD ramp
* ------------------------------------------------------------------------------
* DVDD falls to 0 V in 100 us and rises again in 100 us, with IN tied to it.
vvd vd_vin  0 pwl(0 0 1u 0 11u {vdd})
vdd vd_dvdd 0 pwl(0 0 1u 0 3u {dvdd} 50u {dvdd} 150u 0 180u 0 280u {dvdd})
xd  vd_vin vd_dvdd vd_dvdd d_out d_lost copy

.control
set num_threads=1
save v(a_out) v(b_out) v(c_out) v(d_out) v(a_lost) v(b_lost) v(c_lost) v(d_lost)
+ v(vc_dvdd) v(vd_dvdd) i(v.xa.vmdet) i(v.xb.vmdet) i(v.xc.vmdet)
tran 50n 300u

meas tran a_glitch max v(a_out) from=0 to=59u
meas tran a_on find v(a_out) at=70u
meas tran b_glitch max v(b_out) from=0 to=59u
meas tran b_on find v(b_out) at=70u
meas tran c_on find v(c_out) at=99u
meas tran t_dvdd_fall when v(vc_dvdd)=$&dloss fall=1
meas tran t_out_off when v(c_out)=$&half fall=1
meas tran c_glitch max v(c_out) from=120u to=199u
meas tran c_lost_back find v(c_lost) at=199u
meas tran c_on_again find v(c_out) at=210u
meas tran d_lost_set find v(vd_dvdd) when v(d_lost)=$&half rise=1 from=50u
meas tran d_lost_clear find v(vd_dvdd) when v(d_lost)=$&half fall=1 from=150u
meas tran d_out_back find v(d_out) at=299u
meas tran ia_absent avg i(v.xa.vmdet) from=30u to=39u
meas tran ia_present avg i(v.xa.vmdet) from=90u to=99u
meas tran ib_present avg i(v.xb.vmdet) from=90u to=99u

let out_off_us = (t_out_off - t_dvdd_fall) * 1e6
let glitch_v = max(max(a_glitch, b_glitch), c_glitch)
let outputs_on = (a_on gt high) and (b_on gt high) and (c_on gt high) and (c_on_again gt high) and (d_out_back gt high)
let absent_na = ia_absent * 1e9
let present_na = max(ia_present, ib_present) * 1e9
echo "glitch_max_v = $&glitch_v"
echo "vin_first_glitch_v = $&a_glitch"
echo "dvdd_first_glitch_v = $&b_glitch"
echo "restore_glitch_v = $&c_glitch"
echo "outputs_follow_in = $&outputs_on"
echo "loss_to_out_low_us = $&out_off_us"
echo "lost_after_restore_v = $&c_lost_back"
echo "lost_set_dvdd_v = $&d_lost_set"
echo "lost_clear_dvdd_v = $&d_lost_clear"
echo "detector_dvdd_absent_na = $&absent_na"
echo "detector_dvdd_present_na = $&present_na"
.endc
.end
