liberty_pd: PD released at several offsets before a CLK edge, then a whole wake to READY and its clear by PD
.include ../cells/bonhold.spice
.include chain_fixture.spice
.include patterns/liberty_pd.spice

* READY's load beyond the fixture's 5 fF
.param ready_extra=0
xready_extra ready 0 cparasitic c={ready_extra+1e-18}

vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vd7 d7 0 0

.tran 0.1n 1485.1n

.control
set num_threads=1
option numdgt=10
save v(clk) v(pd) v(ready) v(xdut.clamp) i(vpd)
run
.endc
.end
