liberty_data: setup and hold of D against both CLK edges, full-scale steps on every sample
.include ../cells/bonhold.spice
.include chain_fixture.spice
.include patterns/liberty_data.spice
.include ../build/seq/seq_run.ic

vpd pd_src 0 0
rpd pd_src pd 100

.tran 0.1n 1106.1n

.control
set num_threads=1
option numdgt=10
save v(clk) v(vout) v(d_src)
run
.endc
.end
