* ==============================================================================
* comparator.spice  over-current comparator with Schmitt output
* ==============================================================================

.subckt comparator VIN VSS ITRIP CMP NBIAS TRIP

* ------------------------------------------------------------------------------
* ITRIP reference diode
* ------------------------------------------------------------------------------
* Four unit instances a side, so the 1:1 copy sigma is about 0.33 %. Bulk to VIN.
xdiode1 ITRIP ITRIP VIN VIN sg13_hv_pmos w=6.5u l=4u ng=1   ; gm/ID 5 at 3 uA, L 4u for offset and rout
xdiode2 ITRIP ITRIP VIN VIN sg13_hv_pmos w=6.5u l=4u ng=1   ; unit, own mismatch draw
xdiode3 ITRIP ITRIP VIN VIN sg13_hv_pmos w=6.5u l=4u ng=1   ; unit, own mismatch draw
xdiode4 ITRIP ITRIP VIN VIN sg13_hv_pmos w=6.5u l=4u ng=1   ; unit, own mismatch draw

* ------------------------------------------------------------------------------
* ITRIP copy into CMP
* ------------------------------------------------------------------------------
xcopy1 CMP ITRIP VIN VIN sg13_hv_pmos w=6.5u l=4u ng=1      ; matched to diode unit
xcopy2 CMP ITRIP VIN VIN sg13_hv_pmos w=6.5u l=4u ng=1      ; matched to diode unit
xcopy3 CMP ITRIP VIN VIN sg13_hv_pmos w=6.5u l=4u ng=1      ; matched to diode unit
xcopy4 CMP ITRIP VIN VIN sg13_hv_pmos w=6.5u l=4u ng=1      ; matched to diode unit

* ------------------------------------------------------------------------------
* Hysteresis sink
* ------------------------------------------------------------------------------
* The switch sits between CMP and the source, so with TRIP low nothing but
* junction leakage reaches CMP and the rising threshold stays at ITRIP.
xhys_sw  CMP   TRIP  hyst VSS sg13_hv_nmos w=1u l=0.6u ng=1    ; switch only, L 0.6u for full supply
xhys_src hyst  NBIAS VSS  VSS sg13_hv_nmos w=0.7u l=4u ng=1    ; 0.8 uA from NBIAS, 8 mA at the load

* ------------------------------------------------------------------------------
* Schmitt inverter
* ------------------------------------------------------------------------------
* The low threshold is set high, near VIN less one diode drop, so that the copy
* sees about the diode's own Vds at the rising trip. PMOS bulk to VIN.
xsp1 pmid  CMP  VIN  VIN sg13_hv_pmos w=4u l=0.5u ng=1      ; pull-up, strong for a high low threshold
xsp2 TRIP  CMP  pmid VIN sg13_hv_pmos w=4u l=0.5u ng=1      ; pull-up
xsp3 VSS   TRIP pmid VIN sg13_hv_pmos w=0.5u l=4u ng=1      ; feedback, weak
xsn1 nmid  CMP  VSS  VSS sg13_hv_nmos w=0.5u l=2u ng=1    ; pull-down
xsn2 TRIP  CMP  nmid VSS sg13_hv_nmos w=0.5u l=2u ng=1    ; pull-down
xsn3 VIN   TRIP nmid VSS sg13_hv_nmos w=0.5u l=1u ng=1       ; feedback, sets the high threshold

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcw_cmp   CMP   VSS cparasitic c=30f
xcw_itrip ITRIP VSS cparasitic c=20f
xcw_trip  TRIP  VSS cparasitic c=20f
* Inner nets, a few fF each once drawn
xcw_nmid  nmid  VSS cparasitic c=5f
xcw_pmid  pmid  VSS cparasitic c=5f
xcw_hyst  hyst  VSS cparasitic c=5f

.ends comparator
