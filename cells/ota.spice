.subckt ota INP INN OUT IBIAS PD VDD VSS

* bias from the 20 uA pin current
XMB1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ diode for 20 uA, gm/ID 8 to 10, the mirror unit
XMT TAIL IBIAS VSS VSS sg13_lv_nmos w=72u l=1u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u $ 18 units, 360 uA tail for gm 1.4 mS at ss_hot and slew
XMB2 VBPC IBIAS VSS VSS sg13_lv_nmos w=5.2u l=1u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u $ about 28 uA into the pmos bias branch
XRP VBP VBPC VSS rppd w=1u l=30u b=0 $ 7.8 kOhm, 0.22 V, leaves MP1 and MP2 about 0.19 V
XMPB2 VBP VBPC NBP VDD sg13_lv_pmos w=20u l=0.18u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ cascode replica, quarter of MP3
XMPB1 NBP VBP VDD VDD sg13_lv_pmos w=30u l=0.3u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u $ source replica, tenth of MP1
XMPB3 NBN VBP VDD VDD sg13_lv_pmos w=30u l=0.3u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u $ about 28 uA into the nmos bias branch
XMPB4 VBNC VBPC NBN VDD sg13_lv_pmos w=20u l=0.18u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ cascode, keeps MPB3 at the same drain voltage as MPB1
XRN VBNC VBN2 VSS rppd w=1u l=40u b=0 $ 10.4 kOhm, 0.29 V, sets S1 and S2 near 0.27 V; at 36u the gain at 0.6 V fell to 65.2 dB with ss devices and bcs resistors
XMNB2 VBN2 VBNC SNB VSS sg13_lv_nmos w=3.5u l=0.3u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ cascode replica of MN3
XMNB1 SNB VBN2 VSS VSS sg13_lv_nmos w=4.6u l=0.7u ng=1 as=1.564p ad=1.564p ps=9.88u pd=9.88u $ sink replica, quarter of MN1

* input pair and folded cascode
XM1 F1 INP TAIL VSS sg13_lv_nmos w=48u l=0.5u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u $ 180 uA, gm/ID 12 at ss_hot (2 mS), 24 um2 a side, gate load kept low for beta
XM2 F2 INN TAIL VSS sg13_lv_nmos w=48u l=0.5u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u $ same as M1
XMP1 F1 VBP VDD VDD sg13_lv_pmos w=300u l=0.3u ng=30 as=60p ad=57p ps=332u pd=311.4u $ 290 uA, gm/ID 14 to 16, near weak inversion with 0.19 V across it
XMP2 F2 VBP VDD VDD sg13_lv_pmos w=300u l=0.3u ng=30 as=60p ad=57p ps=332u pd=311.4u $ same as MP1
XMP3 X VBPC F1 VDD sg13_lv_pmos w=80u l=0.18u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u $ 110 uA, gm/ID 16 to 18, short for a fast folding node
XMP4 OUT GP F2 VDD sg13_lv_pmos w=80u l=0.18u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u $ same as MP3, gate driven by the pmos booster
XMN3 X VBNC S1 VSS sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ 110 uA, short for the mirror pole
XMN4 OUT GN S2 VSS sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ same as MN3, gate driven by the nmos booster
XMN1 S1 X VSS VSS sg13_lv_nmos w=16u l=0.7u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ gm/ID 7 to 9, 11 um2, low gm for offset, mirror pole kept high
XMN2 S2 X VSS VSS sg13_lv_nmos w=16u l=0.7u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ same as MN1

* pmos booster, holds F2 at F1
* the boosters compare with the mirror side itself, because a low-pass filtered reference
* left a tail of several mV in the step response
XMSP1 VDD F1 LP1 VSS sg13_lv_nmos w=8u l=1.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ level shift down by about 0.45 V, 12 um2 for the booster offset
XMSP2 VDD F2 LP2 VSS sg13_lv_nmos w=8u l=1.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ same as MSP1
XMSPI1 LP1 IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 20 uA, so that the wiring of the drawn cell on LP costs the booster no margin
XMSPI2 LP2 IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as MSPI1
XMAP1 DP LP1 TP VDD sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 9 uA a side, gm/ID 15, short for a fast LP node
XMAP2 GP LP2 TP VDD sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ same as MAP1
XMAPT TP VBP VDD VDD sg13_lv_pmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 18 uA booster tail, same L as MP1 so that it tracks
XMLP1 DP DP VSS VSS sg13_lv_nmos w=1.25u l=2u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u $ long for the gain at VOUT = 0.8 V, narrow so that the mirror pole stays near 300 MHz
XMLP2 GP DP VSS VSS sg13_lv_nmos w=1.25u l=2u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u $ same as MLP1
XCCP GP VDD cap_cmim w=6.32u l=6.32u $ 60 fF, booster crossing 89 MHz at ss_hot, a third of the unity-gain crossing

* nmos booster, holds S2 at S1
XMSN1 VSS S1 LN1 VDD sg13_lv_pmos w=16u l=0.18u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ level shift up by about 0.5 V
XMSN2 VSS S2 LN2 VDD sg13_lv_pmos w=16u l=0.18u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ same as MSN1
XMSNI1 LN1 VBP VDD VDD sg13_lv_pmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ 20 uA follower bias, as MSPI1
XMSNI2 LN2 VBP VDD VDD sg13_lv_pmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ same as MSNI1
XMAN1 DN LN1 TN VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 10 uA a side, gm/ID 16
XMAN2 GN LN2 TN VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ same as MAN1
XMANT TN IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 20 uA booster tail
XMLN1 DN DN VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ mirror load, pole near 450 MHz
XMLN2 GN DN VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ same as MLN1
XCCN GN VSS cap_cmim w=8.94u l=8.94u $ 120 fF, booster crossing 97 MHz at ss_hot

* power-down
XMIP PDB PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ inverter, minimum
XMIN PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter, minimum
XMSH IBIAS PD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ takes the 20 uA with under 10 mV on the pin
XMUP VBP PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns every pmos source off

.ends
