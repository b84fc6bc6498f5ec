.subckt sdh_network VLAD VCM INN VOUT VREFL PD SA SAB SAEB HA HAB SB SBB SBEB HB HBB UGS UGSB VDD VSS

* branch A
XSA LA VLAD SA SAB VDD VSS sdh_network_samp
XMEA XA SAEB VCM VDD sg13_lv_pmos w=35u l=0.13u ng=8 as=7.963p ad=6.65p ps=47.39u pd=38.04u $ opening charge set against what XMIA draws on closing, held-level offset -0.3 mV at tt, within 1.6 mV at the corners (midscale)
XHA LA VOUT HA HAB VDD VSS sdh_network_hold $ bootstrapped, about 25 fF on VOUT where a transmission gate put 0.3 pF
XMIA INN HAB XA VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ about 200 ohm at VCM, ss_cold, the bootstrapped XHA takes the rest of the 500 ohm
XCA1 XA LA cap_cmim w=8.165u l=8.165u $ four 0.1 pF units, the unit of Cx and Cy, keeps tau_samp under 2 ns at res and cap wcs
XCA2 XA LA cap_cmim w=8.165u l=8.165u
XCA3 XA LA cap_cmim w=8.165u l=8.165u
XCA4 XA LA cap_cmim w=8.165u l=8.165u

* branch B
XSB LB VLAD SB SBB VDD VSS sdh_network_samp
XMEB XB SBEB VCM VDD sg13_lv_pmos w=35u l=0.13u ng=8 as=7.963p ad=6.65p ps=47.39u pd=38.04u $ mirror of XMEA
XHB LB VOUT HB HBB VDD VSS sdh_network_hold $ mirror of XHA
XMIB INN HBB XB VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ mirror of XMIA
XCB1 XB LB cap_cmim w=8.165u l=8.165u $ mirror of XCA1 to XCA4
XCB2 XB LB cap_cmim w=8.165u l=8.165u
XCB3 XB LB cap_cmim w=8.165u l=8.165u
XCB4 XB LB cap_cmim w=8.165u l=8.165u

* feedback in the gaps
XCX INN N cap_cmim w=8.165u l=8.165u $ Cx 0.1 pF, one 0.1 pF unit
XCY1 N VOUT cap_cmim w=8.165u l=8.165u $ Cy 0.2 pF, two units
XCY2 N VOUT cap_cmim w=8.165u l=8.165u
XMNA N SA VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ N sits at VSS, full gate drive, a few hundred ohm is plenty
XMNB N SB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror of XMNA

* unity gain, INN dummies and power-down
XMUP1 INN UGSB U VDD sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=54.55u pd=43.8u $ two in series, about 330 ohm at VCM and ss_cold, limit 400 ohm
XMUP2 VOUT UGSB U VDD sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=54.55u pd=43.8u $ drain on VOUT, the inner strips, as drawn
XMUS U UGS VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parks U at VCM, so the drain-source capacitance of the unity-gain switch does not join INN to VOUT
XMPD VOUT PD VREFL VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ power-down clamp, resistance uncritical
XDA INN HA INN VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ turns on as XMIA turns off, so the edge does not kick INN while only Cx and Cy hold VOUT; 20u sets the glitch between tt and ss_cold
XDB INN HB INN VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ mirror of XDA
.ends sdh_network

* The sampling and hold switches are bootstrapped NMOS. IN is the plate side, so the kick when BOT is
* pulled to IN lands on the plate and not on VLAD or VOUT. The cap holds its charge only in a transient:
* a DC operating point with ON high leaves G near VDD - |Vtp| and the switch nearly off.

.subckt sdh_network_samp IN OUT ON OFF VDD VSS
XMS OUT G IN VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 220 ohm worst over 0.4 to 0.8 V at ss_cold (sdh_static), tau_samp 1.89 ns
XMB IN G BOT VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ at 2u BOT trailed IN and the hold turned on 0.15 ns late at ss_hot (clkgen_timing)
XMC BOT OFF VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak on purpose, limits the IN to VSS current before G has fallen
XMR TOP G VDD TOP sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ recharges XCB within a phase
XMT G P TOP TOP sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ G reaches 0.6 V of overdrive about 0.2 ns after ON at ss_hot
XMK P ON BOT VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ starts the turn-on
XMH P G BOT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeps P at BOT so XMT sees only VDD
XMU P ON VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, only holds P high
XMD1 G VDD D VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cascode, keeps XMD2 below VDD when G is boosted
XMD2 D OFF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pulls G down through XMD1
XCB TOP BOT cap_cmim w=10u l=10u $ 150 fF, about five times the G node; a larger XCB or XMS gained under 10 ps of tau_samp on the drawn cell and kicked VOUT harder (midscale)
.ends sdh_network_samp

.subckt sdh_network_hold IN OUT ON OFF VDD VSS
XMS IN G OUT VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ with XMIA 465 ohm at ss_cold (sdh_static), shared middle diffusion on the plate, which the ladder charges in sampling
XMB IN G BOT VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as in the sampling switch
XMC BOT OFF VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR TOP G VDD TOP sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT G P TOP TOP sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ faster than in the sampling switch, the hold closing sets edge_to_hold
XMK P ON BOT VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ starts the turn-on, sized with XMT
XMH P G BOT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMU P ON VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD1 G VDD D VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD2 D OFF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCB TOP BOT cap_cmim w=12u l=12u $ 216 fF, against the wiring of G and TOP in the drawn cell, 410 ohm at ss_cold (sdh_static, extracted)
.ends sdh_network_hold
