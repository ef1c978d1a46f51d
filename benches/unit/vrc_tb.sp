over-power reference error of the converter against VIN and VREF
* uses: vrc comparator bias

* ==============================================================================
* vrc_tb.sp  reference error and supply current of the converter
* ==============================================================================

.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply, bias and pins
* ------------------------------------------------------------------------------
vsup    vinsrc 0 {vdd}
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
let worst_out = 0
let worst_ref = 0
let ivrc_max = 0

* every VIN and VREF pair, from a fresh operating point each
foreach vtag 30 33 36
  foreach rtag 11 12 13
    let vin_v = $vtag / 10
    let vref_v = $rtag / 10
    alter vsup dc = $&vin_v
    alter vvref dc = $&vref_v
    op
    let scale = (vref_v / 1.2) * (3.3 / vin_v)
    let iin = @n.xvrc.xmin.nsg13_hv_pmos[ids]
    let err_out = (i(vmout) / (4 * iin * scale) - 1) * 100
    let err_ref = (i(vmcmp) / (12u * scale) - 1) * 100
    let ivrc = (i(vmvrc) + i(vmout)) * 1e6
    echo "err_out_pct_v{$vtag}_r{$rtag} = $&err_out"
    echo "err_ref_pct_v{$vtag}_r{$rtag} = $&err_ref"
    echo "ivrc_ua_v{$vtag}_r{$rtag} = $&ivrc"
    echo "vg_v{$vtag}_r{$rtag} = $&v(xvrc.vg)"
    if abs(err_out) > abs(worst_out)
      let worst_out = err_out
    end
    if abs(err_ref) > abs(worst_ref)
      let worst_ref = err_ref
    end
    if ivrc > ivrc_max
      let ivrc_max = ivrc
    end
  end
end

echo "err_out_worst_pct = $&worst_out"
echo "err_ref_worst_pct = $&worst_ref"
echo "ivrc_max_ua = $&ivrc_max"
.endc
.end
