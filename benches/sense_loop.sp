sense_loop  loop gain of the drain-equalising loop
* ==============================================================================
* sense_loop.sp  Tian probe between the OTA output and the cascode gate
* ==============================================================================
* The blocks of shemon_channel without the gate driver and the level shifters.
* GATE comes from the testbench, so the switch can be held fully on or in
* saturation at the soft-start plateau.

* ITRIP raised so that the comparator stays reset at 150 mA
.param itrip=30u
.param iload=150m
.csparam iload={iload}
.csparam vdd={vdd}

* ------------------------------------------------------------------------------
* Supply, references and ADC input
* ------------------------------------------------------------------------------
vvin  vin_set 0   {vdd}
rvin  vin_set vin 10m
iibias 0 ibias 10u
iitrip itrip 0 {itrip}
vadc  adc 0 1.2
radc  adc isense 1k
cadc  isense 0 2p

* ------------------------------------------------------------------------------
* Blocks, TEST and CODE low
* ------------------------------------------------------------------------------
xswitch vin vout src drn gate switch_array
xcore   vin 0 src drn gate sns iota otaout mcg sense_core
xmirror vin 0 sns isense cmp ncas sense_mirror
xdac    vin 0 0 0 0 0 0 0 idac sns dac
xbias   vin 0 ibias 0 nbias ncas iota idac bias
xcomp   vin 0 itrip cmp nbias trip 0 iopp comparator

xcw_sns   sns   0 cparasitic c=50f   ; core to mirror and DAC
xcw_cmp   cmp   0 cparasitic c=30f   ; mirror to comparator
xcw_nbias nbias 0 cparasitic c=60f   ; bias to driver and comparator
xcw_ncas  ncas  0 cparasitic c=30f   ; bias to mirror
xcw_trip  trip  0 cparasitic c=40f   ; comparator to the driver, its wire included

* ------------------------------------------------------------------------------
* Gate driver's Miller capacitor and the load
* ------------------------------------------------------------------------------
xcm1 gate vout cap_cmim w=41u l=41u   ; 2.5 pF, as in the gate driver
xcm2 gate vout cap_cmim w=41u l=41u   ; 2.5 pF
xcm3 gate vout cap_cmim w=41u l=41u   ; 2.5 pF
xcm4 gate vout cap_cmim w=41u l=41u   ; 2.5 pF

vlset lset 0 {iload}
bload vout 0 i = v(lset) * max(0, min(1, v(vout) / 0.3))
cload vout esr 100n
resr  esr  0   10m   ; series resistance of the 100 nF

* ------------------------------------------------------------------------------
* Gate for the switch fully on
* ------------------------------------------------------------------------------
rgon gate 0 1m

* ------------------------------------------------------------------------------
* Plateau servo
* ------------------------------------------------------------------------------
* A source holds VOUT at 2.0 V, and the control section sets GATE so that this
* source carries no current, so the switch passes exactly the load. Both reach
* their nodes through 1e12 H, which is a short in the operating point and more
* than 1e14 ohm over the whole ac sweep. The loop therefore sees GATE as the
* soft start leaves it, held only by the Miller capacitor and the switch.
vhold  hold  0     2.0
rhold  hold  holdx 1e12
lhold  holdx vout  1e12
vgset  gset  0     0
lgset  gset  gate  1e12

* ------------------------------------------------------------------------------
* Tian probe
* ------------------------------------------------------------------------------
* 1 V in series for the first run, then 1 A into MCG for the second
vprobe mcg otaout dc 0 ac 1
iprobe 0   mcg    dc 0 ac 0

.control
set filetype=ascii
save v(vout) v(gate) v(lset) v(mcg) i(vprobe) i(vhold)

* ------------------------------------------------------------------------------
* Switch fully on at iload
* ------------------------------------------------------------------------------
alter @vlset[dc] = iload
op
let vsat = @n.xswitch.xmain03.nsg13_hv_pmos[vsat]
write loop_on_op.raw v(vout) v(gate) v(lset) vsat i(vhold)
ac dec 40 100 10g
write loop_on_voltage.raw v(mcg) i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 100 10g
write loop_on_current.raw v(mcg) i(vprobe)

* ------------------------------------------------------------------------------
* Switch saturated with VOUT at 2.0 V
* ------------------------------------------------------------------------------
* Each saturated point belongs to one iload run, the low plateau loads to
* 10 mA and the high ones to 150 mA, so no point is run twice.
* Swept with no load, the holding source carries the whole switch current,
* so one sweep gives the plateau of every load point.
if iload < 0.05
  set plateau_loads = ( 20 30 )
else
  set plateau_loads = ( 90 100 )
end
alter @rgon[resistance] = 1e12
alter @rhold[resistance] = 1m
alter @vlset[dc] = 0
let gate_low = vdd - 1.6
let gate_high = vdd - 0.4
dc vgset $&gate_low $&gate_high 5m
set sweep = $curplot

foreach load $plateau_loads
  let current = $load * 1e-3
  meas dc gate_plateau_v when i(vhold)=$&current
  alter @vgset[dc] = gate_plateau_v
  alter @vlset[dc] = current
  op
  let vsat = @n.xswitch.xmain03.nsg13_hv_pmos[vsat]
  write loop_sat_{$load}ma_op.raw v(vout) v(gate) v(lset) vsat i(vhold)
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 100 10g
  write loop_sat_{$load}ma_voltage.raw v(mcg) i(vprobe)
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 100 10g
  write loop_sat_{$load}ma_current.raw v(mcg) i(vprobe)
  setplot $sweep
end
.endc
.end
