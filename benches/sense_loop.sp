sense_loop  loop gain of the drain-equalising loop
* ==============================================================================
* sense_loop.sp  Tian probe between the OTA output and the cascode gate
* ==============================================================================
.include spice/shemon.spice
.include benches/fixture.spice

.param itrip=30u
.param iload=150m

vvin  vin_set  0 {vdd}
vdvdd dvdd_set 0 {dvdd}
ven   en_set   0 {dvdd}
vtest test_set 0 0
vc4   c4_set   0 0
vc3   c3_set   0 0
vc2   c2_set   0 0
vc1   c1_set   0 0
vc0   c0_set   0 0
vlset lset     0 {iload}

xdut vin vout 0 dvdd en fault test c4 c3 c2 c1 c0 isense ibias itrip otaout mcg
+ shemon_channel

* probe: 1 V in series, then 1 A into the cascode gate side
vprobe mcg otaout dc 0 ac 1
iprobe 0   mcg    dc 0 ac 0

* latch reset
.nodeset v(xdut.xdriver.q)=0 v(xdut.xdriver.qb)={vdd}

.control
set filetype=ascii
op
let gate_v = v(xdut.gate)
if gate_v > 0.5
  echo "sense_loop: the switch is off at the operating point"
  quit 1
end
ac dec 20 100 10g
write loop_voltage.raw v(mcg) i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 100 10g
write loop_current.raw v(mcg) i(vprobe)
.endc
.end
