* ==============================================================================
* bias.spice  reference mirrors and sense cascode gate
* ==============================================================================
* NMOS bulk to VSS, PMOS bulk to VIN. A sink of w = X um, l = 4 um at NBIAS
* takes about X uA.

.subckt bias VIN VSS IBIAS TESTH NBIAS NCAS IOTA IDAC

* ------------------------------------------------------------------------------
* Reference diode
* ------------------------------------------------------------------------------
xdiode   IBIAS NBIAS VSS VSS sg13_hv_nmos w=10u l=4u ng=1   ; 1 uA/um, gm/ID 6, fixed by the bias convention
rstrap   IBIAS NBIAS 1                                      ; metal from the pin to the diode gate

* ------------------------------------------------------------------------------
* OTA bias sink
* ------------------------------------------------------------------------------
xiota    IOTA  NBIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=1    ; 4 uA, same density as the diode

* ------------------------------------------------------------------------------
* DAC reference sink, cut by TESTH
* ------------------------------------------------------------------------------
* The sink is two devices of the diode's own size in series, for twice the
* diode's gate area and a ratio that holds over corners. The cut is a switch in
* the drain. Switching the sink gate instead would pull NBIAS down by about
* 170 mV at each rising TESTH through charge sharing.
xidcut   IDAC  TESTH IDC VSS sg13_hv_nmos w=2u l=1u ng=1    ; a few mV drop at 5 uA, off with TESTH low
xidcas   IDC   NCAS  IDX VSS sg13_hv_nmos w=10u l=1u ng=1   ; cascode, holds the sink near 0.6 V
xidac1   IDX   NBIAS IDM VSS sg13_hv_nmos w=9.93u l=4u ng=1 ; stacked pair for 5 uA at the diode's own W and L
xidac2   IDM   NBIAS VSS VSS sg13_hv_nmos w=9.93u l=4u ng=1 ; W trimmed 1 % for stack and 0.45 V drain

* ------------------------------------------------------------------------------
* Cascode gate for sense_mirror
* ------------------------------------------------------------------------------
* A 2 uA copy runs through a scaled replica of the mirror cascode (0.25 uA/um)
* stacked on a triode device gated by NCAS, which sets about 0.44 V under the
* sense cascodes at 12 uA a unit.
xncsink  NCP   NBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1    ; 2 uA, same density as the diode
xncdiode NCP   NCP   VIN VIN sg13_hv_pmos w=4u l=4u ng=1    ; gm/ID 5.4, L 4u for matching
xncout   NCAS  NCP   VIN VIN sg13_hv_pmos w=4u l=4u ng=1    ; 1:1 copy of the diode
xnctop   NCAS  NCAS  NCX VSS sg13_hv_nmos w=8u l=4u ng=1    ; replica of the 48u/4u cascode at 2 uA
xncbot   NCX   NCAS  VSS VSS sg13_hv_nmos w=1u l=10u ng=1   ; triode, sets 0.44 V at 2 uA

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcw_nbias NBIAS VSS cparasitic c=50f   ; runs to comparator and gate driver
xcw_ncas  NCAS  VSS cparasitic c=40f   ; runs to sense_mirror
xcw_iota  IOTA  VSS cparasitic c=20f   ; runs to sense_core
xcw_idac  IDAC  VSS cparasitic c=20f   ; runs to the DAC

.ends bias
