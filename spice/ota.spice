* ==============================================================================
* ota.spice  folded-cascode OTA of the drain-equalising loop
* ==============================================================================

.subckt ota VIN VSS INP INN OUT IB

* ------------------------------------------------------------------------------
* Bias from IB
* ------------------------------------------------------------------------------
xpb    IB   IB   VIN  VIN  sg13_hv_pmos w=80u   l=8u ng=8   ; 4 uA diode, gm/ID 11, matches fold sources
xnbsrc NB   IB   VIN  VIN  sg13_hv_pmos w=40u   l=8u ng=4   ; 2 uA copy, gm/ID 11
xnb    NB   NB   VSS  VSS  sg13_hv_nmos w=3u    l=4u ng=1   ; 2 uA diode, 1/4 of tail
xpcsnk PC   NB   VSS  VSS  sg13_hv_nmos w=3u    l=4u ng=1   ; 2 uA sink, copy of NB diode
xpc    PC   PC   VIN  VIN  sg13_hv_pmos w=4u    l=8u ng=1   ; gm/ID 3, leaves the fold sources 0.29 to 0.36 V of Vsd

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
xtail  TAIL NB   VSS  VSS  sg13_hv_nmos w=12u   l=4u ng=2   ; 8 uA, 4x NB diode
xinp   FOLDP INP TAIL VSS  sg13_hv_nmos w=400u  l=4u ng=40  ; 4 uA, weak inversion, 1600 um2 for offset
xinn   FOLDN INN TAIL VSS  sg13_hv_nmos w=400u  l=4u ng=40  ; 4 uA, weak inversion, 1600 um2 for offset

* ------------------------------------------------------------------------------
* Fold sources and PMOS cascodes
* ------------------------------------------------------------------------------
xsrcp  FOLDP IB  VIN  VIN  sg13_hv_pmos w=120u  l=8u ng=12  ; 6 uA, gm/ID 11 for headroom, L 8u for offset
xsrcn  FOLDN IB  VIN  VIN  sg13_hv_pmos w=120u  l=8u ng=12  ; 6 uA, gm/ID 11 for headroom, L 8u for offset
xcasp  MIRC  PC  FOLDP VIN sg13_hv_pmos w=20u   l=2u ng=2   ; 2 uA, gm/ID 13 for headroom at the top, bulk to VIN
xcasn  OUT   PC  FOLDN VIN sg13_hv_pmos w=20u   l=2u ng=2   ; 2 uA, gm/ID 13 for headroom at the top, bulk to VIN

* ------------------------------------------------------------------------------
* Cascoded NMOS mirror
* ------------------------------------------------------------------------------
* A stacked-diode mirror rather than a wide-swing one. OUT parks between 1.5
* and 2.9 V over load and corners, so the output cascode sees 0.8 to 2.2 V,
* and a wide-swing mirror lost gain there to impact ionisation in the cascode.
xncasp MIRC  MIRC MIRP VSS sg13_hv_nmos w=10u   l=4u ng=1   ; 2 uA diode, gm/ID 14
xncasn OUT   MIRC MIRN VSS sg13_hv_nmos w=10u   l=4u ng=1   ; 2 uA, gm/ID 14, L 4u for output resistance
xmirp  MIRP  MIRP VSS VSS  sg13_hv_nmos w=6u    l=8u ng=1   ; 2 uA diode, gm/ID 7, L 8u for offset
xmirn  MIRN  MIRP VSS VSS  sg13_hv_nmos w=6u    l=8u ng=1   ; 2 uA, gm/ID 7, L 8u for offset

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
xcc    OUT   VIN  cap_cmim w=72u l=72u                      ; 7.9 pF, 45 deg with the switch saturated at ff_cold, to VIN to follow MC

.ends ota
