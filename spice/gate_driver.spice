* ==============================================================================
* gate_driver.spice  fault latch, gate pull-up, soft start and clamp
* ==============================================================================

.subckt gate_driver VIN VSS VOUT GATE ENH TRIP NBIAS FAULTN

* ------------------------------------------------------------------------------
* Fault latch
* ------------------------------------------------------------------------------
* AOI21 and inverter, QB = not (TRIP or Q and ENH), so TRIP wins over reset.
* With ENH low the loop is open and the latch cannot power up set. PMOS bulk to VIN.
xlp_trip latp TRIP VIN  VIN sg13_hv_pmos w=4u l=0.5u ng=1   ; series with hold pair, doubled
xlp_hold QB   Q    latp VIN sg13_hv_pmos w=4u l=0.5u ng=1   ; hold path
xlp_enh  QB   ENH  latp VIN sg13_hv_pmos w=4u l=0.5u ng=1   ; reset path
xln_trip QB   TRIP VSS  VSS sg13_hv_nmos w=2u l=0.6u ng=1   ; set, fast pull-down of QB
xln_hold QB   Q    latn VSS sg13_hv_nmos w=1u l=0.6u ng=1   ; hold path
xln_enh  latn ENH  VSS  VSS sg13_hv_nmos w=1u l=0.6u ng=1   ; hold path
xqp      Q    QB   VIN  VIN sg13_hv_pmos w=1u l=0.5u ng=1   ; weak pull-up of Q, skew to reset
xqn      Q    QB   VSS  VSS sg13_hv_nmos w=2u l=0.6u ng=1   ; strong pull-down of Q, skew to reset

* Power-up skew, so the latch also comes up reset if ENH is not yet low
xcsk_qb  VIN QB  cap_cmim w=5u l=5u                         ; 38 fF, QB follows the VIN ramp
xcsk_q   Q   VSS cap_cmim w=5u l=5u                         ; 38 fF, Q held at VSS

* ------------------------------------------------------------------------------
* Fault flag
* ------------------------------------------------------------------------------
xfp FAULTN Q VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1          ; drives level_down and wire
xfn FAULTN Q VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1          ; drives level_down and wire

* ------------------------------------------------------------------------------
* Gate control
* ------------------------------------------------------------------------------
* offreq is high unless ENH is high and the latch is reset. ON falls, and so
* turns the pull-up on, only once offreq is high and HOLD has fallen, so the
* pull-up never fights the gate clamp. With both driven from offreq the
* test_trip run at tt stopped at the trip edge (timestep too small at vin).
xnp_enh  offreq ENH VIN    VIN sg13_hv_pmos w=2u l=0.5u ng=1   ; NAND2
xnp_qb   offreq QB  VIN    VIN sg13_hv_pmos w=2u l=0.5u ng=1   ; NAND2, fast on a trip
xnn_enh  offreq ENH nandx  VSS sg13_hv_nmos w=2u l=0.6u ng=1   ; NAND2
xnn_qb   nandx  QB  VSS    VSS sg13_hv_nmos w=2u l=0.6u ng=1   ; NAND2
xhip     holdn  HOLD   VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1   ; HOLD inverter
xhin     holdn  HOLD   VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1   ; HOLD inverter
xop      ON     offreq VIN VIN sg13_hv_pmos w=4u l=0.5u ng=2   ; NAND2, drives the pull-up gate
xop_h    ON     holdn  VIN VIN sg13_hv_pmos w=4u l=0.5u ng=2   ; NAND2, drives the pull-up gate
xon      ON     offreq onx VSS sg13_hv_nmos w=8u l=0.6u ng=2   ; NAND2, pull-up on within ns
xon_h    onx    holdn  VSS VSS sg13_hv_nmos w=8u l=0.6u ng=2   ; NAND2, pull-up on within ns

* ------------------------------------------------------------------------------
* Gate pull-up
* ------------------------------------------------------------------------------
xpu GATE ON VIN VIN sg13_hv_pmos w=40u l=0.5u ng=8          ; about 8 mA, 40 pF to VIN-0.2 V in 30 ns

* ------------------------------------------------------------------------------
* Soft-start sink and Miller capacitor
* ------------------------------------------------------------------------------
* The VOUT slope is Isink / (Cmiller + Cgd of the switch). 2.5 uA over 10 pF gives
* about 0.2 V/us, so about 20 mA into 100 nF with margin for the cap corners.
xss_sw  GATE ON    sink VSS sg13_hv_nmos w=1u l=0.6u ng=1   ; switch, full supply
xss_src sink NBIAS VSS  VSS sg13_hv_nmos w=2.5u l=4u ng=1   ; 2.5 uA from NBIAS, 23 mA at ff
xcm1 GATE VOUT cap_cmim w=41u l=41u                         ; 2.5 pF Miller quarter
xcm2 GATE VOUT cap_cmim w=41u l=41u                         ; 2.5 pF Miller quarter
xcm3 GATE VOUT cap_cmim w=41u l=41u                         ; 2.5 pF Miller quarter
xcm4 GATE VOUT cap_cmim w=41u l=41u                         ; 2.5 pF Miller quarter

* ------------------------------------------------------------------------------
* Gate hold after the soft start
* ------------------------------------------------------------------------------
* HOLD is a latch, set once the soft start has brought GATE near VSS and reset
* only by offreq, so a GATE pulled up by anything else cannot release it. A
* wide NMOS then clamps GATE to VSS, and it also conducts in reverse, so a
* short on VOUT cannot drag GATE far below VSS through the Miller capacitor.
* HOLD rises through a long PMOS stack over a few us and falls fast. A clamp
* that came on within ns dropped GATE from about 0.7 V to VSS at once, and
* the step of VOUT into 100 nF tripped the latch at 50 mA (ss_hot).
xgdp  gatelow GATE    VIN   VIN sg13_hv_pmos w=0.3u l=10u  ng=1   ; GATE detector, under 0.1 uA on the plateau
xgdn  gatelow GATE    VSS   VSS sg13_hv_nmos w=1u   l=0.6u ng=1   ; GATE detector, trips near the NMOS threshold
xhp_off  holdp offreq VIN   VIN sg13_hv_pmos w=1u   l=0.5u ng=1   ; NOR2 of offreq and HOLDB
xhp_b    holdq holdb  holdp VIN sg13_hv_pmos w=0.3u l=10u  ng=1   ; NOR2, slow rise of HOLD
xhp_s    HOLD  holdb  holdq VIN sg13_hv_pmos w=0.3u l=10u  ng=1   ; NOR2, slow rise of HOLD
xhn_off  HOLD  offreq VSS   VSS sg13_hv_nmos w=8u   l=0.6u ng=2   ; drops HOLD within 2 ns of offreq
xhn_b    HOLD  holdb  VSS   VSS sg13_hv_nmos w=1u   l=0.6u ng=1   ; NOR2 of offreq and HOLDB
xbp_hold holdbp HOLD  VIN   VIN sg13_hv_pmos w=1u   l=0.5u ng=1   ; NOR2 of HOLD and gatelow
xbp_low  holdb gatelow holdbp VIN sg13_hv_pmos w=1u l=0.5u ng=1   ; NOR2 of HOLD and gatelow
xbn_hold holdb HOLD   VSS   VSS sg13_hv_nmos w=1u   l=0.6u ng=1   ; NOR2 of HOLD and gatelow
xbn_low  holdb gatelow VSS  VSS sg13_hv_nmos w=1u   l=0.6u ng=1   ; NOR2 of HOLD and gatelow
xhold    GATE  HOLD   VSS   VSS sg13_hv_nmos w=300u l=0.6u ng=30  ; 5 to 7 ohm, GATE above -0.2 V in a short

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcw_trip   TRIP   VSS cparasitic c=20f
xcw_enh    ENH    VSS cparasitic c=30f
xcw_faultn FAULTN VSS cparasitic c=30f
xcw_on     ON     VSS cparasitic c=20f
xcw_hold   HOLD   VSS cparasitic c=20f
xcw_low    gatelow VSS cparasitic c=5f
xcw_holdb  holdb  VSS cparasitic c=5f
xcw_holdn  holdn  VSS cparasitic c=5f
* Inner nets, a few fF each once drawn
xcw_offreq offreq VSS cparasitic c=5f
xcw_nandx  nandx  VSS cparasitic c=5f
xcw_onx    onx    VSS cparasitic c=5f
xcw_latp   latp   VSS cparasitic c=5f
xcw_latn   latn   VSS cparasitic c=5f
xcw_holdp  holdp  VSS cparasitic c=5f
xcw_holdq  holdq  VSS cparasitic c=5f
xcw_holdbp holdbp VSS cparasitic c=5f

.ends gate_driver
