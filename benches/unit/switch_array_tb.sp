switch_array on-resistance at 100 mA
* uses: switch_array
vin  vinsrc 0 {vdd}
rsrc vinsrc vin 10m
vg   gate 0 0
iload vout 0 100m
xsw vin vout src drn gate switch_array
.control
set num_threads=1
op
let ron = (v(vin) - v(vout)) / 0.1
let rcore = (v(src) - v(drn)) / 0.1
print ron rcore
echo "ron_ohm = $&ron"
.endc
.end
