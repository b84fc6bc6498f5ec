r2r_dc: ladder levels of all 256 codes, switch resistance of each leg in place
.include ../cells/r2r_dac.spice

* supplies and references
vdd vdd 0 {vdd}
vrefh vrefh_src 0 0.8
rrefh vrefh_src vrefh 2
vrefl vrefl_src 0 0.4
rrefl vrefl_src vrefl 2

* One DC point a code, bits at the rails through 100 ohm. Step n applies the Gray code n xor n/2, so that
* one gate chain flips from each point to the next: a flip converges only by gmin stepping at 27 C and
* below, and the binary order flips about twice as many chains.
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
vpd pd_src 0 0
rpd pd_src pd 100

xdut d0 d1 d2 d3 d4 d5 d6 d7 pd vrefh vrefl vlad vdd 0 r2r_dac

.control
set num_threads=1
save v(vlad) v(vrefl) v(vrefh) v(vdd) i(vrefh) i(vrefl)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(xdut.xladder.l0) v(xdut.xladder.l1) v(xdut.xladder.l2) v(xdut.xladder.l3)
+ v(xdut.xladder.l4) v(xdut.xladder.l5) v(xdut.xladder.l6) v(xdut.xladder.l7) v(xdut.xladder.lt)
+ v(xdut.xladder.n0) v(xdut.xladder.n1) v(xdut.xladder.n2) v(xdut.xladder.n3)
+ v(xdut.xladder.n4) v(xdut.xladder.n5) v(xdut.xladder.n6)
dc vstep 0 255 1

* code of each point from the applied bits
let count = length(v(vlad))
if count <> 256
  echo "Error: r2r_dc: $&count codes instead of 256"
  quit 1
end
let supply = v(vdd)[0]
let codes = vector(256) * 0
let bit = 0
while bit < 8
  let codes = codes + 2^bit * (v(d{$&bit}) gt supply / 2)
  let bit = bit + 1
end
let sorted = codes * 0 - 1
let level = codes * 0
let index = 0
while index < 256
  let code = codes[index]
  let sorted[code] = code
  let level[code] = v(vlad)[index]
  let index = index + 1
end
if vecmin(sorted - vector(256)) <> 0 or vecmax(sorted - vector(256)) <> 0
  echo "Error: r2r_dc: the points do not hold every code once"
  quit 1
end

* levels and linearity, end-point fit
let ramp = vector(256)
let lsb = (level[255] - level[0]) / 255
let inl = abs(level - level[0] - lsb * ramp) / lsb
let dnl = abs((level[1,255] - level[0,254]) / lsb - 1)
let error = abs(level - 0.4 - ramp * 0.4 / 256)
let inl_sw_lsb = vecmax(inl)
let dnl_lsb = vecmax(dnl)
let vlad_err_mv = 1e3 * vecmax(error)
let lsb_uv = 1e6 * lsb

* Switch resistance from node voltages and reference currents, so that no device name is needed.
* PMOS of leg k at code 2^k, the only leg on VREFH: all of VREFH's current. NMOS at code 255 - 2^k,
* where VREFL carries leg k and the termination leg: the termination's share follows from its own
* resistors, whose resistance is found at code 255, where it is the only leg on VREFL.
let at_top = mean((codes eq 255) * 256 * i(vrefl))
let drop_top = mean((codes eq 255) * 256 * (v(xdut.xladder.n0) - v(xdut.xladder.lt)))
let r_term = drop_top / at_top
let rn = vector(8) * 0 - 1
let rp = vector(8) * 0 - 1
let bit = 0
while bit < 8
  let low = 255 - 2^bit
  let high = 2^bit
  let mask_low = (codes eq low) * 256
  let mask_high = (codes eq high) * 256
  let leg_low = mean(mask_low * v(xdut.xladder.l{$&bit}))
  let leg_high = mean(mask_high * v(xdut.xladder.l{$&bit}))
  let i_term = mean(mask_low * (v(xdut.xladder.n0) - v(xdut.xladder.lt))) / r_term
  let i_n = mean(mask_low * i(vrefl)) - i_term
  let i_p = -mean(mask_high * i(vrefh))
  let rn[bit] = (leg_low - mean(mask_low * v(vrefl))) / i_n
  let rp[bit] = (mean(mask_high * v(vrefh)) - leg_high) / i_p
  let bit = bit + 1
end
if vecmin(rn) <= 0 or vecmin(rp) <= 0 or vecmax(rn) > 1e4 or vecmax(rp) > 1e4 or r_term < 4e3 or r_term > 9e3
  echo "Error: r2r_dc: leg switch resistance out of range"
  quit 1
end
let rn_d7_ohm = rn[7]
let rp_d7_ohm = rp[7]
let drn_d7_ohm = abs(rn[7] - rp[7])
let rn_d6_ohm = rn[6]
let rp_d6_ohm = rp[6]
let drn_d6_ohm = abs(rn[6] - rp[6])
let rn_d5_ohm = rn[5]
let rp_d5_ohm = rp[5]
let drn_d5_ohm = abs(rn[5] - rp[5])
let rn_d4_ohm = rn[4]
let rp_d4_ohm = rp[4]
let drn_d4_ohm = abs(rn[4] - rp[4])
let rn_d3_ohm = rn[3]
let rp_d3_ohm = rp[3]
let drn_d3_ohm = abs(rn[3] - rp[3])
let rn_d2_ohm = rn[2]
let rp_d2_ohm = rp[2]
let drn_d2_ohm = abs(rn[2] - rp[2])
let rn_d1_ohm = rn[1]
let rp_d1_ohm = rp[1]
let drn_d1_ohm = abs(rn[1] - rp[1])
let rn_d0_ohm = rn[0]
let rp_d0_ohm = rp[0]
let drn_d0_ohm = abs(rn[0] - rp[0])
print inl_sw_lsb dnl_lsb vlad_err_mv lsb_uv
print rn_d7_ohm rp_d7_ohm drn_d7_ohm
print rn_d6_ohm rp_d6_ohm drn_d6_ohm
print rn_d5_ohm rp_d5_ohm drn_d5_ohm
print rn_d4_ohm rp_d4_ohm drn_d4_ohm
print rn_d3_ohm rp_d3_ohm drn_d3_ohm
print rn_d2_ohm rp_d2_ohm drn_d2_ohm
print rn_d1_ohm rp_d1_ohm drn_d1_ohm
print rn_d0_ohm rp_d0_ohm drn_d0_ohm

* power-down holds every leg on VREFL
alter vstep dc = 170
alter vpd dc = $&supply
op
let pd_err_mv = 1e3 * abs(v(vlad) - v(vrefl))

print pd_err_mv
.endc
.end
