* supplies and references
vdd vdd 0 {vdd}
vrefh vrefh_src 0 0.8
rrefh vrefh_src vrefh 2
vrefl vrefl_src 0 0.4
rrefl vrefl_src vrefl 2
vcm vcm_src 0 0.8
rcm vcm_src vcm 2

* bias current from its own bench supply
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 20u
rbias bias_supply ibias 10meg

* 20 MHz clock, 0.2 ns edges, 100 ohm
vclk clk_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 24.8n 50n)
rclk clk_src clk 100

xdut d0 d1 d2 d3 d4 d5 d6 d7 clk pd vrefh vrefl vcm ibias ready vout vdd 0 bonhold

* loads
xload vout 0 cap_cmim w=18.26u l=18.26u
xready ready 0 cparasitic c=5f

* at ss_cold the first Newton attempt at the operating point can fail and fall back to a transient one
.option noopiter itl1=1000
