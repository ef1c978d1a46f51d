mirror_dc  sense mirror copies at 12 and 100 uA
* ==============================================================================
* mirror_dc.sp  ISENSE and CMP copies against the sense current
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and cascode gate
* ------------------------------------------------------------------------------
* NCAS comes from the bias block's own cascode-gate stack, fed its 2 uA by an
* ideal source, so that the row holds the mirror alone.
vin    vin    0   {vdd}
incas  vin    ncas 2u
xnctop ncas   ncas ncx 0 sg13_hv_nmos w=8u l=4u ng=1
xncbot ncx    ncas 0   0 sg13_hv_nmos w=1u l=10u ng=1

* ------------------------------------------------------------------------------
* Mirror, ISENSE into the ADC input
* ------------------------------------------------------------------------------
* CMP is held where the comparator trips, one PMOS diode drop (0.93 to 1.10 V)
* under VIN.
isns   vin    sns_in 12u
vsns   sns_in sns    0
xdut   vin 0 sns isense cmp ncas sense_mirror
radc   isense adc    1k
vadc   adc    0      1.2
vcmp   cmp    0      {vdd-1}

.control
dc isns 12u 100u 88u
let isense_pct = (-i(vadc) / i(vsns) - 1) * 100
let cmp_pct    = (-10 * i(vcmp) / i(vsns) - 1) * 100

* worst of the four copies, with its sign
let copies = vector(4)
let copies[0] = isense_pct[0]
let copies[1] = isense_pct[1]
let copies[2] = cmp_pct[0]
let copies[3] = cmp_pct[1]
let high = vecmax(copies)
let low  = vecmin(copies)
let copy_error_pct = high
if abs(low) > abs(high)
  let copy_error_pct = low
end

let isense_12 = isense_pct[0]
let isense_100 = isense_pct[1]
let cmp_12 = cmp_pct[0]
let cmp_100 = cmp_pct[1]
echo "isense_error_12ua_pct = $&isense_12"
echo "isense_error_100ua_pct = $&isense_100"
echo "cmp_error_12ua_pct = $&cmp_12"
echo "cmp_error_100ua_pct = $&cmp_100"
echo "copy_error_pct = $&copy_error_pct"
.endc
.end
