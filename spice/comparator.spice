* ==============================================================================
* comparator.spice  over-current comparator with Schmitt output
* ==============================================================================

.subckt comparator VIN VSS ITRIP CMP NBIAS TRIP OPPH IOPP

* ------------------------------------------------------------------------------
* ITRIP reference diode
* ------------------------------------------------------------------------------
* Four unit instances a side, so the 1:1 copy sigma is about 0.33 %. Bulk to VIN.
xdiode1 ITRIP ITRIP VIN VIN sg13_hv_pmos w=6.5u l=4u ng=1   ; gm/ID 5 at 3 uA, L 4u for offset and rout
xdiode2 ITRIP ITRIP VIN VIN sg13_hv_pmos w=6.5u l=4u ng=1   ; unit, own mismatch draw
xdiode3 ITRIP ITRIP VIN VIN sg13_hv_pmos w=6.5u l=4u ng=1   ; unit, own mismatch draw
xdiode4 ITRIP ITRIP VIN VIN sg13_hv_pmos w=6.5u l=4u ng=1   ; unit, own mismatch draw

* ------------------------------------------------------------------------------
* Over-power reference diode
* ------------------------------------------------------------------------------
* Four units, as the ITRIP diode, so that the copies' gate sees the same
* admittance in both modes and the Miller load on CMP does not change. The
* converter sinks I_REF from IOPP.
xodiode1 IOPP IOPP VIN VIN sg13_hv_pmos w=6.5u l=4u ng=1   ; ITRIP diode unit
xodiode2 IOPP IOPP VIN VIN sg13_hv_pmos w=6.5u l=4u ng=1   ; unit, own mismatch draw
xodiode3 IOPP IOPP VIN VIN sg13_hv_pmos w=6.5u l=4u ng=1   ; unit, own mismatch draw
xodiode4 IOPP IOPP VIN VIN sg13_hv_pmos w=6.5u l=4u ng=1   ; unit, own mismatch draw

* ------------------------------------------------------------------------------
* Reference select
* ------------------------------------------------------------------------------
* The copies' gate PGC is taken from the ITRIP diode with OPPH low and from
* the over-power diode with OPPH high. Both diodes stay biased, so a change
* of mode only moves PGC between two settled voltages. Each transmission gate
* is about 4 kohm at ss_cold, against 13 kohm for the diode, and the NMOS
* half takes back part of the PMOS half's channel charge at each edge.
xselinvp OPPHB OPPH VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1    ; select inverter
xselinvn OPPHB OPPH VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1  ; select inverter
xsel_itp ITRIP OPPH  PGC VIN sg13_hv_pmos w=4u l=0.5u ng=1   ; on with OPPH low, no DC current
xsel_itn ITRIP OPPHB PGC VSS sg13_hv_nmos w=2u l=0.5u ng=1   ; on with OPPH low
xsel_opp IOPP  OPPHB PGC VIN sg13_hv_pmos w=4u l=0.5u ng=1   ; on with OPPH high
xsel_opn IOPP  OPPH  PGC VSS sg13_hv_nmos w=2u l=0.5u ng=1   ; on with OPPH high

* ------------------------------------------------------------------------------
* Reference copy into CMP
* ------------------------------------------------------------------------------
xcopy1 CMP PGC VIN VIN sg13_hv_pmos w=6.5u l=4u ng=1        ; matched to diode unit
xcopy2 CMP PGC VIN VIN sg13_hv_pmos w=6.5u l=4u ng=1        ; matched to diode unit
xcopy3 CMP PGC VIN VIN sg13_hv_pmos w=6.5u l=4u ng=1        ; matched to diode unit
xcopy4 CMP PGC VIN VIN sg13_hv_pmos w=6.5u l=4u ng=1        ; matched to diode unit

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
xcw_pgc   PGC   VSS cparasitic c=10f
xcw_iopp  IOPP  VSS cparasitic c=10f
xcw_opphb OPPHB VSS cparasitic c=5f
xcw_trip  TRIP  VSS cparasitic c=20f
* Inner nets, a few fF each once drawn
xcw_nmid  nmid  VSS cparasitic c=5f
xcw_pmid  pmid  VSS cparasitic c=5f
xcw_hyst  hyst  VSS cparasitic c=5f

.ends comparator
