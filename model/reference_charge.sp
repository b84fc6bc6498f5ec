reference_charge: the step pattern of chain_step, with the currents of VREFH, VREFL and VCM written
.include ../cells/bonhold.spice
.include ../benches/chain_fixture.spice
.include ../benches/patterns/chain_step.spice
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
save i(vrefh) i(vrefl) i(vcm) v(ibias)
run
wrdata chain.txt v(clk) v(vout) v(xdut.ug) v(ready) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(vrefh) v(vrefl) v(pd) i(vrefh) i(vrefl) i(vcm) v(ibias)
.endc
.end
