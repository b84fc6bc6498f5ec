slow_clock: held level over whole holds at a slow CLK, codes near both ends of the span
.include ../cells/bonhold.spice
.include chain_fixture.spice
.include ../build/seq/seq_run.ic

* CLK rate under test; four edges at 20 MHz first, as the fixture's clock, then this rate from 105 ns
.param clk_mhz=20
.param half={0.5u/clk_mhz}
.param slow=105n
.param stop={slow + 3*half}

* The fixture's 20 MHz source is cut off in .control, where rclk becomes 1 Tohm, and this one drives CLK
* through its own 100 ohm, so the fixture stays as every chain bench has it.
vclk_rate clk_rate_src 0 pwl(0 0 5n 0 5.2n {vdd} 30n {vdd} 30.2n 0 55n 0 55.2n {vdd} 80n {vdd} 80.2n 0
+ {slow} 0 {slow + 0.2n} {vdd} {slow + half} {vdd} {slow + half + 0.2n} 0 {slow + 2*half} 0 {slow + 2*half + 0.2n} {vdd})
rclk_rate clk_rate_src clk 100

* codes: 128 at 20 MHz, then 2, 253 and 2 from the slow edges; 2 and 253 differ in every bit, so each
* slow edge moves every leg
.param t1={slow + 0.1n}
.param t2={slow + half + 0.1n}
.param t3={slow + 2*half + 0.1n}
vd0 d0_src 0 pwl(0 0 {t2} 0 {t2 + 0.2n} {vdd} {t3} {vdd} {t3 + 0.2n} 0)
vd1 d1_src 0 pwl(0 0 {t1} 0 {t1 + 0.2n} {vdd} {t2} {vdd} {t2 + 0.2n} 0 {t3} 0 {t3 + 0.2n} {vdd})
vd2 d2_src 0 pwl(0 0 {t2} 0 {t2 + 0.2n} {vdd} {t3} {vdd} {t3 + 0.2n} 0)
vd3 d3_src 0 pwl(0 0 {t2} 0 {t2 + 0.2n} {vdd} {t3} {vdd} {t3 + 0.2n} 0)
vd4 d4_src 0 pwl(0 0 {t2} 0 {t2 + 0.2n} {vdd} {t3} {vdd} {t3 + 0.2n} 0)
vd5 d5_src 0 pwl(0 0 {t2} 0 {t2 + 0.2n} {vdd} {t3} {vdd} {t3 + 0.2n} 0)
vd6 d6_src 0 pwl(0 0 {t2} 0 {t2 + 0.2n} {vdd} {t3} {vdd} {t3 + 0.2n} 0)
vd7 d7_src 0 pwl(0 {vdd} {t1} {vdd} {t1 + 0.2n} 0 {t2} 0 {t2 + 0.2n} {vdd} {t3} {vdd} {t3 + 0.2n} 0)
rd0 d0_src d0 100
rd1 d1_src d1 100
rd2 d2_src d2 100
rd3 d3_src d3 100
rd4 d4_src d4 100
rd5 d5_src d5 100
rd6 d6_src d6 100
rd7 d7_src d7 100

vpd pd_src 0 0
rpd pd_src pd 100

* the run ends at the edge after the second slow hold
.tran 0.1n {stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(vout) v(xdut.ug) v(ready) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(vrefh) v(vrefl) v(pd)
alter rclk = 1e12
run
rusage trantime
wrdata chain.txt v(clk) v(vout) v(xdut.ug) v(ready) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(vrefh) v(vrefl) v(pd)
.endc
.end
