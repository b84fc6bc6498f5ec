chain_step: full-scale and mid-range steps, D launched early and late
.include ../cells/bonhold.spice
.include chain_fixture.spice
.include patterns/chain_step.spice
.include ../build/seq/seq_run.ic

vpd pd_src 0 0
rpd pd_src pd 100

.tran 0.1n 1105n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(vout) v(xdut.ug) v(ready) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(vrefh) v(vrefl) v(pd)
save v(vdd) i(vdd) v(vrefh_src) i(vrefh) v(vrefl_src) i(vrefl) v(vcm_src) i(vcm) v(ibias)
run

* active power over 16 whole CLK periods
let supply_power = -v(vdd)*i(vdd) - v(vrefh_src)*i(vrefh) - v(vrefl_src)*i(vrefl) - v(vcm_src)*i(vcm) + v(ibias)*20e-6
meas tran p_total avg supply_power from=80.1n to=880.1n
let power_mw = 1e3*p_total
print power_mw

wrdata chain.txt v(clk) v(vout) v(xdut.ug) v(ready) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(vrefh) v(vrefl) v(pd)
.endc
.end
