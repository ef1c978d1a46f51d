* ==============================================================================
* level_up.spice  DVDD to VIN level shifter with power-up keeper
* ==============================================================================

.subckt level_up VIN VSS DVDD IN OUT

* ------------------------------------------------------------------------------
* Input inverter on DVDD
* ------------------------------------------------------------------------------
xinp inb IN DVDD DVDD sg13_hv_pmos w=2u l=0.5u ng=1          ; slow at 1.08 V so doubled, bulk to DVDD
xinn inb IN VSS  VSS  sg13_hv_nmos w=1u l=0.6u ng=1          ; minimum hv NMOS

* ------------------------------------------------------------------------------
* Cross-coupled pair
* ------------------------------------------------------------------------------
* The pull-downs see only DVDD on their gates, about 0.3 V over threshold at
* ss_cold, so they are wide and the PMOS loads are kept weak. PMOS bulk to VIN.
xpdb outb IN   VSS VSS sg13_hv_nmos w=8u l=0.6u ng=2         ; beats the weak load at DVDD 1.08 V
xpdo OUT  inb  VSS VSS sg13_hv_nmos w=8u l=0.6u ng=2         ; beats the weak load at DVDD 1.08 V
xpub outb OUT  VIN VIN sg13_hv_pmos w=0.5u l=1u ng=1         ; weak load, a few uA at full Vsg
xpuo OUT  outb VIN VIN sg13_hv_pmos w=0.5u l=1u ng=1         ; weak load, a few uA at full Vsg

* ------------------------------------------------------------------------------
* Power-up keeper
* ------------------------------------------------------------------------------
* With DVDD absent both pull-downs are off. OUTB is coupled up with the VIN
* ramp, and the keeper then holds OUT low. The keeper conducts only while OUT
* is already low, so it draws no static current. Its long limiting stack is
* gated by VIN, which keeps 120 um2 of gate area off OUTB.
xcsk  VIN outb cap_cmim w=5u l=5u                            ; 38 fF, OUTB follows the VIN ramp
xkpsw OUT  outb kp1 VSS sg13_hv_nmos w=0.3u l=0.6u ng=1      ; keeper switch, small gate on OUTB
xkp1  kp1  VIN  kp2 VSS sg13_hv_nmos w=0.3u l=60u ng=1       ; limiting stack, 0.42 uA at ff_cold
xkp2  kp2  VIN  kp3 VSS sg13_hv_nmos w=0.3u l=60u ng=1       ; limiting stack
xkp3  kp3  VIN  kp4 VSS sg13_hv_nmos w=0.3u l=60u ng=1       ; limiting stack
xkp4  kp4  VIN  kp5 VSS sg13_hv_nmos w=0.3u l=60u ng=1       ; limiting stack
xkp5  kp5  VIN  kp6 VSS sg13_hv_nmos w=0.3u l=60u ng=1       ; limiting stack
xkp6  kp6  VIN  kp7 VSS sg13_hv_nmos w=0.3u l=60u ng=1       ; limiting stack
xkp7  kp7  VIN  VSS VSS sg13_hv_nmos w=0.3u l=60u ng=1       ; limiting stack

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcw_out OUT VSS cparasitic c=20f

.ends level_up
