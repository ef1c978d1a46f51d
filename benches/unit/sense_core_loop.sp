sense_core drain-equalising loop gain by Tian probe at the MC gate
* uses: switch_array sense_core ota

* ==============================================================================
* Tian probe at the MC gate
* ==============================================================================
* Series voltage from OTAOUT to MCG and shunt current into MCG. The two ac
* runs below swap which of them is driven.
vprobe mcg otaout dc 0 ac 1
iprobe 0   mcg    dc 0 ac 0

* ==============================================================================
* Supply, gate and bias
* ==============================================================================
vsupply vsup  0    {vdd}
rsupply vsup  vin  10m
vgate   gdrv  0    0
rgate   gdrv  gate 1k
iota    iota  0    4u

* ==============================================================================
* Switch, sense core, load and sense node
* ==============================================================================
xsw   vin vout src drn gate switch_array
xcore vin 0 src drn gate sns iota otaout mcg sense_core
iload vout 0  10m
cload vout esr 100n
rload esr  0   10m
vsns  sns 0 1.3

.control
set num_threads=1
let loads = vector(2)
let loads[0] = 10m
let loads[1] = 150m
let k = 0
while k < 2
  let iset = loads[k]
  alter iload dc = $&iset
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 100 1g
  set voltage_run = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 100 1g
  let vx1 = {$voltage_run}.v(mcg)
  let ip1 = {$voltage_run}.i(vprobe)
  let vx2 = v(mcg)
  let ip2 = i(vprobe)
  let tloop = -1 / (1 - 1 / (2 * (ip1 * vx2 - vx1 * ip2) + vx1 + ip2))
  let gain_db = db(tloop)
  let phase_deg = 180 / pi * cph(tloop)

  meas ac ugf_hz when gain_db = 0
  meas ac phase_ugf find phase_deg when gain_db = 0
  meas ac f180_hz when phase_deg = -180
  meas ac gain_180 find gain_db when phase_deg = -180
  meas ac dc_loop_db find gain_db at = 100
  let pm = 180 + phase_ugf
  let gm = -gain_180
  let ima = iset * 1e3
  echo "iload_ma = $&ima"
  echo "phase_margin_deg = $&pm"
  echo "gain_margin_db = $&gm"
  let k = k + 1
end
.endc
.end
