ota open loop at input common mode VIN-0.05 V
* uses: ota

* ==============================================================================
* Supply and bias
* ==============================================================================
vsupply vsup 0 {vdd}
rsupply vsup vin 10m
iib     ib   0  4u

* ==============================================================================
* Input servo
* ==============================================================================
* The servo holds OUT at VIN-1.2 V (the gate of MC at 150 uA) through a 1e9 s
* low-pass, so DC sets the offset and AC sees the open loop.
vcm     vin  cm    0.05
vref    vin  ref   1.2
eerror  err  0     ref out 1
rlp     err  lp    1g
clp     lp   0     1
vac     cmac cm    dc 0 ac 1
eservo  inp  cmac  lp 0 1
rinn    cm   inn   1k

* ==============================================================================
* Device and MC stand-in
* ==============================================================================
xota  vin 0 inp inn out ib ota
vvs   vs  0    {vdd-0.1}
vsns  sns 0    1.5
xmc   sns out vs vin sg13_hv_pmos w=10u l=0.5u ng=2

.control
set num_threads=1
op
let offset = (v(inp) - v(inn)) * 1e6
echo "offset_uv = $&offset"
ac dec 20 10m 1g
let gain = db(v(out))
let phase = 180 / pi * cph(v(out))
meas ac dc_gain_db find gain at=10m
meas ac ugf_hz when gain=0
meas ac phase_ugf_deg find phase when gain=0
tran 10n 2u
meas tran supply_avg avg i(vsupply) from=1u to=2u
let idd = -supply_avg * 1e6
echo "idd_ua = $&idd"
.endc
.end
