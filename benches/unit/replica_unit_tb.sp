replica fingers against one main unit
* uses:
* four replica instances and one main unit at equal Vgs and Vds
vs  s 0 {vdd}
vg  g 0 0
vdr dr 0 {vdd-0.06}
vdm dm 0 {vdd-0.06}
xr0 dr g s s sg13_hv_pmos w=2.5u l=0.5u ng=1
xr1 dr g s s sg13_hv_pmos w=2.5u l=0.5u ng=1
xr2 dr g s s sg13_hv_pmos w=2.5u l=0.5u ng=1
xr3 dr g s s sg13_hv_pmos w=2.5u l=0.5u ng=1
xm  dm g s s sg13_hv_pmos w=10u  l=0.5u ng=4
.control
set num_threads=1
op
let replica_ua = i(vdr) * 1e6
let unit_ua = i(vdm) * 1e6
let difference_pct = 100 * (replica_ua - unit_ua) / unit_ua
echo "replica_ua = $&replica_ua"
echo "unit_ua = $&unit_ua"
echo "difference_pct = $&difference_pct"
.endc
.end
