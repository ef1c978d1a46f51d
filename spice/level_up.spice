* ==============================================================================
* level_up.spice  DVDD to VIN level shifter with power-up keeper
* ==============================================================================

.subckt level_up VIN VSS DVDD IN OUT LOST

* ------------------------------------------------------------------------------
* Input inverter on DVDD
* ------------------------------------------------------------------------------
xinp inb IN DVDD DVDD sg13_hv_pmos w=2u l=0.5u ng=1          ; slow at 1.08 V so doubled, bulk to DVDD
xinn inb IN VSS  VSS  sg13_hv_nmos w=1u l=0.6u ng=1          ; minimum hv NMOS

* ------------------------------------------------------------------------------
* Cross-coupled pair
* ------------------------------------------------------------------------------
* The pull-downs see only DVDD on their gates, about 0.3 V over threshold at
* ss_cold, so they are wide and the PMOS loads are long. At ss_cold, VIN 3.6 V
* and DVDD 1.08 V a pull-down still sinks 4.6 times what a load sources.
xpdb outb IN   VSS VSS sg13_hv_nmos w=8u   l=0.6u ng=2       ; 140 uA at DVDD 1.08 V, ss_cold
xpdo OUT  inb  VSS VSS sg13_hv_nmos w=8u   l=0.6u ng=2       ; 140 uA at DVDD 1.08 V, ss_cold
xpub outb OUT  VIN VIN sg13_hv_pmos w=0.5u l=2u   ng=1       ; load, 15 to 37 uA at full Vsg
xpuo OUT  outb VIN VIN sg13_hv_pmos w=0.5u l=2u   ng=1       ; load, 15 to 37 uA at full Vsg

* ------------------------------------------------------------------------------
* DVDD loss
* ------------------------------------------------------------------------------
xlost OUT LOST VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1         ; forces OUT low over the load

* ------------------------------------------------------------------------------
* Power-up keeper
* ------------------------------------------------------------------------------
* With DVDD absent both pull-downs are off. OUTB is coupled up with the VIN
* ramp, and the keeper then holds OUT low. The keeper conducts only while OUT
* is already low, so it draws no static current. Its 420 um limiting stack is
* gated by VIN, which keeps that gate area off OUTB.
xcsk  VIN outb cap_cmim w=5u l=5u                            ; 38 fF, OUTB follows the VIN ramp
xkpsw OUT outb kp01 VSS sg13_hv_nmos w=0.3u l=0.6u ng=1      ; keeper switch, small gate on OUTB
xkp01 kp01 VIN kp02 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack, 0.45 uA at ff_cold
xkp02 kp02 VIN kp03 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp03 kp03 VIN kp04 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp04 kp04 VIN kp05 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp05 kp05 VIN kp06 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp06 kp06 VIN kp07 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp07 kp07 VIN kp08 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp08 kp08 VIN kp09 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp09 kp09 VIN kp10 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp10 kp10 VIN kp11 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp11 kp11 VIN kp12 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp12 kp12 VIN kp13 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp13 kp13 VIN kp14 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp14 kp14 VIN kp15 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp15 kp15 VIN kp16 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp16 kp16 VIN kp17 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp17 kp17 VIN kp18 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp18 kp18 VIN kp19 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp19 kp19 VIN kp20 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp20 kp20 VIN kp21 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp21 kp21 VIN kp22 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp22 kp22 VIN kp23 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp23 kp23 VIN kp24 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp24 kp24 VIN kp25 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp25 kp25 VIN kp26 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp26 kp26 VIN kp27 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp27 kp27 VIN kp28 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp28 kp28 VIN kp29 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp29 kp29 VIN kp30 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp30 kp30 VIN kp31 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp31 kp31 VIN kp32 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp32 kp32 VIN kp33 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp33 kp33 VIN kp34 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp34 kp34 VIN kp35 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp35 kp35 VIN kp36 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp36 kp36 VIN kp37 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp37 kp37 VIN kp38 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp38 kp38 VIN kp39 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp39 kp39 VIN kp40 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp40 kp40 VIN kp41 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp41 kp41 VIN kp42 VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack
xkp42 kp42 VIN VSS  VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; limiting stack

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcw_out OUT VSS cparasitic c=20f

.ends level_up
