* ==============================================================================
* level_down.spice  VIN-domain fault flag to DVDD
* ==============================================================================
* The pull-up is an NMOS follower from DVDD driven by the VIN-domain flag, so
* FAULT cannot rise while VIN is too low to drive that gate.

.subckt level_down VIN DVDD VSS IN OUT

* fault flag on VIN
xpv FLAG IN   VIN  VIN sg13_hv_pmos w=1u   l=0.5u ng=1  ; light load, full supply
xnv FLAG IN   VSS  VSS sg13_hv_nmos w=1u   l=0.6u ng=1  ; light load, full supply

* output on DVDD
xnu DVDD FLAG OUT  VSS sg13_hv_nmos w=4u   l=0.6u ng=1  ; follower, gate at VIN passes all of DVDD
xnd OUT  IN   VSS  VSS sg13_hv_nmos w=2u   l=0.6u ng=1  ; pull-down while no fault
xkp OUT  DVDD VSS  VSS sg13_hv_nmos w=0.3u l=20u ng=1   ; keeper, holds OUT low while VIN is absent

.ends level_down
