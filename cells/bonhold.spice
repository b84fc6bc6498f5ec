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

* wires between blocks, estimated until drawn
xwvlad VLAD VSS cparasitic c=6f
xwinn INN VSS cparasitic c=3f
xwvout VOUT VSS cparasitic c=8f
xwug UG VSS cparasitic c=2f
xwclamp CLAMP VSS cparasitic c=6f
xwsa SA VSS cparasitic c=4f
xwsab SAB VSS cparasitic c=4f
xwsaeb SAEB VSS cparasitic c=4f
xwha HA VSS cparasitic c=4f
xwhab HAB VSS cparasitic c=4f
xwsb SB VSS cparasitic c=4f
xwsbb SBB VSS cparasitic c=4f
xwsbeb SBEB VSS cparasitic c=4f
xwhb HB VSS cparasitic c=4f
xwhbb HBB VSS cparasitic c=4f
xwugs UGS VSS cparasitic c=4f
xwugsb UGSB VSS cparasitic c=4f
.ends bonhold
