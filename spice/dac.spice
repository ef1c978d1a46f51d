* ==============================================================================
* dac.spice  5-bit current-steering test DAC
* ==============================================================================
* Unit sources are W = 20 um, L = 4 um PMOS in two fingers at 5 uA, one
* instance a unit, with
* one cascode per bit scaled by ng. Unit sources have their bulk on VIN. Every
* cascode and every steering pair has its bulk on its own source (own n-well).

.subckt dac VIN VSS TESTH C4 C3 C2 C1 C0 IREF OUT

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* IREF is a stacked diode, so every unit source sees the Vds of the reference.
xref     PG   PG   VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; unit source as diode, 0.25 uA/um, gm/ID 7
xrefcas  IREF IREF PG  PG  sg13_hv_pmos w=20u l=0.5u ng=2 ; unit cascode as diode, wide for a low IREF drop
xcut     PG   TESTH VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 ; pulls the source gates to VIN in normal mode

* ------------------------------------------------------------------------------
* Unit sources
* ------------------------------------------------------------------------------
xsrc0_00 S0 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; gm/ID 7, L 4u for 0.35 % sigma a unit

xsrc1_00 S1 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; repeated unit
xsrc1_01 S1 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; repeated unit

xsrc2_00 S2 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; repeated unit
xsrc2_01 S2 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; repeated unit
xsrc2_02 S2 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; repeated unit
xsrc2_03 S2 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; repeated unit

xsrc3_00 S3 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; repeated unit
xsrc3_01 S3 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; repeated unit
xsrc3_02 S3 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; repeated unit
xsrc3_03 S3 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; repeated unit
xsrc3_04 S3 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; repeated unit
xsrc3_05 S3 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; repeated unit
xsrc3_06 S3 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; repeated unit
xsrc3_07 S3 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; repeated unit

xsrc4_00 S4 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; repeated unit
xsrc4_01 S4 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; repeated unit
xsrc4_02 S4 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; repeated unit
xsrc4_03 S4 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; repeated unit
xsrc4_04 S4 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; repeated unit
xsrc4_05 S4 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; repeated unit
xsrc4_06 S4 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; repeated unit
xsrc4_07 S4 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; repeated unit
xsrc4_08 S4 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; repeated unit
xsrc4_09 S4 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; repeated unit
xsrc4_10 S4 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; repeated unit
xsrc4_11 S4 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; repeated unit
xsrc4_12 S4 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; repeated unit
xsrc4_13 S4 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; repeated unit
xsrc4_14 S4 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; repeated unit
xsrc4_15 S4 PG VIN VIN sg13_hv_pmos w=20u l=4u ng=2   ; repeated unit

* ------------------------------------------------------------------------------
* Cascodes
* ------------------------------------------------------------------------------
xcas0 X0 IREF S0 S0 sg13_hv_pmos w=20u l=0.5u ng=2   ; 1 x reference cascode, same density
xcas1 X1 IREF S1 S1 sg13_hv_pmos w=40u l=0.5u ng=4   ; 2 x reference cascode, same density
xcas2 X2 IREF S2 S2 sg13_hv_pmos w=80u l=0.5u ng=8   ; 4 x reference cascode, same density
xcas3 X3 IREF S3 S3 sg13_hv_pmos w=160u l=0.5u ng=16   ; 8 x reference cascode, same density
xcas4 X4 IREF S4 S4 sg13_hv_pmos w=320u l=0.5u ng=32   ; 16 x reference cascode, same density

* ------------------------------------------------------------------------------
* Steering pairs
* ------------------------------------------------------------------------------
* OUT side is on while the bit and TESTH are both high.
xsto0 OUT  ON0  X0 X0 sg13_hv_pmos w=8u l=0.5u ng=4   ; 8u for 5 uA, keeps the cascode saturated at ss_cold
xstd0 VSS  OFF0 X0 X0 sg13_hv_pmos w=8u l=0.5u ng=4   ; dump side, same size
xsto1 OUT  ON1  X1 X1 sg13_hv_pmos w=16u l=0.5u ng=8   ; 16u for 10 uA, keeps the cascode saturated at ss_cold
xstd1 VSS  OFF1 X1 X1 sg13_hv_pmos w=16u l=0.5u ng=8   ; dump side, same size
xsto2 OUT  ON2  X2 X2 sg13_hv_pmos w=32u l=0.5u ng=16   ; 32u for 20 uA, keeps the cascode saturated at ss_cold
xstd2 VSS  OFF2 X2 X2 sg13_hv_pmos w=32u l=0.5u ng=16   ; dump side, same size
xsto3 OUT  ON3  X3 X3 sg13_hv_pmos w=64u l=0.5u ng=32   ; 64u for 40 uA, keeps the cascode saturated at ss_cold
xstd3 VSS  OFF3 X3 X3 sg13_hv_pmos w=64u l=0.5u ng=32   ; dump side, same size
xsto4 OUT  ON4  X4 X4 sg13_hv_pmos w=128u l=0.5u ng=64   ; 128u for 80 uA, keeps the cascode saturated at ss_cold
xstd4 VSS  OFF4 X4 X4 sg13_hv_pmos w=128u l=0.5u ng=64   ; dump side, same size

* ------------------------------------------------------------------------------
* Steering logic
* ------------------------------------------------------------------------------
* ON is a NAND of the bit and TESTH, OFF its inverse. The OUT side therefore
* turns on before the dump side turns off.
xnap0a ON0  C0   VIN   VIN sg13_hv_pmos w=1u l=0.5u ng=1   ; minimum NAND
xnap0b ON0  TESTH  VIN   VIN sg13_hv_pmos w=1u l=0.5u ng=1   ; minimum NAND
xnan0a ON0  C0   NS0 VSS sg13_hv_nmos w=2u l=0.6u ng=1   ; series pair, doubled
xnan0b NS0  TESTH  VSS   VSS sg13_hv_nmos w=2u l=0.6u ng=1   ; series pair, doubled
xinp0  OFF0 ON0  VIN   VIN sg13_hv_pmos w=2u l=0.5u ng=1   ; drives the dump gate
xinn0  OFF0 ON0  VSS   VSS sg13_hv_nmos w=1u l=0.6u ng=1   ; drives the dump gate

xnap1a ON1  C1   VIN   VIN sg13_hv_pmos w=1u l=0.5u ng=1   ; minimum NAND
xnap1b ON1  TESTH  VIN   VIN sg13_hv_pmos w=1u l=0.5u ng=1   ; minimum NAND
xnan1a ON1  C1   NS1 VSS sg13_hv_nmos w=2u l=0.6u ng=1   ; series pair, doubled
xnan1b NS1  TESTH  VSS   VSS sg13_hv_nmos w=2u l=0.6u ng=1   ; series pair, doubled
xinp1  OFF1 ON1  VIN   VIN sg13_hv_pmos w=2u l=0.5u ng=1   ; drives the dump gate
xinn1  OFF1 ON1  VSS   VSS sg13_hv_nmos w=1u l=0.6u ng=1   ; drives the dump gate

xnap2a ON2  C2   VIN   VIN sg13_hv_pmos w=1u l=0.5u ng=1   ; minimum NAND
xnap2b ON2  TESTH  VIN   VIN sg13_hv_pmos w=1u l=0.5u ng=1   ; minimum NAND
xnan2a ON2  C2   NS2 VSS sg13_hv_nmos w=2u l=0.6u ng=1   ; series pair, doubled
xnan2b NS2  TESTH  VSS   VSS sg13_hv_nmos w=2u l=0.6u ng=1   ; series pair, doubled
xinp2  OFF2 ON2  VIN   VIN sg13_hv_pmos w=2u l=0.5u ng=1   ; drives the dump gate
xinn2  OFF2 ON2  VSS   VSS sg13_hv_nmos w=1u l=0.6u ng=1   ; drives the dump gate

xnap3a ON3  C3   VIN   VIN sg13_hv_pmos w=1u l=0.5u ng=1   ; minimum NAND
xnap3b ON3  TESTH  VIN   VIN sg13_hv_pmos w=1u l=0.5u ng=1   ; minimum NAND
xnan3a ON3  C3   NS3 VSS sg13_hv_nmos w=2u l=0.6u ng=1   ; series pair, doubled
xnan3b NS3  TESTH  VSS   VSS sg13_hv_nmos w=2u l=0.6u ng=1   ; series pair, doubled
xinp3  OFF3 ON3  VIN   VIN sg13_hv_pmos w=2u l=0.5u ng=1   ; drives the dump gate
xinn3  OFF3 ON3  VSS   VSS sg13_hv_nmos w=1u l=0.6u ng=1   ; drives the dump gate

xnap4a ON4  C4   VIN   VIN sg13_hv_pmos w=1u l=0.5u ng=1   ; minimum NAND
xnap4b ON4  TESTH  VIN   VIN sg13_hv_pmos w=1u l=0.5u ng=1   ; minimum NAND
xnan4a ON4  C4   NS4 VSS sg13_hv_nmos w=2u l=0.6u ng=1   ; series pair, doubled
xnan4b NS4  TESTH  VSS   VSS sg13_hv_nmos w=2u l=0.6u ng=1   ; series pair, doubled
xinp4  OFF4 ON4  VIN   VIN sg13_hv_pmos w=2u l=0.5u ng=1   ; drives the dump gate
xinn4  OFF4 ON4  VSS   VSS sg13_hv_nmos w=1u l=0.6u ng=1   ; drives the dump gate

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcw_pg   PG   VIN cparasitic c=40f   ; source gate line, 32 units
xcw_iref IREF VSS cparasitic c=40f   ; cascode gate line and IREF route
xcw_out  OUT  VSS cparasitic c=30f   ; route to SNS

.ends dac
