model block ladder: the ladder's level of each of the 256 codes at DC
.include @HEADER@
.include @NETLIST@

xdac d0 d1 d2 d3 d4 d5 d6 d7 pd vrefh vrefl vlad vdd 0 r2r_dac
xwvlad vlad 0 cparasitic c=6f

* supplies and references, as in the chain fixture
vdd vdd 0 {vdd}
vrefh vrefh_src 0 0.8
rrefh vrefh_src vrefh 2
vrefl vrefl_src 0 0.4
rrefl vrefl_src vrefl 2
vpd pd_src 0 0
rpd pd_src pd 100

* One DC point a code, bits at the rails through 100 ohm. Step n applies the Gray code n xor n/2, so one
* gate chain flips from each point to the next: at 27 C and below a flip converges only by gmin stepping,
* and the binary order flips about twice as many chains.
vstep step 0 0
bd0 d0_src 0 v={vdd}*((floor(v(step)/1+0.5/1) - 2*floor(v(step)/2+0.5/2)) + (floor(v(step)/2+0.5/2) - 2*floor(v(step)/4+0.5/4)) - 2*(floor(v(step)/1+0.5/1) - 2*floor(v(step)/2+0.5/2))*(floor(v(step)/2+0.5/2) - 2*floor(v(step)/4+0.5/4)))
bd1 d1_src 0 v={vdd}*((floor(v(step)/2+0.5/2) - 2*floor(v(step)/4+0.5/4)) + (floor(v(step)/4+0.5/4) - 2*floor(v(step)/8+0.5/8)) - 2*(floor(v(step)/2+0.5/2) - 2*floor(v(step)/4+0.5/4))*(floor(v(step)/4+0.5/4) - 2*floor(v(step)/8+0.5/8)))
bd2 d2_src 0 v={vdd}*((floor(v(step)/4+0.5/4) - 2*floor(v(step)/8+0.5/8)) + (floor(v(step)/8+0.5/8) - 2*floor(v(step)/16+0.5/16)) - 2*(floor(v(step)/4+0.5/4) - 2*floor(v(step)/8+0.5/8))*(floor(v(step)/8+0.5/8) - 2*floor(v(step)/16+0.5/16)))
bd3 d3_src 0 v={vdd}*((floor(v(step)/8+0.5/8) - 2*floor(v(step)/16+0.5/16)) + (floor(v(step)/16+0.5/16) - 2*floor(v(step)/32+0.5/32)) - 2*(floor(v(step)/8+0.5/8) - 2*floor(v(step)/16+0.5/16))*(floor(v(step)/16+0.5/16) - 2*floor(v(step)/32+0.5/32)))
bd4 d4_src 0 v={vdd}*((floor(v(step)/16+0.5/16) - 2*floor(v(step)/32+0.5/32)) + (floor(v(step)/32+0.5/32) - 2*floor(v(step)/64+0.5/64)) - 2*(floor(v(step)/16+0.5/16) - 2*floor(v(step)/32+0.5/32))*(floor(v(step)/32+0.5/32) - 2*floor(v(step)/64+0.5/64)))
bd5 d5_src 0 v={vdd}*((floor(v(step)/32+0.5/32) - 2*floor(v(step)/64+0.5/64)) + (floor(v(step)/64+0.5/64) - 2*floor(v(step)/128+0.5/128)) - 2*(floor(v(step)/32+0.5/32) - 2*floor(v(step)/64+0.5/64))*(floor(v(step)/64+0.5/64) - 2*floor(v(step)/128+0.5/128)))
bd6 d6_src 0 v={vdd}*((floor(v(step)/64+0.5/64) - 2*floor(v(step)/128+0.5/128)) + (floor(v(step)/128+0.5/128) - 2*floor(v(step)/256+0.5/256)) - 2*(floor(v(step)/64+0.5/64) - 2*floor(v(step)/128+0.5/128))*(floor(v(step)/128+0.5/128) - 2*floor(v(step)/256+0.5/256)))
bd7 d7_src 0 v={vdd}*((floor(v(step)/128+0.5/128) - 2*floor(v(step)/256+0.5/256)) + (floor(v(step)/256+0.5/256) - 2*floor(v(step)/512+0.5/512)) - 2*(floor(v(step)/128+0.5/128) - 2*floor(v(step)/256+0.5/256))*(floor(v(step)/256+0.5/256) - 2*floor(v(step)/512+0.5/512)))
rd0 d0_src d0 100
rd1 d1_src d1 100
rd2 d2_src d2 100
rd3 d3_src d3 100
rd4 d4_src d4 100
rd5 d5_src d5 100
rd6 d6_src d6 100
rd7 d7_src d7 100

* Code 0 puts every ladder node at VREFL. Without this start, one mismatch sample at ss_cold found the
* first point only through ngspice's transient fallback, the rppd units' inner nodes singular.
.nodeset v(xdac.l0)=0.4 v(xdac.l1)=0.4 v(xdac.l2)=0.4 v(xdac.l3)=0.4 v(xdac.l4)=0.4 v(xdac.l5)=0.4
+ v(xdac.l6)=0.4 v(xdac.l7)=0.4 v(xdac.m0)=0.4 v(xdac.m1)=0.4 v(xdac.m2)=0.4 v(xdac.m3)=0.4
+ v(xdac.m4)=0.4 v(xdac.m5)=0.4 v(xdac.m6)=0.4 v(xdac.m7)=0.4 v(xdac.n0)=0.4 v(xdac.n1)=0.4
+ v(xdac.n2)=0.4 v(xdac.n3)=0.4 v(xdac.n4)=0.4 v(xdac.n5)=0.4 v(xdac.n6)=0.4 v(xdac.lt)=0.4
+ v(xdac.mt)=0.4 v(vlad)=0.4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
dc vstep 0 255 1
let count = length(v(vlad))
if count <> 256
  echo "Error: model ladder: $&count codes instead of 256"
  quit 1
end
wrdata ladder.txt v(vlad) v(vrefl) v(vrefh) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.endc
.end
