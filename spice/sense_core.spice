* ==============================================================================
* sense_core.spice  replica unit, neighbours, cascode and OTA
* ==============================================================================

.subckt sense_core VIN VSS SRC DRN GATE SNS IOTA OTAOUT MCG

* OTAOUT and MCG are joined at the level above. They stay two pins so that
* the loop can be opened there for its stability testbench.

* ------------------------------------------------------------------------------
* Replica unit
* ------------------------------------------------------------------------------
xrep0  VS   GATE SRC SRC sg13_hv_pmos w=2.5u l=0.5u ng=1   ; one finger of a main unit
xrep1  VS   GATE SRC SRC sg13_hv_pmos w=2.5u l=0.5u ng=1   ; one finger of a main unit
xrep2  VS   GATE SRC SRC sg13_hv_pmos w=2.5u l=0.5u ng=1   ; one finger of a main unit
xrep3  VS   GATE SRC SRC sg13_hv_pmos w=2.5u l=0.5u ng=1   ; one finger of a main unit
xrep4  VS   GATE SRC SRC sg13_hv_pmos w=2.5u l=0.5u ng=1   ; one finger of a main unit
xrep5  VS   GATE SRC SRC sg13_hv_pmos w=2.5u l=0.5u ng=1   ; one finger of a main unit

* ------------------------------------------------------------------------------
* Neighbouring main units
* ------------------------------------------------------------------------------
xmain0 DRN  GATE SRC SRC sg13_hv_pmos w=15u  l=0.5u ng=6   ; main unit, 6 x 2.5u
xmain1 DRN  GATE SRC SRC sg13_hv_pmos w=15u  l=0.5u ng=6   ; main unit, 6 x 2.5u
xmain2 DRN  GATE SRC SRC sg13_hv_pmos w=15u  l=0.5u ng=6   ; main unit, 6 x 2.5u
xmain3 DRN  GATE SRC SRC sg13_hv_pmos w=15u  l=0.5u ng=6   ; main unit, 6 x 2.5u
xmain4 DRN  GATE SRC SRC sg13_hv_pmos w=15u  l=0.5u ng=6   ; main unit, 6 x 2.5u
xmain5 DRN  GATE SRC SRC sg13_hv_pmos w=15u  l=0.5u ng=6   ; main unit, 6 x 2.5u
xmain6 DRN  GATE SRC SRC sg13_hv_pmos w=15u  l=0.5u ng=6   ; main unit, 6 x 2.5u
xmain7 DRN  GATE SRC SRC sg13_hv_pmos w=15u  l=0.5u ng=6   ; main unit, 6 x 2.5u

* ------------------------------------------------------------------------------
* Edge dummies
* ------------------------------------------------------------------------------
xdum0  SRC  SRC  SRC SRC sg13_hv_pmos w=2.5u l=0.5u ng=1   ; off, replica edge
xdum1  SRC  SRC  SRC SRC sg13_hv_pmos w=2.5u l=0.5u ng=1   ; off, replica edge
xdum2  SRC  SRC  SRC SRC sg13_hv_pmos w=2.5u l=0.5u ng=1   ; off, replica edge
xdum3  SRC  SRC  SRC SRC sg13_hv_pmos w=2.5u l=0.5u ng=1   ; off, replica edge

* ------------------------------------------------------------------------------
* Cascode and OTA
* ------------------------------------------------------------------------------
xmc    SNS  MCG  VS  VIN sg13_hv_pmos w=10u  l=0.5u ng=2   ; gm/ID 9 at 10 uA keeps MCG below the OTA's top, bulk to VIN
xota   VIN  VSS  DRN VS  OTAOUT IOTA ota

.ends sense_core
