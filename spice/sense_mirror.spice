* ==============================================================================
* sense_mirror.spice  cascoded NMOS sense mirror, 1:1 and 1:10
* ==============================================================================
* Every branch is built of one unit: a W = 24 um, L = 8 um mirror device in
* three fingers under a W = 48 um, L = 4 um cascode in six. The input is a low-voltage cascode diode, so
* SNS sits at the Vgs of the mirror devices. Bulk of every device to VSS.

.subckt sense_mirror VIN VSS SNS ISENSE CMP NCAS

* ------------------------------------------------------------------------------
* Input, 10 units
* ------------------------------------------------------------------------------
xmin01 XIN SNS VSS VSS sg13_hv_nmos w=24u l=8u ng=3   ; unit, gm/ID 6 at 12 uA, L 8u for 0.3 % sigma
xmin02 XIN SNS VSS VSS sg13_hv_nmos w=24u l=8u ng=3   ; repeated unit
xmin03 XIN SNS VSS VSS sg13_hv_nmos w=24u l=8u ng=3   ; repeated unit
xmin04 XIN SNS VSS VSS sg13_hv_nmos w=24u l=8u ng=3   ; repeated unit
xmin05 XIN SNS VSS VSS sg13_hv_nmos w=24u l=8u ng=3   ; repeated unit
xmin06 XIN SNS VSS VSS sg13_hv_nmos w=24u l=8u ng=3   ; repeated unit
xmin07 XIN SNS VSS VSS sg13_hv_nmos w=24u l=8u ng=3   ; repeated unit
xmin08 XIN SNS VSS VSS sg13_hv_nmos w=24u l=8u ng=3   ; repeated unit
xmin09 XIN SNS VSS VSS sg13_hv_nmos w=24u l=8u ng=3   ; repeated unit
xmin10 XIN SNS VSS VSS sg13_hv_nmos w=24u l=8u ng=3   ; repeated unit
xcin01 SNS NCAS XIN VSS sg13_hv_nmos w=48u l=4u ng=6   ; cascode unit, wide so Vgs moves little with current
xcin02 SNS NCAS XIN VSS sg13_hv_nmos w=48u l=4u ng=6   ; repeated unit
xcin03 SNS NCAS XIN VSS sg13_hv_nmos w=48u l=4u ng=6   ; repeated unit
xcin04 SNS NCAS XIN VSS sg13_hv_nmos w=48u l=4u ng=6   ; repeated unit
xcin05 SNS NCAS XIN VSS sg13_hv_nmos w=48u l=4u ng=6   ; repeated unit
xcin06 SNS NCAS XIN VSS sg13_hv_nmos w=48u l=4u ng=6   ; repeated unit
xcin07 SNS NCAS XIN VSS sg13_hv_nmos w=48u l=4u ng=6   ; repeated unit
xcin08 SNS NCAS XIN VSS sg13_hv_nmos w=48u l=4u ng=6   ; repeated unit
xcin09 SNS NCAS XIN VSS sg13_hv_nmos w=48u l=4u ng=6   ; repeated unit
xcin10 SNS NCAS XIN VSS sg13_hv_nmos w=48u l=4u ng=6   ; repeated unit

* ------------------------------------------------------------------------------
* ISENSE output, 10 units
* ------------------------------------------------------------------------------
xmis01 XIS SNS VSS VSS sg13_hv_nmos w=24u l=8u ng=3   ; repeated unit
xmis02 XIS SNS VSS VSS sg13_hv_nmos w=24u l=8u ng=3   ; repeated unit
xmis03 XIS SNS VSS VSS sg13_hv_nmos w=24u l=8u ng=3   ; repeated unit
xmis04 XIS SNS VSS VSS sg13_hv_nmos w=24u l=8u ng=3   ; repeated unit
xmis05 XIS SNS VSS VSS sg13_hv_nmos w=24u l=8u ng=3   ; repeated unit
xmis06 XIS SNS VSS VSS sg13_hv_nmos w=24u l=8u ng=3   ; repeated unit
xmis07 XIS SNS VSS VSS sg13_hv_nmos w=24u l=8u ng=3   ; repeated unit
xmis08 XIS SNS VSS VSS sg13_hv_nmos w=24u l=8u ng=3   ; repeated unit
xmis09 XIS SNS VSS VSS sg13_hv_nmos w=24u l=8u ng=3   ; repeated unit
xmis10 XIS SNS VSS VSS sg13_hv_nmos w=24u l=8u ng=3   ; repeated unit
xcis01 XPR NCAS XIS VSS sg13_hv_nmos w=48u l=4u ng=6   ; repeated unit
xcis02 XPR NCAS XIS VSS sg13_hv_nmos w=48u l=4u ng=6   ; repeated unit
xcis03 XPR NCAS XIS VSS sg13_hv_nmos w=48u l=4u ng=6   ; repeated unit
xcis04 XPR NCAS XIS VSS sg13_hv_nmos w=48u l=4u ng=6   ; repeated unit
xcis05 XPR NCAS XIS VSS sg13_hv_nmos w=48u l=4u ng=6   ; repeated unit
xcis06 XPR NCAS XIS VSS sg13_hv_nmos w=48u l=4u ng=6   ; repeated unit
xcis07 XPR NCAS XIS VSS sg13_hv_nmos w=48u l=4u ng=6   ; repeated unit
xcis08 XPR NCAS XIS VSS sg13_hv_nmos w=48u l=4u ng=6   ; repeated unit
xcis09 XPR NCAS XIS VSS sg13_hv_nmos w=48u l=4u ng=6   ; repeated unit
xcis10 XPR NCAS XIS VSS sg13_hv_nmos w=48u l=4u ng=6   ; repeated unit

* The top device is gated at VIN and holds the cascode drains near VIN-1.1 V
* when ISENSE is high. At ff_hot the cascodes otherwise lose 0.1 % of ISENSE to
* substrate current between 2.5 V and 3.1 V on the pin.
xprot ISENSE VIN XPR VSS sg13_hv_nmos w=20u l=1u ng=2   ; triode at low ISENSE, 70 mV at 400 uA

* ------------------------------------------------------------------------------
* CMP output, 1 unit
* ------------------------------------------------------------------------------
xmcm XCM SNS VSS VSS sg13_hv_nmos w=24u l=8u ng=3   ; repeated unit
xccm CMP NCAS XCM VSS sg13_hv_nmos w=48u l=4u ng=6   ; repeated unit, L 4u also takes the full CMP swing

.ends sense_mirror
