* ==============================================================================
* dvdd_detect.spice  VIN-domain detector of a missing DVDD
* ==============================================================================

.subckt dvdd_detect VIN VSS DVDD LOST

* ------------------------------------------------------------------------------
* DVDD sense
* ------------------------------------------------------------------------------
* SENSE is pulled up by a long PMOS stack and pulled down by an NMOS whose gate
* is DVDD, so it falls once DVDD is a little over the NMOS threshold. A second
* leg, switched in while DVDD is good, lowers the falling threshold.
xsn   sense DVDD VSS   VSS sg13_hv_nmos w=2u   l=2u   ng=1     ; sense, DVDD trip points 0.5 to 0.75 V
xsh   sense DVDD hyst  VSS sg13_hv_nmos w=2u   l=2u   ng=1     ; hysteresis leg
xshs  hyst  good VSS   VSS sg13_hv_nmos w=1u   l=0.6u ng=1     ; hysteresis switch
xcsk_sense VIN sense cap_cmim w=5u l=5u                        ; 38 fF, SENSE follows the VIN ramp

* ------------------------------------------------------------------------------
* Load stack
* ------------------------------------------------------------------------------
xld1 ld1   VSS VIN VIN sg13_hv_pmos w=0.3u l=10u ng=1     ; load, 0.24 to 0.62 uA, the only static current
xld2 ld2   VSS ld1 VIN sg13_hv_pmos w=0.3u l=10u ng=1     ; load
xld3 ld3   VSS ld2 VIN sg13_hv_pmos w=0.3u l=10u ng=1     ; load
xld4 ld4   VSS ld3 VIN sg13_hv_pmos w=0.3u l=10u ng=1     ; load
xld5 ld5   VSS ld4 VIN sg13_hv_pmos w=0.3u l=10u ng=1     ; load
xld6 ld6   VSS ld5 VIN sg13_hv_pmos w=0.3u l=10u ng=1     ; load
xld7 ld7   VSS ld6 VIN sg13_hv_pmos w=0.3u l=10u ng=1     ; load
xld8 sense VSS ld7 VIN sg13_hv_pmos w=0.3u l=10u ng=1     ; load

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------
* LOST starts high with the VIN ramp whatever the supply order, because forcing
* the shifters low at power-up is always safe.
xgp   good sense VIN VIN sg13_hv_pmos w=0.5u l=2u   ng=1       ; slow input, little crowbar current
xgn   good sense VSS VSS sg13_hv_nmos w=0.5u l=2u   ng=1       ; slow input, little crowbar current
xlp   LOST good  VIN VIN sg13_hv_pmos w=2u   l=0.5u ng=1       ; drives seven shifter gates
xln   LOST good  VSS VSS sg13_hv_nmos w=1u   l=0.6u ng=1       ; drives seven shifter gates
xcsk_good good VSS  cap_cmim w=5u l=5u                         ; 38 fF, GOOD held low
xcsk_lost VIN  LOST cap_cmim w=5u l=5u                         ; 38 fF, LOST follows the VIN ramp

.ends dvdd_detect
