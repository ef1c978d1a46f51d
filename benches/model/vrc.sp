over-power reference at the comparator copies against VIN and VREF
* ==============================================================================
* vrc.sp  converter and comparator copies in both modes
* ==============================================================================
* Two comparators, each with its own converter and ITRIP source, one with OPPH
* low and one with OPPH at VIN. TRIP is held low, so that the hysteresis sink
* is off, and CMP is held at the ITRIP diode's drain voltage, so that each
* source reads the copies' current alone at about the diode's own Vds.

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vsup   vin   0 {vdd}
vvref  vref  0 1.2
ibias  vin   ibias 10u
vtesth testh 0 0
xbias  vin 0 ibias testh nbias ncas vin vin bias

* ------------------------------------------------------------------------------
* Over-current mode
* ------------------------------------------------------------------------------
itripa  itripa 0 12u
vtripa  tripa  0 0
xvrca   vin 0 itripa vref nbias ioppa vrc
xcompa  vin 0 itripa cmpa nbias tripa 0 ioppa comparator
ecmpa   holda  0 itripa 0 1
vcmpa   cmpa   holda 0

* ------------------------------------------------------------------------------
* Over-power mode
* ------------------------------------------------------------------------------
itripb  itripb 0 12u
vtripb  tripb  0 0
eopphb  opphb  0 vin 0 1
xvrcb   vin 0 itripb vref nbias ioppb vrc
xcompb  vin 0 itripb cmpb nbias tripb opphb ioppb comparator
ecmpb   holdb  0 itripb 0 1
vcmpb   cmpb   holdb 0

.control
set filetype=ascii
save v(vin) v(vref) i(vcmpa) i(vcmpb)
dc vsup 3.0 3.6 0.05 vvref 1.1 1.3 0.05
write vrc.raw v(vin) v(vref) i(vcmpa) i(vcmpb)
.endc
.end
