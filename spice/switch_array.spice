* ==============================================================================
* switch_array.spice  main PMOS switch units and their straps
* ==============================================================================
* 992 of the 1000 main units, 62 units an instance. The other 8 stand beside
* the replica in sense_core. Each unit is six fingers of 2.5 um at L = 0.5 um,
* the same finger as the replica. Well tied to the local source strap.

.subckt switch_array VIN VOUT SRC DRN GATE

* ------------------------------------------------------------------------------
* Source and drain straps
* ------------------------------------------------------------------------------
* Each strap is about 60 mohm of metal along the array, one 3.53 mohm segment
* between taps. VIN feeds the source strap at tap 0 and VOUT leaves the drain
* strap after tap 15, so the two gradients partly cancel and Vds dips towards
* the middle. The sense core (SRC, DRN) sits three quarters of the way from
* tap 2 to tap 3, where its Vds equals the array average within 0.1 %.
* Plain resistors with the aluminium TC1, the form an extraction gives wires.
rsrc00 VIN   s00   3.53m  tc1=3.53e-3   ; pin to tap 0
rsrc01 s00   s01   3.53m  tc1=3.53e-3
rsrc02 s01   s02   3.53m  tc1=3.53e-3
rsrc03a s02   SRC   2.65m  tc1=3.53e-3   ; three quarters of a segment to the core
rsrc03b SRC   s03   0.88m  tc1=3.53e-3
rsrc04 s03   s04   3.53m  tc1=3.53e-3
rsrc05 s04   s05   3.53m  tc1=3.53e-3
rsrc06 s05   s06   3.53m  tc1=3.53e-3
rsrc07 s06   s07   3.53m  tc1=3.53e-3
rsrc08 s07   s08   3.53m  tc1=3.53e-3
rsrc09 s08   s09   3.53m  tc1=3.53e-3
rsrc10 s09   s10   3.53m  tc1=3.53e-3
rsrc11 s10   s11   3.53m  tc1=3.53e-3
rsrc12 s11   s12   3.53m  tc1=3.53e-3
rsrc13 s12   s13   3.53m  tc1=3.53e-3
rsrc14 s13   s14   3.53m  tc1=3.53e-3
rsrc15 s14   s15   3.53m  tc1=3.53e-3
rdrn00 d00   d01   3.53m  tc1=3.53e-3
rdrn01 d01   d02   3.53m  tc1=3.53e-3
rdrn02a d02   DRN   2.65m  tc1=3.53e-3   ; three quarters of a segment to the core
rdrn02b DRN   d03   0.88m  tc1=3.53e-3
rdrn03 d03   d04   3.53m  tc1=3.53e-3
rdrn04 d04   d05   3.53m  tc1=3.53e-3
rdrn05 d05   d06   3.53m  tc1=3.53e-3
rdrn06 d06   d07   3.53m  tc1=3.53e-3
rdrn07 d07   d08   3.53m  tc1=3.53e-3
rdrn08 d08   d09   3.53m  tc1=3.53e-3
rdrn09 d09   d10   3.53m  tc1=3.53e-3
rdrn10 d10   d11   3.53m  tc1=3.53e-3
rdrn11 d11   d12   3.53m  tc1=3.53e-3
rdrn12 d12   d13   3.53m  tc1=3.53e-3
rdrn13 d13   d14   3.53m  tc1=3.53e-3
rdrn14 d14   d15   3.53m  tc1=3.53e-3
rdrn15 d15   VOUT  3.53m  tc1=3.53e-3   ; tap 15 to pin

* ------------------------------------------------------------------------------
* Main units
* ------------------------------------------------------------------------------
xmain00 d00 GATE s00 s00 sg13_hv_pmos w=930u l=0.5u ng=372   ; 62 units of 6 x 2.5u, L 0.5u for Ron
xmain01 d01 GATE s01 s01 sg13_hv_pmos w=930u l=0.5u ng=372   ; repeated, own mismatch draw
xmain02 d02 GATE s02 s02 sg13_hv_pmos w=930u l=0.5u ng=372   ; repeated, own mismatch draw
xmain03 d03 GATE s03 s03 sg13_hv_pmos w=930u l=0.5u ng=372   ; repeated, own mismatch draw
xmain04 d04 GATE s04 s04 sg13_hv_pmos w=930u l=0.5u ng=372   ; repeated, own mismatch draw
xmain05 d05 GATE s05 s05 sg13_hv_pmos w=930u l=0.5u ng=372   ; repeated, own mismatch draw
xmain06 d06 GATE s06 s06 sg13_hv_pmos w=930u l=0.5u ng=372   ; repeated, own mismatch draw
xmain07 d07 GATE s07 s07 sg13_hv_pmos w=930u l=0.5u ng=372   ; repeated, own mismatch draw
xmain08 d08 GATE s08 s08 sg13_hv_pmos w=930u l=0.5u ng=372   ; repeated, own mismatch draw
xmain09 d09 GATE s09 s09 sg13_hv_pmos w=930u l=0.5u ng=372   ; repeated, own mismatch draw
xmain10 d10 GATE s10 s10 sg13_hv_pmos w=930u l=0.5u ng=372   ; repeated, own mismatch draw
xmain11 d11 GATE s11 s11 sg13_hv_pmos w=930u l=0.5u ng=372   ; repeated, own mismatch draw
xmain12 d12 GATE s12 s12 sg13_hv_pmos w=930u l=0.5u ng=372   ; repeated, own mismatch draw
xmain13 d13 GATE s13 s13 sg13_hv_pmos w=930u l=0.5u ng=372   ; repeated, own mismatch draw
xmain14 d14 GATE s14 s14 sg13_hv_pmos w=930u l=0.5u ng=372   ; repeated, own mismatch draw
xmain15 d15 GATE s15 s15 sg13_hv_pmos w=930u l=0.5u ng=372   ; repeated, own mismatch draw

* ------------------------------------------------------------------------------
* Strap and gate wire loads
* ------------------------------------------------------------------------------
xcw_gate GATE VIN cparasitic c=3p      ; gate bus over the array
xcw_src  s08  VIN cparasitic c=0.75p   ; source strap
xcw_drn  d08  VIN cparasitic c=0.75p   ; drain strap

.ends switch_array
