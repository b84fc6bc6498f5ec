* driver inverter of 1u/2u fingers, fingers = 1 or even
.subckt r2r_dac_drv a y vdd vss fingers=1
XMN y a vss vss sg13_lv_nmos w={fingers*1u} l=0.13u ng={fingers} $ 1u finger, stages taper by 4 to 8
+ as={fingers == 1 ? 1u*0.34u : 1u*(0.68u + (fingers-2)*0.19u)} ad={fingers == 1 ? 1u*0.34u : fingers*1u*0.19u}
+ ps={fingers == 1 ? 2*(1u+0.34u) : 4*(1u+0.34u) + (fingers-2)*(1u+0.38u)} pd={fingers == 1 ? 2*(1u+0.34u) : fingers*(1u+0.38u)}
XMP y a vdd vdd sg13_lv_pmos w={fingers*2u} l=0.13u ng={fingers} $ twice the NMOS for even edges
+ as={fingers == 1 ? 2u*0.34u : 2u*(0.68u + (fingers-2)*0.19u)} ad={fingers == 1 ? 2u*0.34u : fingers*2u*0.19u}
+ ps={fingers == 1 ? 2*(2u+0.34u) : 4*(2u+0.34u) + (fingers-2)*(2u+0.38u)} pd={fingers == 1 ? 2*(2u+0.34u) : fingers*(2u+0.38u)}
.ends r2r_dac_drv

.subckt r2r_dac_inv a y vdd vss wn=0.5u wp=1u l=0.13u
XMN y a vss vss sg13_lv_nmos w={wn} l={l} ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends r2r_dac_inv

.subckt r2r_dac_nand2 a b y vdd vss wn=1u wp=1u
XMN1 y a x vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMN2 x b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP1 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMP2 y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends r2r_dac_nand2

* gate load standing for an input of another cell
.subckt r2r_dac_load a vdd vss wn=1u wp=1u l=0.13u
XMN vss a vss vss sg13_lv_nmos w={wn} l={l} ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP vdd a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends r2r_dac_load

* Copy of the clkgen path from CLK to SAEB (XCKN, XCKP, XA1, XSAEP, XSAEB) with the loads
* of its inner nodes, so that the code delay follows the early phase over corners.
* y is the inverse of d, and high in power-down.
.subckt r2r_dac_early d pdb y vdd vss
x1 d pdb n1 vdd vss r2r_dac_nand2 wn=4u wp=4u $ XCKN
x2 n1 n2 vdd vss r2r_dac_inv wn=1u wp=2u $ XCKP
x3 n2 vdd n3 vdd vss r2r_dac_nand2 wn=2u wp=4u $ XA1
x4 n3 vdd n4 vdd vss r2r_dac_nand2 wn=1.5u wp=1.5u $ XSAEP
x5 n4 y vdd vss r2r_dac_inv wn=3u wp=6u $ XSAEB

* loads
xl1 n1 vdd vss r2r_dac_load wn=3u wp=4u $ XA2 input
xl3a n3 vdd vss r2r_dac_load wn=4u wp=6u $ XE1
xl3b n3 vdd vss r2r_dac_load wn=1.5u wp=3u $ XL11
XMY vdd y vdd vdd sg13_lv_pmos w=35u l=0.13u ng=8 as=7.963p ad=6.65p ps=47.39u pd=38.04u $ gate of the VCM switch (sdh_network XMEA)
XCW y vss cap_cmim w=4.5u l=4.5u $ 31 fF: the drawn SAEB wire in sdh_network (21 fF extracted) and the estimate between the blocks.
* A MIM rather than a MOS gate, because a wire's capacitance does not change with the voltage on it.
.ends r2r_dac_early

* leg switch pair, fingers = 1 or even, each finger one LSB unit
.subckt r2r_dac_leg in out vrefh vrefl vss fingers=1
XMN out in vrefl vss sg13_lv_nmos w={fingers*2.3u} l=0.3u ng={fingers} $ l=0.3u has vth 0.39 V at ss_cold, 0.50 V at 0.13u (vth_length.csv), and the flattest Rn/Rp; 2.3u puts Rn at 0.62 Rp at tt, so tt and ff at 1.08 V (a crossing) share the worst switch INL
+ as={fingers == 1 ? 2.3u*0.34u : 2.3u*(0.68u + (fingers-2)*0.19u)} ad={fingers == 1 ? 2.3u*0.34u : fingers*2.3u*0.19u}
+ ps={fingers == 1 ? 2*(2.3u+0.34u) : 4*(2.3u+0.34u) + (fingers-2)*(2.3u+0.38u)} pd={fingers == 1 ? 2*(2.3u+0.34u) : fingers*(2.3u+0.38u)}
XMP out in vrefh vrefh sg13_lv_pmos w={fingers*2.53u} l=0.13u ng={fingers} $ 2.53u gives the MSB 11.9 ohm at tt (r2r_dc); well on VREFH, so Rp does not follow VDD
+ as={fingers == 1 ? 2.53u*0.34u : 2.53u*(0.68u + (fingers-2)*0.19u)} ad={fingers == 1 ? 2.53u*0.34u : fingers*2.53u*0.19u}
+ ps={fingers == 1 ? 2*(2.53u+0.34u) : 4*(2.53u+0.34u) + (fingers-2)*(2.53u+0.38u)} pd={fingers == 1 ? 2*(2.53u+0.34u) : fingers*(2.53u+0.38u)}
.ends r2r_dac_leg

* Legs and resistors alone, so that the model's ladder deck can drive the switch inputs from the rails
* and no gate chain flips between its DC points.
.subckt r2r_dac_ladder S0 S1 S2 S3 S4 S5 S6 S7 VREFH VREFL VLAD VDD VSS

* leg switches
* Each switch has half the resistance of the one below it, and the termination copies the LSB leg
* held low. Every node then sees 2R plus the same switch on both sides, so the weights stay exactly
* binary. Equal switches would leave the ladder below each node short by half a switch.
xleg0 S0 L0 VREFH VREFL VSS r2r_dac_leg fingers=1
xleg1 S1 L1 VREFH VREFL VSS r2r_dac_leg fingers=2
xleg2 S2 L2 VREFH VREFL VSS r2r_dac_leg fingers=4
xleg3 S3 L3 VREFH VREFL VSS r2r_dac_leg fingers=8
xleg4 S4 L4 VREFH VREFL VSS r2r_dac_leg fingers=16
xleg5 S5 L5 VREFH VREFL VSS r2r_dac_leg fingers=32
xleg6 S6 L6 VREFH VREFL VSS r2r_dac_leg fingers=64
xleg7 S7 L7 VREFH VREFL VSS r2r_dac_leg fingers=128
xlegt VDD LT VREFH VREFL VSS r2r_dac_leg fingers=1 $ termination dummy, equal to the LSB leg held low

* 2R legs
XR0A L0 M0 VSS rppd w=3u l=34.5u b=0 $ 3.0 kOhm unit, 104 um2 against rsh and width mismatch
XR0B M0 N0 VSS rppd w=3u l=34.5u b=0
XR1A L1 M1 VSS rppd w=3u l=34.5u b=0
XR1B M1 N1 VSS rppd w=3u l=34.5u b=0
XR2A L2 M2 VSS rppd w=3u l=34.5u b=0
XR2B M2 N2 VSS rppd w=3u l=34.5u b=0
XR3A L3 M3 VSS rppd w=3u l=34.5u b=0
XR3B M3 N3 VSS rppd w=3u l=34.5u b=0
XR4A L4 M4 VSS rppd w=3u l=34.5u b=0
XR4B M4 N4 VSS rppd w=3u l=34.5u b=0
XR5A L5 M5 VSS rppd w=3u l=34.5u b=0
XR5B M5 N5 VSS rppd w=3u l=34.5u b=0
XR6A L6 M6 VSS rppd w=3u l=34.5u b=0
XR6B M6 N6 VSS rppd w=3u l=34.5u b=0
XR7A L7 M7 VSS rppd w=3u l=34.5u b=0
XR7B M7 VLAD VSS rppd w=3u l=34.5u b=0
XRTA LT MT VSS rppd w=3u l=34.5u b=0
XRTB MT N0 VSS rppd w=3u l=34.5u b=0

* series R
XS0 N0 N1 VSS rppd w=3u l=34.5u b=0
XS1 N1 N2 VSS rppd w=3u l=34.5u b=0
XS2 N2 N3 VSS rppd w=3u l=34.5u b=0
XS3 N3 N4 VSS rppd w=3u l=34.5u b=0
XS4 N4 N5 VSS rppd w=3u l=34.5u b=0
XS5 N5 N6 VSS rppd w=3u l=34.5u b=0
XS6 N6 VLAD VSS rppd w=3u l=34.5u b=0

.ends r2r_dac_ladder

.subckt r2r_dac D0 D1 D2 D3 D4 D5 D6 D7 PD VREFH VREFL VLAD VDD VSS

* power-down
xpd PD PDB VDD VSS r2r_dac_inv wn=1u wp=2u $ drives eight gates

* code delay: early-path copy, then at least 0.5 ns of margin
xearly0 D0 PDB Y0 VDD VSS r2r_dac_early
xearly1 D1 PDB Y1 VDD VSS r2r_dac_early
xearly2 D2 PDB Y2 VDD VSS r2r_dac_early
xearly3 D3 PDB Y3 VDD VSS r2r_dac_early
xearly4 D4 PDB Y4 VDD VSS r2r_dac_early
xearly5 D5 PDB Y5 VDD VSS r2r_dac_early
xearly6 D6 PDB Y6 VDD VSS r2r_dac_early
xearly7 D7 PDB Y7 VDD VSS r2r_dac_early
xmargin0 Y0 K0 VDD VSS r2r_dac_inv wn=0.5u wp=1u l=1.2u $ l=1.2u leaves 0.58 ns over the early path at ff_hot (r2r_delay)
xmargin1 Y1 K1 VDD VSS r2r_dac_inv wn=0.5u wp=1u l=1.2u
xmargin2 Y2 K2 VDD VSS r2r_dac_inv wn=0.5u wp=1u l=1.2u
xmargin3 Y3 K3 VDD VSS r2r_dac_inv wn=0.5u wp=1u l=1.2u
xmargin4 Y4 K4 VDD VSS r2r_dac_inv wn=0.5u wp=1u l=1.2u
xmargin5 Y5 K5 VDD VSS r2r_dac_inv wn=0.5u wp=1u l=1.2u
xmargin6 Y6 K6 VDD VSS r2r_dac_inv wn=0.5u wp=1u l=1.2u
xmargin7 Y7 K7 VDD VSS r2r_dac_inv wn=0.5u wp=1u l=1.2u
xmid0 K0 G0 VDD VSS r2r_dac_inv wn=2u wp=4u $ fan-out 4 into xpre7
xmid1 K1 G1 VDD VSS r2r_dac_inv wn=2u wp=4u
xmid2 K2 G2 VDD VSS r2r_dac_inv wn=2u wp=4u
xmid3 K3 G3 VDD VSS r2r_dac_inv wn=2u wp=4u
xmid4 K4 G4 VDD VSS r2r_dac_inv wn=2u wp=4u
xmid5 K5 G5 VDD VSS r2r_dac_inv wn=2u wp=4u
xmid6 K6 G6 VDD VSS r2r_dac_inv wn=2u wp=4u
xmid7 K7 G7 VDD VSS r2r_dac_inv wn=2u wp=4u

* leg drivers, fan-out 4 to 8
xpre0 G0 E0 VDD VSS r2r_dac_drv fingers=1
xpre1 G1 E1 VDD VSS r2r_dac_drv fingers=1
xpre2 G2 E2 VDD VSS r2r_dac_drv fingers=1
xpre3 G3 E3 VDD VSS r2r_dac_drv fingers=1
xpre4 G4 E4 VDD VSS r2r_dac_drv fingers=1
xpre5 G5 E5 VDD VSS r2r_dac_drv fingers=2
xpre6 G6 E6 VDD VSS r2r_dac_drv fingers=4
xpre7 G7 E7 VDD VSS r2r_dac_drv fingers=8
xdrv0 E0 S0 VDD VSS r2r_dac_drv fingers=1
xdrv1 E1 S1 VDD VSS r2r_dac_drv fingers=1
xdrv2 E2 S2 VDD VSS r2r_dac_drv fingers=1
xdrv3 E3 S3 VDD VSS r2r_dac_drv fingers=2
xdrv4 E4 S4 VDD VSS r2r_dac_drv fingers=4
xdrv5 E5 S5 VDD VSS r2r_dac_drv fingers=8
xdrv6 E6 S6 VDD VSS r2r_dac_drv fingers=16
xdrv7 E7 S7 VDD VSS r2r_dac_drv fingers=32

* legs and resistors
xladder S0 S1 S2 S3 S4 S5 S6 S7 VREFH VREFL VLAD VDD VSS r2r_dac_ladder

.ends r2r_dac
