liberty_cap: charge into each D pin on its own edges and into CLK, in the run state
.include ../cells/bonhold.spice
.include chain_fixture.spice
.include patterns/liberty_cap.spice
.include ../build/seq/seq_run.ic

vpd pd_src 0 0
rpd pd_src pd 100

.tran 0.1n 306.1n

.control
set num_threads=1
option numdgt=10
save v(clk) v(vout) i(vclk) i(vd0) i(vd1) i(vd2) i(vd3) i(vd4) i(vd5) i(vd6) i(vd7)
run
.endc
.end
