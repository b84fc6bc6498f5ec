chain_from_pd: the step pattern of chain_step after a wake from power-down, with no run-state initial conditions
.include ../cells/bonhold.spice
.include chain_fixture.spice
.include patterns/chain_from_pd.spice

* power-down from the start, released 3 ns before a CLK edge as in wake; the sequencer wakes the chain
* and the pattern starts 1000 ns late, 20 CLK periods
vpd pd_src 0 pwl(0 {vdd} 102n {vdd} 102.2n 0)
rpd pd_src pd 100

.tran 0.1n 2105n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
run

* active power over the same 16 whole CLK periods of the pattern as chain_step
let supply_power = -v(vdd)*i(vdd) - v(vrefh_src)*i(vrefh) - v(vrefl_src)*i(vrefl) - v(vcm_src)*i(vcm) + v(ibias)*20e-6
meas tran p_total avg supply_power from=1080.1n to=1880.1n
let power_mw = 1e3*p_total
print power_mw

wrdata chain.txt v(clk) v(vout) v(xdut.ug) v(ready) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(vrefh) v(vrefl) v(pd)
.endc
.end
