midscale: code 128 held, offset and 20 MHz component
.include ../cells/bonhold.spice
.include chain_fixture.spice
.include ../build/seq/seq_run.ic

* code 128, every pin through 100 ohm
vhigh high_src 0 {vdd}
vlow low_src 0 0
rd0 low_src d0 100
rd1 low_src d1 100
rd2 low_src d2 100
rd3 low_src d3 100
rd4 low_src d4 100
rd5 low_src d5 100
rd6 low_src d6 100
rd7 high_src d7 100
rpd low_src pd 100

* five holds from the first valid one, two whole CLK periods
.tran 0.1n 205n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(vout) v(xdut.ug) v(ready) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(vrefh) v(vrefl)
run
wrdata chain.txt v(clk) v(vout) v(xdut.ug) v(ready) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(vrefh) v(vrefl)
.endc
.end
