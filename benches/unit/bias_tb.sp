bias currents and cascode gate with TESTH low and high
* uses: bias sense_mirror

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vin    vin   0 {vdd}
vref   vref  0 {vdd}
ibias  vref  ibias 10u
vtesth testh 0 pwl(0 0 10u 0 10.01u {vdd} 20u {vdd} 20.01u 0)

xbias  vin 0 ibias testh nbias ncas iota idac bias

* ------------------------------------------------------------------------------
* Stand-ins for the OTA and DAC bias pins
* ------------------------------------------------------------------------------
xota   otad  otad  vin vin sg13_hv_pmos w=4u l=4u ng=1
vota   otad  iota  0
xdacd  dacd  dacd  vin vin sg13_hv_pmos w=10u l=4u ng=1
vdac   dacd  idac  0

* ------------------------------------------------------------------------------
* NCAS load, sense mirror at 120 uA
* ------------------------------------------------------------------------------
isns   vref  sns   120u
xsm    vin 0 sns isense cmp ncas sense_mirror
radc   isense adc  1k
vadc   adc   0     1.2
vcmp   cmp   0     1.5

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(ncas) v(nbias) v(iota) v(idac) v(xsm.xcm) i(vin) i(vota) i(vdac)
tran 10n 30u
let iota_ua = i(vota) * 1e6
let idac_ua = i(vdac) * 1e6
let ivin_ua = -i(vin) * 1e6
meas tran iota_low_ua   avg iota_ua   from=8u  to=10u
meas tran idac_low_ua   avg idac_ua   from=8u  to=10u
meas tran ivin_low_ua   avg ivin_ua   from=8u  to=10u
meas tran ncas_low_v    avg v(ncas)   from=8u  to=10u
meas tran nbias_v       avg v(nbias)  from=8u  to=10u
meas tran iota_high_ua  avg iota_ua   from=18u to=20u
meas tran idac_high_ua  avg idac_ua   from=18u to=20u
meas tran ivin_high_ua  avg ivin_ua   from=18u to=20u
meas tran ncas_high_v   avg v(ncas)   from=18u to=20u
meas tran idac_pin_v    avg v(idac)   from=18u to=20u
meas tran iota_pin_v    avg v(iota)   from=18u to=20u
meas tran xcmp_v        avg v(xsm.xcm) from=18u to=20u
meas tran idac_off_ua   avg idac_ua   from=28u to=30u
meas tran nbias_min_v   min v(nbias)  from=10u to=11u
meas tran idac_on_time  when idac_ua=4.95 rise=1 from=10u
let nbias_dip_mv = (nbias_v - nbias_min_v) * 1e3
let idac_settle_us = (idac_on_time - 10u) * 1e6
echo "iota_low_ua = $&iota_low_ua"
echo "idac_low_ua = $&idac_low_ua"
echo "ivin_low_ua = $&ivin_low_ua"
echo "ncas_low_v = $&ncas_low_v"
echo "iota_high_ua = $&iota_high_ua"
echo "idac_high_ua = $&idac_high_ua"
echo "ivin_high_ua = $&ivin_high_ua"
echo "ncas_high_v = $&ncas_high_v"
echo "nbias_v = $&nbias_v"
echo "idac_pin_v = $&idac_pin_v"
echo "iota_pin_v = $&iota_pin_v"
echo "cmp_cascode_source_v = $&xcmp_v"
echo "idac_off_again_ua = $&idac_off_ua"
echo "nbias_dip_at_testh_mv = $&nbias_dip_mv"
echo "idac_settle_us = $&idac_settle_us"
.endc
.end
