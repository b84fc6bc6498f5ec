r2r_dc: ladder levels of all 256 codes, switch resistance of each leg in place
.include ../cells/r2r_dac.spice

* supplies and references
vdd vdd 0 {vdd}
vrefh vrefh_src 0 0.8
rrefh vrefh_src vrefh 2
vrefl vrefl_src 0 0.4
rrefl vrefl_src vrefl 2

* code pattern, one DC point a code, bits at the rails through 100 ohm
vcode code 0 0
bd0 d0_src 0 v={vdd}*(floor(v(code)/1+0.5/1) - 2*floor(v(code)/2+0.5/2))
bd1 d1_src 0 v={vdd}*(floor(v(code)/2+0.5/2) - 2*floor(v(code)/4+0.5/4))
bd2 d2_src 0 v={vdd}*(floor(v(code)/4+0.5/4) - 2*floor(v(code)/8+0.5/8))
bd3 d3_src 0 v={vdd}*(floor(v(code)/8+0.5/8) - 2*floor(v(code)/16+0.5/16))
bd4 d4_src 0 v={vdd}*(floor(v(code)/16+0.5/16) - 2*floor(v(code)/32+0.5/32))
bd5 d5_src 0 v={vdd}*(floor(v(code)/32+0.5/32) - 2*floor(v(code)/64+0.5/64))
bd6 d6_src 0 v={vdd}*(floor(v(code)/64+0.5/64) - 2*floor(v(code)/128+0.5/128))
bd7 d7_src 0 v={vdd}*(floor(v(code)/128+0.5/128) - 2*floor(v(code)/256+0.5/256))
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
save v(vlad) v(vrefl) v(vrefh) v(vdd)
+ v(xdut.l0) v(xdut.l1) v(xdut.l2) v(xdut.l3) v(xdut.l4) v(xdut.l5) v(xdut.l6) v(xdut.l7)
+ @n.xdut.xleg0.xmn.nsg13_lv_nmos[ids] @n.xdut.xleg0.xmp.nsg13_lv_pmos[ids]
+ @n.xdut.xleg1.xmn.nsg13_lv_nmos[ids] @n.xdut.xleg1.xmp.nsg13_lv_pmos[ids]
+ @n.xdut.xleg2.xmn.nsg13_lv_nmos[ids] @n.xdut.xleg2.xmp.nsg13_lv_pmos[ids]
+ @n.xdut.xleg3.xmn.nsg13_lv_nmos[ids] @n.xdut.xleg3.xmp.nsg13_lv_pmos[ids]
+ @n.xdut.xleg4.xmn.nsg13_lv_nmos[ids] @n.xdut.xleg4.xmp.nsg13_lv_pmos[ids]
+ @n.xdut.xleg5.xmn.nsg13_lv_nmos[ids] @n.xdut.xleg5.xmp.nsg13_lv_pmos[ids]
+ @n.xdut.xleg6.xmn.nsg13_lv_nmos[ids] @n.xdut.xleg6.xmp.nsg13_lv_pmos[ids]
+ @n.xdut.xleg7.xmn.nsg13_lv_nmos[ids] @n.xdut.xleg7.xmp.nsg13_lv_pmos[ids]
dc vcode 0 255 1

* levels and linearity, end-point fit
let count = length(v(vlad))
if count <> 256
  echo "Error: r2r_dc: $&count codes instead of 256"
  quit 1
end
let codes = vector(256)
let level = v(vlad)
let lsb = (level[255] - level[0]) / 255
let inl = abs(level - level[0] - lsb * codes) / lsb
let dnl = abs((level[1,255] - level[0,254]) / lsb - 1)
let error = abs(level - 0.4 - codes * 0.4 / 256)
let inl_sw_lsb = vecmax(inl)
let dnl_lsb = vecmax(dnl)
let vlad_err_mv = 1e3 * vecmax(error)
let lsb_uv = 1e6 * lsb

* switch resistance in place, NMOS at code 255 - 2^k, PMOS at code 2^k
let rn = vector(8) * 0 - 1
let rp = vector(8) * 0 - 1
let bit = 0
while bit < 8
  unlet idn idp leg
  let low = 255 - 2^bit
  let high = 2^bit
  let idn = @n.xdut.xleg{$&bit}.xmn.nsg13_lv_nmos[ids]
  let idp = @n.xdut.xleg{$&bit}.xmp.nsg13_lv_pmos[ids]
  let leg = v(xdut.l{$&bit})
  let rn[bit] = (leg[low] - v(vrefl)[low]) / idn[low]
  let rp[bit] = (v(vrefh)[high] - leg[high]) / abs(idp[high])
  let bit = bit + 1
end
if vecmin(rn) <= 0 or vecmin(rp) <= 0 or vecmax(rn) > 1e4 or vecmax(rp) > 1e4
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
let supply = v(vdd)[0]
alter vcode dc = 255
alter vpd dc = $&supply
op
let pd_err_mv = 1e3 * abs(v(vlad) - v(vrefl))

print pd_err_mv
.endc
.end
