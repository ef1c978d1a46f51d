* ==============================================================================
* vrc.spice  over-power reference, VIN to triode resistance converter
* ==============================================================================
* NMOS bulk to VSS, PMOS bulk to VIN. MA and MB are triode stacks on one gate
* VG. A1 servoes MA's drain to VIN/33 at ITRIP/4, and A2 holds MB's drain at
* VREF/12, so MB sinks ITRIP x (VREF / 1.2 V) x (3.3 V / VIN) from IOPP.

* ------------------------------------------------------------------------------
* Two-stage amplifier
* ------------------------------------------------------------------------------
* PMOS input for inputs near VSS. OUT rises with INP. The Miller capacitor
* goes from OUT to X outside, because each loop needs its own.
.subckt vrc_amp VIN VSS INP INN OUT X PB
xtail  TAIL PB   VIN  VIN sg13_hv_pmos w=2u  l=4u  ng=1   ; 1 uA, copy of the bias diode
xinn1  D1   INN  TAIL VIN sg13_hv_pmos w=10u l=10u ng=1   ; weak inversion, 400 um2 a side for 0.33 mV
xinn2  D1   INN  TAIL VIN sg13_hv_pmos w=10u l=10u ng=1   ; input unit
xinn3  D1   INN  TAIL VIN sg13_hv_pmos w=10u l=10u ng=1   ; input unit
xinn4  D1   INN  TAIL VIN sg13_hv_pmos w=10u l=10u ng=1   ; input unit
xinp1  X    INP  TAIL VIN sg13_hv_pmos w=10u l=10u ng=1   ; input unit
xinp2  X    INP  TAIL VIN sg13_hv_pmos w=10u l=10u ng=1   ; input unit
xinp3  X    INP  TAIL VIN sg13_hv_pmos w=10u l=10u ng=1   ; input unit
xinp4  X    INP  TAIL VIN sg13_hv_pmos w=10u l=10u ng=1   ; input unit
xld1a  D1   D1   L1A  VSS sg13_hv_nmos w=8u  l=10u ng=1   ; W/L 0.2 stack, gm/ID 7, keeps D1 under 0.9 V
xld1b  L1A  D1   L1B  VSS sg13_hv_nmos w=8u  l=10u ng=1   ; load unit
xld1c  L1B  D1   L1C  VSS sg13_hv_nmos w=8u  l=10u ng=1   ; load unit
xld1d  L1C  D1   VSS  VSS sg13_hv_nmos w=8u  l=10u ng=1   ; load unit
xld2a  X    D1   L2A  VSS sg13_hv_nmos w=8u  l=10u ng=1   ; load unit
xld2b  L2A  D1   L2B  VSS sg13_hv_nmos w=8u  l=10u ng=1   ; load unit
xld2c  L2B  D1   L2C  VSS sg13_hv_nmos w=8u  l=10u ng=1   ; load unit
xld2d  L2C  D1   VSS  VSS sg13_hv_nmos w=8u  l=10u ng=1   ; load unit
xcs    OUT  X    VSS  VSS sg13_hv_nmos w=20u l=2u  ng=2   ; 2 uA in weak inversion, gm for the VG pole
xsrc1  OUT  PB   VIN  VIN sg13_hv_pmos w=2u  l=4u  ng=1   ; 1 uA, copy of the bias diode
xsrc2  OUT  PB   VIN  VIN sg13_hv_pmos w=2u  l=4u  ng=1   ; 1 uA, copy of the bias diode
.ends vrc_amp

* ------------------------------------------------------------------------------
* Triode pair
* ------------------------------------------------------------------------------
.subckt vrc_triode DA DB VG VSS
* W/L 0.175 in two units puts VG at 2.65 V at ss_hot and VIN 3.0 V. A
* narrower stack would cut the triode error but needs VG above VIN.
xma1    DA   VG    MA1 VSS sg13_hv_nmos w=3.5u l=10u ng=1   ; MA, 3 uA at 0.1 V
xma2    MA1  VG    VSS VSS sg13_hv_nmos w=3.5u l=10u ng=1   ; MA unit
xmb1a   DB   VG    MB1 VSS sg13_hv_nmos w=3.5u l=10u ng=1   ; MB, four of MA's stacks
xmb1b   MB1  VG    VSS VSS sg13_hv_nmos w=3.5u l=10u ng=1   ; MB unit
xmb2a   DB   VG    MB2 VSS sg13_hv_nmos w=3.5u l=10u ng=1   ; MB unit
xmb2b   MB2  VG    VSS VSS sg13_hv_nmos w=3.5u l=10u ng=1   ; MB unit
xmb3a   DB   VG    MB3 VSS sg13_hv_nmos w=3.5u l=10u ng=1   ; MB unit
xmb3b   MB3  VG    VSS VSS sg13_hv_nmos w=3.5u l=10u ng=1   ; MB unit
xmb4a   DB   VG    MB4 VSS sg13_hv_nmos w=3.5u l=10u ng=1   ; MB unit
xmb4b   MB4  VG    VSS VSS sg13_hv_nmos w=3.5u l=10u ng=1   ; MB unit
.ends vrc_triode

.subckt vrc VIN VSS ITRIP VREF NBIAS IOPP

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xpbsnk  PB   NBIAS VSS VSS sg13_hv_nmos w=1u   l=4u  ng=1   ; 1 uA from NBIAS
xpbdio  PB   PB    VIN VIN sg13_hv_pmos w=2u   l=4u  ng=1   ; amplifier bias diode, 1 uA

* The cascode gate sits two diodes under VIN. The upper diode runs at the
* ITRIP diode's current density, so MIN's Vsd equals the ITRIP diode's Vsg
* within the two diodes' mismatch.
xcbsnk  PC   NBIAS VSS VSS sg13_hv_nmos w=0.5u l=4u  ng=1   ; 0.5 uA from NBIAS
xcbtop  PCM  PCM   VIN VIN sg13_hv_pmos w=1.1u l=4u  ng=1   ; 0.46 uA/um, as the ITRIP diode
xcbbot  PC   PC    PCM VIN sg13_hv_pmos w=1.1u l=4u  ng=1   ; same density as the MIN cascode

* ------------------------------------------------------------------------------
* Input current
* ------------------------------------------------------------------------------
xmin    DIN  ITRIP VIN VIN sg13_hv_pmos w=6.5u l=4u  ng=1   ; ITRIP diode unit, ITRIP/4
xmincas DA   PC    DIN VIN sg13_hv_pmos w=6.5u l=4u  ng=1   ; cascode at the bias stack's density

* ------------------------------------------------------------------------------
* Triode pair and output cascode
* ------------------------------------------------------------------------------
xtriode DA   DB    VG  VSS vrc_triode
xmcb    IOPP GCB   DB  VSS sg13_hv_nmos w=10u  l=2u  ng=1   ; MCB, 12 uA, gm R of MB near 2

* ------------------------------------------------------------------------------
* Amplifiers
* ------------------------------------------------------------------------------
xa1     VIN VSS DA   VA   VG   X1 PB vrc_amp
xa2     VIN VSS VB   DB   GCB  X2 PB vrc_amp
xb0     VIN VSS VREF VBUF VBUF X0 PB vrc_amp
xcc1    VG   X1  cap_cmim w=22u l=22u                        ; 0.73 pF, 50 deg at ff_cold
xcc2    GCB  X2  cap_cmim w=25u l=25u                        ; 0.95 pF, 280 kHz at ss_hot
xcc0    VBUF X0  cap_cmim w=25u l=25u                        ; 0.95 pF, B0 follower

* ------------------------------------------------------------------------------
* VREF pull-down
* ------------------------------------------------------------------------------
* About 30 nA, so that an open pin falls to VSS and the over-power trip acts
* at once. It costs 0.3 mV across the 10 kohm source.
xpd1    VREF NBIAS PD1 VSS sg13_hv_nmos w=0.3u l=10u ng=1
xpd2    PD1  NBIAS PD2 VSS sg13_hv_nmos w=0.3u l=10u ng=1
xpd3    PD2  NBIAS PD3 VSS sg13_hv_nmos w=0.3u l=10u ng=1
xpd4    PD3  NBIAS VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1

* ------------------------------------------------------------------------------
* VIN divider, VA = VIN / 33
* ------------------------------------------------------------------------------
xrat1    VIN    rat1   VSS    rppd w=0.5u l=130u  ; 66 kohm unit, 1.5 uA at 3.3 V
xrat2    rat1   rat2   VSS    rppd w=0.5u l=130u
xrat3    rat2   rat3   VSS    rppd w=0.5u l=130u
xrat4    rat3   rat4   VSS    rppd w=0.5u l=130u
xrat5    rat4   rat5   VSS    rppd w=0.5u l=130u
xrat6    rat5   rat6   VSS    rppd w=0.5u l=130u
xrat7    rat6   rat7   VSS    rppd w=0.5u l=130u
xrat8    rat7   rat8   VSS    rppd w=0.5u l=130u
xrat9    rat8   rat9   VSS    rppd w=0.5u l=130u
xrat10   rat9   rat10  VSS    rppd w=0.5u l=130u
xrat11   rat10  rat11  VSS    rppd w=0.5u l=130u
xrat12   rat11  rat12  VSS    rppd w=0.5u l=130u
xrat13   rat12  rat13  VSS    rppd w=0.5u l=130u
xrat14   rat13  rat14  VSS    rppd w=0.5u l=130u
xrat15   rat14  rat15  VSS    rppd w=0.5u l=130u
xrat16   rat15  rat16  VSS    rppd w=0.5u l=130u
xrat17   rat16  rat17  VSS    rppd w=0.5u l=130u
xrat18   rat17  rat18  VSS    rppd w=0.5u l=130u
xrat19   rat18  rat19  VSS    rppd w=0.5u l=130u
xrat20   rat19  rat20  VSS    rppd w=0.5u l=130u
xrat21   rat20  rat21  VSS    rppd w=0.5u l=130u
xrat22   rat21  rat22  VSS    rppd w=0.5u l=130u
xrat23   rat22  rat23  VSS    rppd w=0.5u l=130u
xrat24   rat23  rat24  VSS    rppd w=0.5u l=130u
xrat25   rat24  rat25  VSS    rppd w=0.5u l=130u
xrat26   rat25  rat26  VSS    rppd w=0.5u l=130u
xrat27   rat26  rat27  VSS    rppd w=0.5u l=130u
xrat28   rat27  rat28  VSS    rppd w=0.5u l=130u
xrat29   rat28  rat29  VSS    rppd w=0.5u l=130u
xrat30   rat29  rat30  VSS    rppd w=0.5u l=130u
xrat31   rat30  rat31  VSS    rppd w=0.5u l=130u
xrat32   rat31  VA     VSS    rppd w=0.5u l=130u

xrab11   VA     rab11  VSS    rppd w=0.5u l=130u  ; four by four units, one unit's value
xrab12   rab11  rab12  VSS    rppd w=0.5u l=130u
xrab13   rab12  rab13  VSS    rppd w=0.5u l=130u
xrab14   rab13  VSS    VSS    rppd w=0.5u l=130u
xrab21   VA     rab21  VSS    rppd w=0.5u l=130u
xrab22   rab21  rab22  VSS    rppd w=0.5u l=130u
xrab23   rab22  rab23  VSS    rppd w=0.5u l=130u
xrab24   rab23  VSS    VSS    rppd w=0.5u l=130u
xrab31   VA     rab31  VSS    rppd w=0.5u l=130u
xrab32   rab31  rab32  VSS    rppd w=0.5u l=130u
xrab33   rab32  rab33  VSS    rppd w=0.5u l=130u
xrab34   rab33  VSS    VSS    rppd w=0.5u l=130u
xrab41   VA     rab41  VSS    rppd w=0.5u l=130u
xrab42   rab41  rab42  VSS    rppd w=0.5u l=130u
xrab43   rab42  rab43  VSS    rppd w=0.5u l=130u
xrab44   rab43  VSS    VSS    rppd w=0.5u l=130u

* ------------------------------------------------------------------------------
* VREF divider, VB = VREF / 12
* ------------------------------------------------------------------------------
xrbt1    VBUF   rbt1   VSS    rppd w=0.5u l=200u  ; 100 kohm unit, 1 uA at 1.2 V
xrbt2    rbt1   rbt2   VSS    rppd w=0.5u l=200u
xrbt3    rbt2   rbt3   VSS    rppd w=0.5u l=200u
xrbt4    rbt3   rbt4   VSS    rppd w=0.5u l=200u
xrbt5    rbt4   rbt5   VSS    rppd w=0.5u l=200u
xrbt6    rbt5   rbt6   VSS    rppd w=0.5u l=200u
xrbt7    rbt6   rbt7   VSS    rppd w=0.5u l=200u
xrbt8    rbt7   rbt8   VSS    rppd w=0.5u l=200u
xrbt9    rbt8   rbt9   VSS    rppd w=0.5u l=200u
xrbt10   rbt9   rbt10  VSS    rppd w=0.5u l=200u
xrbt11   rbt10  VB     VSS    rppd w=0.5u l=200u

xrbb11   VB     rbb11  VSS    rppd w=0.5u l=200u  ; four by four units, one unit's value
xrbb12   rbb11  rbb12  VSS    rppd w=0.5u l=200u
xrbb13   rbb12  rbb13  VSS    rppd w=0.5u l=200u
xrbb14   rbb13  VSS    VSS    rppd w=0.5u l=200u
xrbb21   VB     rbb21  VSS    rppd w=0.5u l=200u
xrbb22   rbb21  rbb22  VSS    rppd w=0.5u l=200u
xrbb23   rbb22  rbb23  VSS    rppd w=0.5u l=200u
xrbb24   rbb23  VSS    VSS    rppd w=0.5u l=200u
xrbb31   VB     rbb31  VSS    rppd w=0.5u l=200u
xrbb32   rbb31  rbb32  VSS    rppd w=0.5u l=200u
xrbb33   rbb32  rbb33  VSS    rppd w=0.5u l=200u
xrbb34   rbb33  VSS    VSS    rppd w=0.5u l=200u
xrbb41   VB     rbb41  VSS    rppd w=0.5u l=200u
xrbb42   rbb41  rbb42  VSS    rppd w=0.5u l=200u
xrbb43   rbb42  rbb43  VSS    rppd w=0.5u l=200u
xrbb44   rbb43  VSS    VSS    rppd w=0.5u l=200u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcw_vg   VG   VSS cparasitic c=30f   ; across the triode array
xcw_da   DA   VSS cparasitic c=10f
xcw_db   DB   VSS cparasitic c=10f
xcw_va   VA   VSS cparasitic c=20f   ; divider to A1
xcw_vb   VB   VSS cparasitic c=20f   ; divider to A2
xcw_vref VREF VSS cparasitic c=20f   ; pin to B0
xcw_pb   PB   VSS cparasitic c=20f   ; to three amplifiers

.ends vrc
