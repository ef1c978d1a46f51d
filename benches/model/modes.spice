* ==============================================================================
* modes.spice  sources of the 100 mA and two-mode trip runs
* ==============================================================================
* The including deck sets trip_oc and trip_opp, in A, and instantiates the
* channel on the fixture's nodes.

.param itrip=12u

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* The load is held at 100 mA from 92 to 106 us for the sense figure and then
* moves to the first ramp. ITRIP stays at 12 uA for the hold, which lies
* 20 mA under the over-current trip. Each ramp runs at 0.4 mA/us, as in
* trip_dc, from 5 mA below its expected trip to 6 mA above it, and the step
* limit opens 3 mA below it. The second turn-on keeps the first one's 78 us
* from the EN edge to the load move, so the soft start has ended at every
* corner.
.param ten=12u tmove=90u rate=400 below=5m above=6m lead=3m
.param thold={tmove+16u} tramp1={thold+2u}
.param tend1={tramp1+(below+above)/rate} tlim1={tramp1+(below-lead)/rate}
.param topp={tend1+1u} ten2={tend1+3u} tmove2={ten2+tmove-ten}
.param tramp2={tmove2+2u} tend2={tramp2+(below+above)/rate} tlim2={tramp2+(below-lead)/rate}
.csparam tstop={tmove2}
.csparam tend={tend2+2u}

* ------------------------------------------------------------------------------
* Supplies, logic and load
* ------------------------------------------------------------------------------
vvin  vin_set  0 pwl(0 0 10u {vdd})
vdvdd dvdd_set 0 pwl(0 0 2u {dvdd})
ven   en_set   0 pwl(0 0 {ten} 0 {ten+10n} {dvdd} {tend1} {dvdd} {tend1+10n} 0
+ {ten2} 0 {ten2+10n} {dvdd})
vopp  opp_set  0 pwl(0 0 {topp} 0 {topp+10n} {dvdd})
vtest test_set 0 0
vvref vref_set 0 1.2
vc4   c4_set   0 0
vc3   c3_set   0 0
vc2   c2_set   0 0
vc1   c1_set   0 0
vc0   c0_set   0 0
vlset lset     0 pwl(0 0.070 {tmove} 0.070 {tmove+2u} 0.100 {thold} 0.100
+ {tramp1} {trip_oc-below} {tend1} {trip_oc+above}
+ {tend1+1u} 0.070 {tmove2} 0.070 {tramp2} {trip_opp-below} {tend2} {trip_opp+above})
