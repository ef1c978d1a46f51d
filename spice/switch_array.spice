* ==============================================================================
* switch_array.spice  main PMOS switch units outside the sense core
* ==============================================================================
* 992 of the 1000 main units, 62 units an instance. The other 8 stand beside
* the replica in sense_core. Each unit is four fingers of 2.5 um at L = 0.5 um,
* the same finger as the replica. Well tied to the source strap.

.subckt switch_array VIN VOUT SRC DRN GATE

* ------------------------------------------------------------------------------
* Pin to strap bus
* ------------------------------------------------------------------------------
* Metal estimates, written as plain resistors the way an extraction writes
* wires. The kit's Rparasitic is not read by the sign-off netlist check.
rbus_src VIN SRC  20m   ; VIN pin to source strap
rbus_drn DRN VOUT 20m   ; drain strap to VOUT pin

* ------------------------------------------------------------------------------
* Main units
* ------------------------------------------------------------------------------
xmain00 DRN GATE SRC SRC sg13_hv_pmos w=620u l=0.5u ng=248   ; 62 units of 4 x 2.5u, L 0.5u for Ron
xmain01 DRN GATE SRC SRC sg13_hv_pmos w=620u l=0.5u ng=248   ; repeated, own mismatch draw
xmain02 DRN GATE SRC SRC sg13_hv_pmos w=620u l=0.5u ng=248   ; repeated, own mismatch draw
xmain03 DRN GATE SRC SRC sg13_hv_pmos w=620u l=0.5u ng=248   ; repeated, own mismatch draw
xmain04 DRN GATE SRC SRC sg13_hv_pmos w=620u l=0.5u ng=248   ; repeated, own mismatch draw
xmain05 DRN GATE SRC SRC sg13_hv_pmos w=620u l=0.5u ng=248   ; repeated, own mismatch draw
xmain06 DRN GATE SRC SRC sg13_hv_pmos w=620u l=0.5u ng=248   ; repeated, own mismatch draw
xmain07 DRN GATE SRC SRC sg13_hv_pmos w=620u l=0.5u ng=248   ; repeated, own mismatch draw
xmain08 DRN GATE SRC SRC sg13_hv_pmos w=620u l=0.5u ng=248   ; repeated, own mismatch draw
xmain09 DRN GATE SRC SRC sg13_hv_pmos w=620u l=0.5u ng=248   ; repeated, own mismatch draw
xmain10 DRN GATE SRC SRC sg13_hv_pmos w=620u l=0.5u ng=248   ; repeated, own mismatch draw
xmain11 DRN GATE SRC SRC sg13_hv_pmos w=620u l=0.5u ng=248   ; repeated, own mismatch draw
xmain12 DRN GATE SRC SRC sg13_hv_pmos w=620u l=0.5u ng=248   ; repeated, own mismatch draw
xmain13 DRN GATE SRC SRC sg13_hv_pmos w=620u l=0.5u ng=248   ; repeated, own mismatch draw
xmain14 DRN GATE SRC SRC sg13_hv_pmos w=620u l=0.5u ng=248   ; repeated, own mismatch draw
xmain15 DRN GATE SRC SRC sg13_hv_pmos w=620u l=0.5u ng=248   ; repeated, own mismatch draw

* ------------------------------------------------------------------------------
* Strap and gate wire loads
* ------------------------------------------------------------------------------
xcw_gate GATE VIN cparasitic c=2p     ; gate bus over the array
xcw_src  SRC  VIN cparasitic c=0.5p   ; source strap
xcw_drn  DRN  VIN cparasitic c=0.5p   ; drain strap

.ends switch_array
