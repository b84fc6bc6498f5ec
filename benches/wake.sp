wake: two wake-ups from power-down, code change on the last UG edge, PD entry 5 ns into a hold
.include ../cells/bonhold.spice
.include chain_fixture.spice

* codes 48, then 200 from the last UG edge of the first wake, then 30 from that of the second
vhigh high_src 0 {vdd}
vlow low_src 0 0
vd0 d0_src 0 pwl(0 0 2005.1n 0 2005.3n 0)
vd1 d1_src 0 pwl(0 0 2005.1n 0 2005.3n {vdd})
vd2 d2_src 0 pwl(0 0 2005.1n 0 2005.3n {vdd})
vd3 d3_src 0 pwl(0 0 805.1n 0 805.3n {vdd} 2005.1n {vdd} 2005.3n {vdd})
vd4 d4_src 0 pwl(0 {vdd} 805.1n {vdd} 805.3n 0 2005.1n 0 2005.3n {vdd})
vd5 d5_src 0 pwl(0 {vdd} 805.1n {vdd} 805.3n 0 2005.1n 0 2005.3n 0)
vd6 d6_src 0 pwl(0 0 805.1n 0 805.3n {vdd} 2005.1n {vdd} 2005.3n 0)
vd7 d7_src 0 pwl(0 0 805.1n 0 805.3n {vdd} 2005.1n {vdd} 2005.3n 0)
rd0 d0_src d0 100
rd1 d1_src d1 100
rd2 d2_src d2 100
rd3 d3_src d3 100
rd4 d4_src d4 100
rd5 d5_src d5 100
rd6 d6_src d6 100
rd7 d7_src d7 100

* released mid-phase twice, asserted 5 ns into a hold
vpd pd_src 0 pwl(0 {vdd} 102n {vdd} 102.2n 0 1010n 0 1010.2n {vdd} 1302n {vdd} 1302.2n 0)
rpd pd_src pd 100

* the run ends two whole holds after the second READY
.tran 0.1n 2110n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(vout) v(xdut.ug) v(ready) v(pd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(vrefh) v(vrefl) i(vdd) i(vrefh) i(vcm)
run

* power-down current over four whole CLK periods
let supply_current = -i(vdd) - i(vrefh) - i(vcm)
meas tran i_total avg supply_current from=1055.1n to=1255.1n
let ipd_ua = 1e6*i_total
print ipd_ua

wrdata chain.txt v(clk) v(vout) v(xdut.ug) v(ready) v(pd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(vrefh) v(vrefl)
.endc
.end
