.include r2r_dac.spice
.include ota.spice
.include sdh_network.spice
.include clkgen.spice
.include ../build/seq/seq.spice

.subckt bonhold D0 D1 D2 D3 D4 D5 D6 D7 CLK PD VREFH VREFL VCM IBIAS READY VOUT VDD VSS
xseq CLK PD UG READY CLAMP VDD VSS seq
xclkgen CLK UG PD SA SAB SAEB HA HAB SB SBB SBEB HB HBB UGS UGSB VDD VSS clkgen
xdac D0 D1 D2 D3 D4 D5 D6 D7 PD VREFH VREFL VLAD VDD VSS r2r_dac
xsdh VLAD VCM INN VOUT VREFL CLAMP SA SAB SAEB HA HAB SB SBB SBEB HB HBB UGS UGSB VDD VSS sdh_network
xota VCM INN VOUT IBIAS PD VDD VSS ota

.ends bonhold
