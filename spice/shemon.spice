* ==============================================================================
* shemon.spice  high-side switch with current sense and trip
* ==============================================================================

* ------------------------------------------------------------------------------
* Channel with the loop opened at the cascode gate
* ------------------------------------------------------------------------------
* OTAOUT and MCG are one net in the product. They are brought out apart so that
* the stability testbench can place its probe between them.

.subckt shemon_channel VIN VOUT VSS DVDD EN FAULT TEST CODE4 CODE3 CODE2 CODE1 CODE0
+ ISENSE IBIAS ITRIP OPP VREF OTAOUT MCG

* power path and sense
xswitch VIN VOUT SRC DRN GATE switch_array
xcore   VIN VSS SRC DRN GATE SNS IOTA OTAOUT MCG sense_core
xmirror VIN VSS SNS ISENSE CMP NCAS sense_mirror
xdac    VIN VSS TESTH C4H C3H C2H C1H C0H IDAC SNS dac
xbias   VIN VSS IBIAS TESTH NBIAS NCAS IOTA IDAC bias

* trip and drive
xcomp   VIN VSS ITRIP CMP NBIAS TRIP OPPH IOPP comparator
xvrc    VIN VSS ITRIP VREF NBIAS IOPP vrc
xdriver VIN VSS VOUT GATE ENH TRIP NBIAS FAULTN gate_driver

* logic interface
xup_en   VIN VSS DVDD EN    ENH   LOST level_up
xup_test VIN VSS DVDD TEST  TESTH LOST level_up
xup_c4   VIN VSS DVDD CODE4 C4H   LOST level_up
xup_c3   VIN VSS DVDD CODE3 C3H   LOST level_up
xup_c2   VIN VSS DVDD CODE2 C2H   LOST level_up
xup_c1   VIN VSS DVDD CODE1 C1H   LOST level_up
xup_c0   VIN VSS DVDD CODE0 C0H   LOST level_up
xup_opp  VIN VSS DVDD OPP   OPPH  LOST level_up
xdetect  VIN VSS DVDD LOST dvdd_detect
xdown    VIN DVDD VSS FAULTN FAULT level_down
xcw_lost LOST VSS cparasitic c=70f   ; detector to the eight shifters

* routing between blocks
xcw_sns   SNS   VSS cparasitic c=50f   ; core to mirror and DAC
xcw_cmp   CMP   VSS cparasitic c=30f   ; mirror to comparator
xcw_nbias NBIAS VSS cparasitic c=60f   ; bias to driver and comparator
xcw_ncas  NCAS  VSS cparasitic c=30f   ; bias to mirror
xcw_trip  TRIP  VSS cparasitic c=20f   ; comparator to driver
xcw_enh   ENH   VSS cparasitic c=20f   ; shifter to driver
xcw_opph  OPPH  VSS cparasitic c=20f   ; shifter to comparator
xcw_iopp  IOPP  VSS cparasitic c=20f   ; converter to comparator

.ends shemon_channel

* ------------------------------------------------------------------------------
* Product
* ------------------------------------------------------------------------------

.subckt shemon VIN VOUT VSS DVDD EN FAULT TEST CODE4 CODE3 CODE2 CODE1 CODE0
+ ISENSE IBIAS ITRIP OPP VREF
xchannel VIN VOUT VSS DVDD EN FAULT TEST CODE4 CODE3 CODE2 CODE1 CODE0
+ ISENSE IBIAS ITRIP OPP VREF MCG MCG shemon_channel
.ends shemon
