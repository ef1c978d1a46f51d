over-power reference after a VIN ramp of 0.6 V in 10 us
* uses: vrc comparator bias

* ==============================================================================
* vrc_ramp.sp  settling of the reference after slow VIN ramps
* ==============================================================================

.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply, bias and pins
* ------------------------------------------------------------------------------
* VIN rises from 3.0 to 3.6 V at 100 us and falls back at 200 us.
vsup    vinsrc 0 pwl(0 3.0 100u 3.0 110u 3.6 200u 3.6 210u 3.0)
rsup    vinsrc vin 10m
iibias  vin ibias 10u
iitrip  itrip 0 12u
vvref   vrefsrc 0 1.2
rvref   vrefsrc vref 10k   ; bandgap output impedance
xbias   vin 0 ibias 0 nbias ncas iota idac bias
riota   iota vin 100k
ridac   idac vin 1meg

* ------------------------------------------------------------------------------
* Converter and comparator
* ------------------------------------------------------------------------------
xvrc    vin 0 itrip vref nbias iopp vrc
xcomp   vin 0 itrip cmp nbias trip vin iopp comparator
ehold   hold 0 itrip 0 1
vmcmp   cmp hold 0
vtrip   trip 0 0

.control
set num_threads=1
save i(vmcmp)
tran 20n 300u

* error 10 us after each ramp against the settled value
meas tran iref_low    avg i(vmcmp) from=90u  to=100u
meas tran iref_high   avg i(vmcmp) from=190u to=200u
meas tran iref_low2   avg i(vmcmp) from=290u to=300u
meas tran rise_at_10  find i(vmcmp) at=120u
meas tran fall_at_10  find i(vmcmp) at=220u
let rise_err_pct = (rise_at_10 / iref_high - 1) * 100
let fall_err_pct = (fall_at_10 / iref_low2 - 1) * 100
let ratio_pct = (iref_low / iref_high / 1.2 - 1) * 100
echo "rise_settle_err_pct = $&rise_err_pct"
echo "fall_settle_err_pct = $&fall_err_pct"
echo "low_to_high_ratio_err_pct = $&ratio_pct"
.endc
.end
