comparator thresholds against ITRIP and delay
* ==============================================================================
* comparator.sp  rising and falling thresholds, delay at 20 % overdrive
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and references
* ------------------------------------------------------------------------------
vsup   vinsrc 0 {vdd}
rsup   vinsrc vin 1
inbias bench nbias 10u
xnbias nbias nbias 0 0 sg13_hv_nmos w=10u l=4u ng=1
itrip  itrip 0 12u
citrip itrip 0 2p

* ------------------------------------------------------------------------------
* Sense copy
* ------------------------------------------------------------------------------
* Zero, then 8 to 16 to 8 uA over 100 us, then a step from 9.6 to 14.4 uA,
* 20 % under and over the 12 uA reference.
vbench bench 0 {vdd}
isense bench sd pwl(0 0 5u 0 6u 8u 10u 8u 60u 16u 110u 8u 111u 9.6u 120u 9.6u 120.01u 14.4u 125u 14.4u)
vcas   ncas 0 1.4
xsdc   sd  ncas sdx 0 sg13_hv_nmos w=4u l=2u ng=1
xsd    sdx sd   0   0 sg13_hv_nmos w=4u l=2u ng=1
xsoc   cd  ncas sox 0 sg13_hv_nmos w=4u l=2u ng=1
xso    sox sd   0   0 sg13_hv_nmos w=4u l=2u ng=1
vsns   cmp cd 0

* ------------------------------------------------------------------------------
* Device and TRIP load, the fault latch inputs
* ------------------------------------------------------------------------------
xdut vin 0 itrip cmp nbias trip 0 iopp comparator
xlp  tripb trip vin vin sg13_hv_pmos w=4u l=0.5u ng=1
xln  tripb trip 0   0   sg13_hv_nmos w=2u l=0.6u ng=1

.control
set filetype=ascii
save v(trip) i(vsns)
tran 5n 125u 0 20n
write comparator.raw v(trip) i(vsns)
.endc
.end
