model block buffer: charge injection of each branch, one short transient of the buffer in its loop
.include @HEADER@
.include @NETLIST@

* the OTA comes first in this deck and in ota.sp, so both draw the same mismatch for it
xota vcm inn vout ibias pd vdd 0 ota
xclkgen clk ug pd sa sab saeb ha hab sb sbb sbeb hb hbb ugs ugsb vdd 0 clkgen
xsdh vlad vcm inn vout vrefl pd sa sab saeb ha hab sb sbb sbeb hb hbb ugs ugsb vdd 0 sdh_network

* load and wires between the blocks, as in the top cell and the chain fixture
xload vout 0 cap_cmim w=18.26u l=18.26u
xwvlad vlad 0 cparasitic c=6f
xwinn inn 0 cparasitic c=3f
xwvout vout 0 cparasitic c=8f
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

* supplies and references, as in the chain fixture; UG low through 100 ohm
vdd vdd 0 {vdd}
vrefl vrefl_src 0 0.4
rrefl vrefl_src vrefl 2
vcm vcm_src 0 0.8
rcm vcm_src vcm 2
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 20u
rbias bias_supply ibias 10meg
vclk clk_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 24.8n 50n)
rclk clk_src clk 100
vug ug_src 0 0
rug ug_src ug 100
vpd pd_src 0 0
rpd pd_src pd 100

* Sampled level: the ladder's output resistance (2R beside 2R, four of its rppd units) from a source that
* steps 1.4 ns after each CLK edge, as the ladder does after its code delay. The first hold follows a sample
* taken before the bootstrap capacitors were charged, so the charges are taken from the holds of slots 2 to
* 7, in which each branch holds 0.6, 0.4 and 0.8 V in turn.
vsig sig 0 pwl(0 0.6 81.5n 0.6 81.7n 0.4 131.5n 0.4 131.7n 0.8 181.5n 0.8 181.7n 0.6)
xsrc1 sig src1 0 rppd w=3u l=34.5u b=0
xsrc2 src1 vlad 0 rppd w=3u l=34.5u b=0
xsrc3 sig src2 0 rppd w=3u l=34.5u b=0
xsrc4 src2 vlad 0 rppd w=3u l=34.5u b=0

* at ss_cold the first Newton attempt at the operating point can fail and fall back to a transient one
.option noopiter itl1=1000

* 0.25 ns steps move the held levels by under 0.04 mV against 0.1 ns
.tran 0.25n 205n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(vout) v(inn) v(sig)
run
wrdata tran.txt v(clk) v(vout) v(inn) v(sig)
.endc
.end
