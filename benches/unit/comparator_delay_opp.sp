comparator delay at 1 mA of load overdrive in the over-power mode
* uses: comparator sense_mirror bias vrc

* ==============================================================================
* comparator_delay_opp.sp  trip delay with OPPH high, one DAC step over
* ==============================================================================

.options method=gear reltol=1e-4
.csparam half={vdd/2}

* ------------------------------------------------------------------------------
* Supply and references
* ------------------------------------------------------------------------------
vsup   vinsrc 0 {vdd}
rsup   vinsrc vin 10m
iibias 0 ibias 10u
iitrip itrip 0 12u
vadc   adc 0 1.2
radc   adc isense 1k
cadc   isense 0 2p
vvref  vrefsrc 0 1.2
rvref  vrefsrc vref 10k   ; bandgap output impedance

* ------------------------------------------------------------------------------
* Sense path
* ------------------------------------------------------------------------------
* OPPH is held at VIN, so the copies take their gate from the over-power
* diode, which the converter feeds from the same ITRIP and VREF. The mirror's
* own 1:10 copy drives CMP, so the comparator sees the output
* resistance and capacitance of the product. ibase into SNS is swept to find
* the rising threshold, then set 4 uA under it (0.4 uA at CMP). istep adds one
* DAC step of 5 uA with a 10 ns edge, so CMP ends 0.1 uA over the threshold,
* 1 mA of load. ireset holds the start 50 uA under, so the comparator begins
* reset.
xbias   vin 0 ibias 0 nbias ncas iota idac bias
xmirror vin 0 sns isense cmp ncas sense_mirror
xcomp   vin 0 itrip cmp nbias trip vin iopp comparator
xvrc    vin 0 itrip vref nbias iopp vrc
ibase   vin sns 110u
istep   vin sns pwl(0 0 20u 0 20.01u 5u)
ireset  sns vin dc 0 pwl(0 50u 5u 50u 6u 0)

riota    iota vin 100k   ; OTA bias load, 0.4 V at 4 uA
ridac    idac vin 1meg   ; DAC reference, cut with TEST low

xcw_sns  sns  0 cparasitic c=50f   ; core to mirror and DAC
xcw_cmp  cmp  0 cparasitic c=30f   ; mirror to comparator
xcw_trip trip 0 cparasitic c=40f   ; comparator to the driver, its wire included

* ------------------------------------------------------------------------------
* TRIP load, the fault latch inputs
* ------------------------------------------------------------------------------
xlp tripb trip vin vin sg13_hv_pmos w=4u l=0.5u ng=1   ; latch set pull-up, as in the driver
xln tripb trip 0   0   sg13_hv_nmos w=2u l=0.6u ng=1   ; latch set pull-down, as in the driver

.control
set num_threads=1

* rising threshold, swept up from the reset side
dc ibase 100u 140u 20n
meas dc i_rise when v(trip)=$&half rise=1
let base = i_rise - 4u
let threshold_ma = i_rise * 1e6
echo "threshold_ma = $&threshold_ma"

* one DAC step to 1 mA of load over the threshold
alter @ibase[dc] = base
save v(trip)
tran 5n 60u
meas tran trip_before_v find v(trip) at=19.9u
meas tran t_trip when v(trip)=$&half rise=1
let delay_us = (t_trip - 20.005u) * 1e6
echo "trip_before_step_v = $&trip_before_v"
echo "delay_us = $&delay_us"
.endc
.end
