pd_breakdown: power-down current of each block from each of its supply pins, CLK running
.include ../cells/bonhold.spice

* the blocks joined as in the top netlist, each fed from its own sources
xseq clk pd ug ready clamp vdd_seq 0 seq
xclkgen clk ug pd sa sab saeb ha hab sb sbb sbeb hb hbb ugs ugsb vdd_clkgen 0 clkgen
xdac d0 d1 d2 d3 d4 d5 d6 d7 pd vrefh_dac vrefl_dac vlad vdd_dac 0 r2r_dac
xsdh vlad vcm_sdh inn vout vrefl_sdh clamp sa sab saeb ha hab sb sbb sbeb hb hbb ugs ugsb vdd_sdh 0 sdh_network
xota vcm_ota inn vout ibias pd vdd_ota 0 ota

* wires between blocks, as in the top netlist
xwvlad vlad 0 cparasitic c=6f
xwinn inn 0 cparasitic c=3f
xwvout vout 0 cparasitic c=8f
xwug ug 0 cparasitic c=2f
xwclamp clamp 0 cparasitic c=6f
xwsa sa 0 cparasitic c=4f
xwsab sab 0 cparasitic c=4f
xwsaeb saeb 0 cparasitic c=4f
xwha ha 0 cparasitic c=4f
xwhab hab 0 cparasitic c=4f
xwsb sb 0 cparasitic c=4f
xwsbb sbb 0 cparasitic c=4f
xwsbeb sbeb 0 cparasitic c=4f
xwhb hb 0 cparasitic c=4f
xwhbb hbb 0 cparasitic c=4f
xwugs ugs 0 cparasitic c=4f
xwugsb ugsb 0 cparasitic c=4f

* supplies of each block, with the source resistances of the chain benches
vvdd_seq vdd_seq_src 0 {vdd}
rvdd_seq vdd_seq_src vdd_seq 0.5
vvdd_clkgen vdd_clkgen_src 0 {vdd}
rvdd_clkgen vdd_clkgen_src vdd_clkgen 0.5
vvdd_dac vdd_dac_src 0 {vdd}
rvdd_dac vdd_dac_src vdd_dac 0.5
vvdd_sdh vdd_sdh_src 0 {vdd}
rvdd_sdh vdd_sdh_src vdd_sdh 0.5
vvdd_ota vdd_ota_src 0 {vdd}
rvdd_ota vdd_ota_src vdd_ota 0.5
vvrefh_dac vrefh_dac_src 0 0.8
rvrefh_dac vrefh_dac_src vrefh_dac 2
vvrefl_dac vrefl_dac_src 0 0.4
rvrefl_dac vrefl_dac_src vrefl_dac 2
vvrefl_sdh vrefl_sdh_src 0 0.4
rvrefl_sdh vrefl_sdh_src vrefl_sdh 2
vvcm_sdh vcm_sdh_src 0 0.8
rvcm_sdh vcm_sdh_src vcm_sdh 2
vvcm_ota vcm_ota_src 0 0.8
rvcm_ota vcm_ota_src vcm_ota 2

* bias current from its own bench supply
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 20u
rbias bias_supply ibias 10meg

* 20 MHz clock, 0.2 ns edges, 100 ohm; clk_run=0 holds it low, to part leakage from clocking
.param clk_run=1
vclk clk_src 0 pulse(0 {clk_run*vdd} 5n 0.2n 0.2n 24.8n 50n)
rclk clk_src clk 100

* from_run=1 repeats the wake bench up to its power-down window: released at 102 ns, code 48, then 200 from
* the last UG edge, PD asserted 5 ns into a hold at 1010 ns; from_run=0 holds PD high from the operating point
.param from_run=1
vpd pd_src 0 pwl(0 {vdd} 102n {vdd} 102.2n {vdd*(1-from_run)} 1010n {vdd*(1-from_run)} 1010.2n {vdd})
rpd pd_src pd 100
vhigh high_src 0 {vdd}
vlow low_src 0 0
vd3 d3_src 0 pwl(0 0 805.1n 0 805.3n {vdd})
vd4 d4_src 0 pwl(0 {vdd} 805.1n {vdd} 805.3n 0)
vd5 d5_src 0 pwl(0 {vdd} 805.1n {vdd} 805.3n 0)
vd6 d6_src 0 pwl(0 0 805.1n 0 805.3n {vdd})
vd7 d7_src 0 pwl(0 0 805.1n 0 805.3n {vdd})
rd0 low_src d0 100
rd1 low_src d1 100
rd2 low_src d2 100
rd3 d3_src d3 100
rd4 d4_src d4 100
rd5 d5_src d5 100
rd6 d6_src d6 100
rd7 d7_src d7 100

* loads
xload vout 0 cap_cmim w=18.26u l=18.26u
xready ready 0 cparasitic c=5f

.option noopiter itl1=1000
* the plates and INN float in power-down: 1 TOhm shunts on every node, as in the wake bench
.option rshunt=1e12
.tran 0.1n 1260n

.control
set num_threads=1
run

* READY just before PD rises: high when from_run=1 woke the chain
meas tran ready_at_entry find v(ready) at=1005n

* current into each pin from its source over the wake bench's window of four whole CLK periods, in uA
meas tran seq_vdd avg i(vvdd_seq) from=1055.1n to=1255.1n
meas tran clkgen_vdd avg i(vvdd_clkgen) from=1055.1n to=1255.1n
meas tran dac_vdd avg i(vvdd_dac) from=1055.1n to=1255.1n
meas tran dac_vrefh avg i(vvrefh_dac) from=1055.1n to=1255.1n
meas tran dac_vrefl avg i(vvrefl_dac) from=1055.1n to=1255.1n
meas tran sdh_vdd avg i(vvdd_sdh) from=1055.1n to=1255.1n
meas tran sdh_vrefl avg i(vvrefl_sdh) from=1055.1n to=1255.1n
meas tran sdh_vcm avg i(vvcm_sdh) from=1055.1n to=1255.1n
meas tran ota_vdd avg i(vvdd_ota) from=1055.1n to=1255.1n
meas tran ota_vcm avg i(vvcm_ota) from=1055.1n to=1255.1n
meas tran ota_ibias avg i(vbias_supply) from=1055.1n to=1255.1n
let seq_vdd_ua = -1e6*seq_vdd
let clkgen_vdd_ua = -1e6*clkgen_vdd
let r2r_dac_vdd_ua = -1e6*dac_vdd
let r2r_dac_vrefh_ua = -1e6*dac_vrefh
let r2r_dac_vrefl_ua = -1e6*dac_vrefl
let sdh_network_vdd_ua = -1e6*sdh_vdd
let sdh_network_vrefl_ua = -1e6*sdh_vrefl
let sdh_network_vcm_ua = -1e6*sdh_vcm
let ota_vdd_ua = -1e6*ota_vdd
let ota_vcm_ua = -1e6*ota_vcm
let ota_ibias_ua = -1e6*ota_ibias
* the wake bench's ipd_ua: VDD, VREFH and VCM
let ipd_ua = seq_vdd_ua + clkgen_vdd_ua + r2r_dac_vdd_ua + r2r_dac_vrefh_ua + sdh_network_vdd_ua + sdh_network_vcm_ua + ota_vdd_ua + ota_vcm_ua
print seq_vdd_ua clkgen_vdd_ua r2r_dac_vdd_ua r2r_dac_vrefh_ua r2r_dac_vrefl_ua
print sdh_network_vdd_ua sdh_network_vrefl_ua sdh_network_vcm_ua ota_vdd_ua ota_vcm_ua ota_ibias_ua ipd_ua
.endc
.end
