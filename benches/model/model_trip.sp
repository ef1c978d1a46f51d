channel model samples on a slow load ramp
* ==============================================================================
* model_trip.sp  turn-on at 70 mA, ramp at 0.2 mA/us through the trip
* ==============================================================================
* scripts/model_records.py appends one model instance for each mismatch
* sample, with its own load, ADC input, references and FAULT measure.

* ------------------------------------------------------------------------------
* Shared bench sources
* ------------------------------------------------------------------------------
.param ten=12u tmove=90u

vvin  vin  0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 2u {dvdd})
ven   en   0 pwl(0 0 {ten} 0 {ten+10n} {dvdd})
vadc  adc  0 1.2
vvref vref 0 1.2
vlset lset 0 pwl(0 0.070 {tmove} 0.070 {tmove+2u} 0.104 {tmove+162u} 0.136)

.control
pre_osdi shemon.osdi
tran 0.1u 252u 0 0.1u
.endc
