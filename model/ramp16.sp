ramp16: a 16-code full-scale ramp through the whole chain
.include @HEADER@
.include @NETLIST@
@TOP@.include @ROOT@/benches/chain_fixture.spice
.include @ROOT@/benches/patterns/ramp16.spice
.include @ROOT@/build/seq/@IC@

vpd pd_src 0 0
rpd pd_src pd 100

.tran 0.1n 555n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata chain.txt v(clk) v(vout) v(xdut.ug) v(ready) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(vrefh) v(vrefl) v(pd)
.endc
.end
