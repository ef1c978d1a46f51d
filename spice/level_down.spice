* ==============================================================================
* level_down.spice  VIN-domain fault flag to DVDD
* ==============================================================================
* The pull-up is an NMOS follower from DVDD driven by the VIN-domain flag, so
* FAULT cannot rise while VIN is too low to drive that gate.

.subckt level_down VIN DVDD VSS IN OUT

* ------------------------------------------------------------------------------
* Fault flag on VIN
* ------------------------------------------------------------------------------
xpv FLAG IN   VIN  VIN sg13_hv_pmos w=1u   l=0.5u ng=1  ; light load, full supply
xnv FLAG IN   VSS  VSS sg13_hv_nmos w=1u   l=0.6u ng=1  ; light load, full supply

* ------------------------------------------------------------------------------
* Output on DVDD
* ------------------------------------------------------------------------------
xnu  DVDD FLAG OUT  VSS sg13_hv_nmos w=4u   l=0.6u ng=1  ; follower, gate at VIN passes all of DVDD
xnd  OUT  IN   VSS  VSS sg13_hv_nmos w=2u   l=0.6u ng=1  ; pull-down while no fault
xkp1 OUT  DVDD kp1  VSS sg13_hv_nmos w=0.3u l=10u  ng=1  ; keeper, holds OUT low while VIN is absent
xkp2 kp1  DVDD kp2  VSS sg13_hv_nmos w=0.3u l=10u  ng=1  ; keeper stack, 0.32 uA at ff_cold
xkp3 kp2  DVDD VSS  VSS sg13_hv_nmos w=0.3u l=10u  ng=1  ; keeper stack

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcw_out OUT VSS cparasitic c=20f

.ends level_down
