over-power reference error at VIN 3.6 V for one mismatch draw
* uses: vrc comparator bias

* ==============================================================================
* vrc_mc.sp  reference error at VIN 3.6 V, run once for each seed
* ==============================================================================

.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply, bias and pins
* ------------------------------------------------------------------------------
vsup    vinsrc 0 3.6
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
* The converter's supply and output run through their own meters. CMP is held
* at the ITRIP diode's voltage, so the copies read I_REF at the diode's Vds.
vmvrc   vin vinvrc 0
xvrc    vinvrc 0 itrip vref nbias ioppm vrc
vmout   iopp ioppm 0
xcomp   vin 0 itrip cmp nbias trip vin iopp comparator
ehold   hold 0 itrip 0 1
vmcmp   cmp hold 0
vtrip   trip 0 0

.control
set num_threads=1
op
let scale = 3.3 / 3.6
let iin = @n.xvrc.xmin.nsg13_hv_pmos[ids]
let err_out = (i(vmout) / (4 * iin * scale) - 1) * 100
let err_ref = (i(vmcmp) / (12u * scale) - 1) * 100
echo "err_out_pct = $&err_out"
echo "err_ref_pct = $&err_ref"
.endc
.end
