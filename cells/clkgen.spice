.subckt clkgen CLK UG PD SA SAB SAEB HA HAB SB SBB SBEB HB HBB UGS UGSB VDD VSS

* input gating, CLK stops in the first gate in power-down
* early path (copy for the code delay): CLK > clkgen_nand2 4u/4u (XCKN) > clkgen_inv 1u/2u (XCKP, falling edge only) > clkgen_nand2 2u/4u (XA1, XA2 is clkgen_nand3 3u/4u) > clkgen_nand2 1.5u/1.5u (XSAEP) > clkgen_inv 3u/6u (XSAEB) > SAEB, about 90 fF
* power-down parks the buffer in the unity-gain state (both branches sample, unity-gain switch closed,
* holds open): LA, LB on VLAD, which the ladder holds at VREFL; XA, XB on VCM; N on VSS; INN and U on
* VOUT, which XMPD ties to VREFL. This uses the switches that are there and adds nothing on INN or the
* plates; dedicated park switches would add junction capacitance and leakage on them and a change of
* the drawn sdh_network. The bootstrapped switches hold only a weak DC on-state (G near VDD - |Vtp|),
* which still ties each plate to VLAD against leakage; after a power-up straight into power-down they
* reach it only as leakage pulls BOT down. On release the park ends as unity gain does: VCM switch,
* then sampling and unity-gain switch, then the hold behind the gap chain.
XPDB PD PDB VDD VSS clkgen_inv wn=0.5u wp=1u $ static in every mode
XPD1 PDB PD1 VDD VSS clkgen_inv wn=0.5u wp=1u l=0.28u $ park release delay, lets A1N and A2N settle from the restarted CLK before UN rises
XPD2 PD1 PD2 VDD VSS clkgen_inv wn=0.5u wp=1u l=0.28u
XPD3 PD2 PDL VDD VSS clkgen_inv wn=0.5u wp=1u l=0.28u
XCKN CLK PDB CKN VDD VSS clkgen_nand2 wn=4u wp=4u $ early path, doubled for the drawn wire on CKN, which crosses to XA2
XCKP CKN CKP VDD VSS clkgen_inv wn=1u wp=2u $ early path

* phase 1 core
XA1 CKP Q2 A1N VDD VSS clkgen_nand2 wn=2u wp=4u $ early path, fanout of about 4; PMOS doubled for the drawn wire on A1N
XE1 A1N L12 E1 VDD VSS clkgen_nand2 wn=4u wp=6u $ closes the hold on A1N and opens it two stages later, behind SAEB
XL11 A1N L11 VDD VSS clkgen_inv wn=1.5u wp=3u $ four stages of lead for SA behind SAEB, 70 ps at ff_hot; half as wide again as on the schematic alone, against the drawn wire
XL12 L11 L12 VDD VSS clkgen_inv wn=2.25u wp=4.5u $ drives XE1
XL13 L12 L13 VDD VSS clkgen_inv wn=1.5u wp=3u
XL14 L13 L1N VDD VSS clkgen_inv wn=2.25u wp=4.5u $ drives XSA
XK11 L1N K11 VDD VSS clkgen_inv wn=0.5u wp=1u l=0.17u $ gap chain, L set with the drawn wire for 0.32 ns at ff_hot (extracted); 0.275u without it
XK12 K11 K12 VDD VSS clkgen_inv wn=0.5u wp=1u l=0.17u
XK13 K12 K13 VDD VSS clkgen_inv wn=0.5u wp=1u l=0.17u
XK14 K13 Q1 VDD VSS clkgen_inv wn=0.5u wp=1u l=0.17u

* phase 2 core
XA2 CKN Q1 PDB A2N VDD VSS clkgen_nand3 wn=3u wp=4u $ CKN idles high in power-down, so PDB is needed here; PMOS as in XA1
XE2 A2N L22 E2 VDD VSS clkgen_nand2 wn=4u wp=6u $ as XE1
XL21 A2N L21 VDD VSS clkgen_inv wn=1.5u wp=3u $ lead for SB, as XL11
XL22 L21 L22 VDD VSS clkgen_inv wn=2.25u wp=4.5u
XL23 L22 L23 VDD VSS clkgen_inv wn=1.5u wp=3u
XL24 L23 L2N VDD VSS clkgen_inv wn=2.25u wp=4.5u
XK21 L2N K21 VDD VSS clkgen_inv wn=0.5u wp=1u l=0.18u $ longer than XK11, because XA1 turns faster than the NAND3 XA2
XK22 K21 K22 VDD VSS clkgen_inv wn=0.5u wp=1u l=0.18u
XK23 K22 K23 VDD VSS clkgen_inv wn=0.5u wp=1u l=0.18u
XK24 K23 Q2 VDD VSS clkgen_inv wn=0.5u wp=1u l=0.18u

* unity gain
XHOFF HA HB HOFF VDD VSS clkgen_nor2 wn=0.5u wp=2u $ UGS waits for both holds to open
XUN UG PDL HOFF UN VDD VSS clkgen_oai21 wn=1.5u wp=2u $ UN low in unity gain and in power-down, once both holds are open; series PMOS at twice the width of the NAND3's single one
XU1 UN U1 VDD VSS clkgen_inv wn=0.5u wp=1u $ same lead as the phases when UG falls
XU2 U1 U2 VDD VSS clkgen_inv wn=0.5u wp=1u
XU3 U2 U3 VDD VSS clkgen_inv wn=0.5u wp=1u
XU4 U3 ULN VDD VSS clkgen_inv wn=0.5u wp=1u
XUD1 UGS UD1 VDD VSS clkgen_inv wn=0.5u wp=1u l=0.28u $ same gap as the phases
XUD2 UD1 UD2 VDD VSS clkgen_inv wn=0.5u wp=1u l=0.28u
XUD3 UD2 UD3 VDD VSS clkgen_inv wn=0.5u wp=1u l=0.28u
XUD4 UD3 UD VDD VSS clkgen_inv wn=0.5u wp=1u l=0.28u
XHEN UG UD HEN VDD VSS clkgen_nor2 wn=0.5u wp=2u $ holds wait for UGS to open

* drivers, phase 1 group
XSAEP A1N UN SAEP VDD VSS clkgen_nand2 wn=1.5u wp=1.5u $ early path, fanout 3 into XSAEB
XSAEB SAEP SAEB VDD VSS clkgen_inv wn=3u wp=6u $ 35u VCM switch and its drawn wire, about 90 fF
XSA L1N ULN SA VDD VSS clkgen_nand2 wn=8u wp=3u $ opens and closes on L1N, about 70 fF of drawn wire on SA
XSAB SA SAB VDD VSS clkgen_inv wn=2u wp=9u $ bootstrap off input only, rises right behind SA; the last drive to end, so its PMOS sets the gap
XHBB E1 HEN HBB VDD VSS clkgen_nand2 wn=14u wp=10u $ 32u INN switch, bootstrap off input and XHB
XHB HBB HB VDD VSS clkgen_inv wn=12u wp=24u $ bootstrap on input, 20u INN dummy and about 60 fF of drawn wire, wide NMOS so that HB does not set the gap; wide PMOS for a fast boost, which sets edge_to_hold

* drivers, phase 2 group
XSBEP A2N UN SBEP VDD VSS clkgen_nand2 wn=1.5u wp=1.5u $ mirror of XSAEP
XSBEB SBEP SBEB VDD VSS clkgen_inv wn=3u wp=6u $ mirror of XSAEB
XSB L2N ULN SB VDD VSS clkgen_nand2 wn=8u wp=3u $ mirror of XSA
XSBB SB SBB VDD VSS clkgen_inv wn=2u wp=9u
XHAB E2 HEN HAB VDD VSS clkgen_nand2 wn=14u wp=10u $ mirror of XHBB
XHA HAB HA VDD VSS clkgen_inv wn=12u wp=24u

* drivers, unity gain
XUGS ULN UGS VDD VSS clkgen_inv wn=1u wp=2u $ 4u NMOS and XUGSB
XUGSB UGS UGSB VDD VSS clkgen_inv wn=3u wp=6u $ 24u unity-gain PMOS

.ends clkgen

.subckt clkgen_inv A Y VDD VSS wn=0.5u wp=1u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l={l} ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP Y A VDD VDD sg13_lv_pmos w={wp} l={l} ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clkgen_inv

.subckt clkgen_nand2 A B Y VDD VSS wn=1u wp=1u
XMN1 Y A X VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMN2 X B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP1 Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMP2 Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clkgen_nand2

.subckt clkgen_nand3 A B C Y VDD VSS wn=1.5u wp=1u
XMN1 Y A X1 VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMN2 X1 B X2 VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMN3 X2 C VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP1 Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMP2 Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMP3 Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clkgen_nand3

.subckt clkgen_nor2 A B Y VDD VSS wn=0.5u wp=2u
XMN1 Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMN2 Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP1 X A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMP2 Y B X VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clkgen_nor2

.subckt clkgen_oai21 A1 A2 B Y VDD VSS wn=1u wp=2u
XMN1 Y A1 X VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMN2 Y A2 X VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMN3 X B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP1 Z A2 VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMP2 Y A1 Z VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMP3 Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clkgen_oai21
