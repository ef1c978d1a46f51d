loop gain of the converter's A1 and A2 loops
* uses: bias

* ==============================================================================
* vrc_loop.sp  phase margin and crossover of the A1 and A2 loops
* ==============================================================================
* The loops are rebuilt here from the converter's own amplifier and triode
* subcircuits, because their nodes are inside the block. Each loop is opened
* at an amplifier input by a large inductor and driven through a large
* capacitor. A second amplifier instance keeps the opened node loaded by the
* same input gates. The input current, its cascode, the bias and MCB repeat
* the lines of spice/vrc.spice and must follow them.

* The deck instantiates the converter's inner subcircuits, not vrc itself,
* so it includes their file.
.include spice/vrc.spice

* ------------------------------------------------------------------------------
* Supply, bias and dividers
* ------------------------------------------------------------------------------
vsup    vin 0 {vdd}
iibias  vin ibias 10u
iitrip  itrip 0 12u
xbias   vin 0 ibias 0 nbias ncas iota idac bias
riota   iota vin 100k
ridac   idac vin 1meg
xdiode1 itrip itrip vin vin sg13_hv_pmos w=6.5u l=4u ng=1
xdiode2 itrip itrip vin vin sg13_hv_pmos w=6.5u l=4u ng=1
xdiode3 itrip itrip vin vin sg13_hv_pmos w=6.5u l=4u ng=1
xdiode4 itrip itrip vin vin sg13_hv_pmos w=6.5u l=4u ng=1
xodiode1 iopp iopp vin vin sg13_hv_pmos w=6.5u l=4u ng=1
xodiode2 iopp iopp vin vin sg13_hv_pmos w=6.5u l=4u ng=1
xodiode3 iopp iopp vin vin sg13_hv_pmos w=6.5u l=4u ng=1
xodiode4 iopp iopp vin vin sg13_hv_pmos w=6.5u l=4u ng=1
vva     va 0 {vdd / 33}
vvb     vb 0 0.1

* ------------------------------------------------------------------------------
* Converter core, as in spice/vrc.spice
* ------------------------------------------------------------------------------
xpbsnk  pb   nbias 0   0   sg13_hv_nmos w=1u   l=4u  ng=1
xpbdio  pb   pb    vin vin sg13_hv_pmos w=2u   l=4u  ng=1
xcbsnk  pc   nbias 0   0   sg13_hv_nmos w=0.5u l=4u  ng=1
xcbtop  pcm  pcm   vin vin sg13_hv_pmos w=1.1u l=4u  ng=1
xcbbot  pc   pc    pcm vin sg13_hv_pmos w=1.1u l=4u  ng=1
xmin    din  itrip vin vin sg13_hv_pmos w=6.5u l=4u  ng=1
xmincas da   pc    din vin sg13_hv_pmos w=6.5u l=4u  ng=1
xtriode da   db    vg  0   vrc_triode
xmcb    iopp gcb   db  0   sg13_hv_nmos w=10u  l=2u  ng=1
xcw_vg  vg   0 cparasitic c=30f
xcw_da  da   0 cparasitic c=10f
xcw_db  db   0 cparasitic c=10f

* ------------------------------------------------------------------------------
* Amplifiers and loop breaks
* ------------------------------------------------------------------------------
xa1     vin 0 in1 va  vg  x1 pb vrc_amp
xa1load vin 0 da  va  o1  y1 pb vrc_amp
xa2     vin 0 vb  in2 gcb x2 pb vrc_amp
xa2load vin 0 vb  db  o2  y2 pb vrc_amp
xcc1    vg  x1  cap_cmim w=22u l=22u
xcc2    gcb x2  cap_cmim w=25u l=25u
lbrk1   da  in1 1e9
cinj1   in1 inj1 1
vinj1   inj1 0 dc 0 ac 0
lbrk2   db  in2 1e9
cinj2   in2 inj2 1
vinj2   inj2 0 dc 0 ac 0

* The operating point fails at ss_cold from an all-zero guess and settles with
* VG at VSS. A guess near the working point lets Newton converge.
.nodeset v(vg)=2 v(gcb)=1

.control
set num_threads=1
op
echo "vg_v = $&v(vg)"
echo "gcb_v = $&v(gcb)"

* A1 loop, opened at A1's input
alter vinj1 ac = 1
ac dec 40 1 100meg
let gain = -v(da) / v(in1)
let mag = db(gain)
let phase = 180 / pi * cph(gain)
meas ac a1_dc_db find mag at=1
meas ac a1_ugf when mag=0
meas ac a1_phase find phase when mag=0
let a1_pm = 180 + a1_phase
let a1_ugf_khz = a1_ugf / 1e3
echo "a1_ugf_khz = $&a1_ugf_khz"
echo "a1_pm_deg = $&a1_pm"

* A2 loop, opened at A2's input
alter vinj1 ac = 0
alter vinj2 ac = 1
ac dec 40 1 100meg
let gain = -v(db) / v(in2)
let mag = db(gain)
let phase = 180 / pi * cph(gain)
meas ac a2_dc_db find mag at=1
meas ac a2_ugf when mag=0
meas ac a2_phase find phase when mag=0
let a2_pm = 180 + a2_phase
let a2_ugf_khz = a2_ugf / 1e3
echo "a2_ugf_khz = $&a2_ugf_khz"
echo "a2_pm_deg = $&a2_pm"
.endc
.end
