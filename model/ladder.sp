model block ladder: the ladder's level of each of the 256 codes at DC, with and without the reference routes
.include @HEADER@
.include ladder_cells.spice

xladder s0 s1 s2 s3 s4 s5 s6 s7 vrefh vrefl vlad vdd 0 r2r_dac_ladder

* supplies, and the references through the bench's 2 ohm and the drawn routes
vdd vdd 0 {vdd}
vrefh vrefh_src 0 0.8
rrefh vrefh_src vrefh_pin 2
rrouteh vrefh_pin vrefh @VREFH_ROUTE@
vrefl vrefl_src 0 0.4
rrefl vrefl_src vrefl_pin 2
rroutel vrefl_pin vrefl @VREFL_ROUTE@

* One DC point a code, in binary order. S is the inverse of the code bit. The leg gates draw no current at
* DC, so the drivers' on-resistance sets nothing and 100 ohm stands for it, as for every bench's pins.
vstep step 0 0
bs0 s0_src 0 v={vdd}*(1 - floor(v(step)/1+0.5/1) + 2*floor(v(step)/2+0.5/2))
bs1 s1_src 0 v={vdd}*(1 - floor(v(step)/2+0.5/2) + 2*floor(v(step)/4+0.5/4))
bs2 s2_src 0 v={vdd}*(1 - floor(v(step)/4+0.5/4) + 2*floor(v(step)/8+0.5/8))
bs3 s3_src 0 v={vdd}*(1 - floor(v(step)/8+0.5/8) + 2*floor(v(step)/16+0.5/16))
bs4 s4_src 0 v={vdd}*(1 - floor(v(step)/16+0.5/16) + 2*floor(v(step)/32+0.5/32))
bs5 s5_src 0 v={vdd}*(1 - floor(v(step)/32+0.5/32) + 2*floor(v(step)/64+0.5/64))
bs6 s6_src 0 v={vdd}*(1 - floor(v(step)/64+0.5/64) + 2*floor(v(step)/128+0.5/128))
bs7 s7_src 0 v={vdd}*(1 - floor(v(step)/128+0.5/128) + 2*floor(v(step)/256+0.5/256))
rs0 s0_src s0 100
rs1 s1_src s1 100
rs2 s2_src s2 100
rs3 s3_src s3 100
rs4 s4_src s4 100
rs5 s5_src s5 100
rs6 s6_src s6 100
rs7 s7_src s7 100

* Code 0 puts every ladder node at VREFL. Without this start, one mismatch sample at ss_cold found the
* first point only through ngspice's transient fallback, the rppd units' inner nodes singular.
.nodeset v(xladder.l0)=0.4 v(xladder.l1)=0.4 v(xladder.l2)=0.4 v(xladder.l3)=0.4 v(xladder.l4)=0.4
+ v(xladder.l5)=0.4 v(xladder.l6)=0.4 v(xladder.l7)=0.4 v(xladder.m0)=0.4 v(xladder.m1)=0.4
+ v(xladder.m2)=0.4 v(xladder.m3)=0.4 v(xladder.m4)=0.4 v(xladder.m5)=0.4 v(xladder.m6)=0.4
+ v(xladder.m7)=0.4 v(xladder.n0)=0.4 v(xladder.n1)=0.4 v(xladder.n2)=0.4 v(xladder.n3)=0.4
+ v(xladder.n4)=0.4 v(xladder.n5)=0.4 v(xladder.n6)=0.4 v(xladder.lt)=0.4 v(xladder.mt)=0.4 v(vlad)=0.4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(vlad) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7)

dc vstep 0 255 1
let count = length(v(vlad))
if count <> 256
  echo "Error: model ladder: $&count codes instead of 256"
  quit 1
end
wrdata ladder.txt v(vlad) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7)

* the same sweep with the routes shorted, which keeps the sample's mismatch draws
alter rrouteh = 1u
alter rroutel = 1u
dc vstep 0 255 1
let count = length(v(vlad))
if count <> 256
  echo "Error: model ladder without routes: $&count codes instead of 256"
  quit 1
end
wrdata ladder_no_routes.txt v(vlad) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7)
.endc
.end
