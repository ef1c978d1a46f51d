* ==============================================================================
* level_down.spice  VIN to DVDD inverter for the fault flag
* ==============================================================================

.subckt level_down DVDD VSS IN OUT

* The PMOS gate rises above its source to VIN, so it is held off without a
* separate shifter. PMOS bulk to DVDD.
xp OUT IN DVDD DVDD sg13_hv_pmos w=2u l=0.5u ng=1            ; hv PMOS is slow at 1.08 V, so doubled
xn OUT IN VSS  VSS  sg13_hv_nmos w=1u l=0.6u ng=1            ; gate sees VIN

xcw_out OUT VSS cparasitic c=20f

.ends level_down
