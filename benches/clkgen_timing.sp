clkgen non-overlap timing into sdh_network

.include ../cells/clkgen.spice
.include ../cells/sdh_network.spice

vdd VDD 0 {vdd}
vss VSS 0 0

* clock 20 MHz, rising edges at 5 ns + k*50 ns
vclk CLKS 0 pulse(0 {vdd} 4.9n 0.2n 0.2n 24.8n 50n)
rclk CLKS CLK 100
* unity gain falls 0.3 ns after the edges at 55 ns and 305 ns, stays low through power-down as the
* sequencer holds it, and rises 0.3 ns after the edge at 255 ns
vug UGS_SRC 0 pwl(0 {vdd} 55.2n {vdd} 55.4n 0 255.2n 0 255.4n {vdd} 305.2n {vdd} 305.4n 0)
rug UGS_SRC UG 100
* power-down released 3 ns into phase 2, asserted 12 ns into phase 1 and released 10 ns into phase 2
vpd PDS 0 pwl(0 {vdd} 3n {vdd} 3.2n 0 167n 0 167.2n {vdd} 240n {vdd} 240.2n 0)
rpd PDS PD 100

x1 CLK UG PD SA SAB SAEB HA HAB SB SBB SBEB HB HBB UGS UGSB VDD VSS clkgen

* analog side on bench sources
vlads LADS 0 0.6
rlad LADS VLAD 3k
vcms VCMS 0 0.8
rcm VCMS VCM 2
vrefls REFS 0 0.4
rrefl REFS VREFL 2
vouts OUTS 0 0.6
rout OUTS VOUT 200
cload VOUT 0 0.5p
vinns INNS 0 0.8
rinn INNS INN 10k
x2 VLAD VCM INN VOUT VREFL PD SA SAB SAEB HA HAB SB SBB SBEB HB HBB UGS UGSB VDD VSS sdh_network

* At ss_cold the first Newton attempt at the operating point in power-down fails, and gmin and source
* stepping and the transient fallback fail after it; gmin stepping from the start finds it, as in the chain
* fixture.
.option noopiter itl1=1000

.control
set num_threads=1
save clk ug pd sa sab saeb ha hab sb sbb sbeb hb hbb ugs ugsb vdd x1.ckn x2.xha.g x2.la x2.xhb.g x2.lb
* the deck starts from the operating point in power-down, where the buffer is parked on driven nets
tran 0.01n 360n
let vsup = v(vdd)[0]
let half = vsup/2
let pmos_on = 0.3
let boost_a = v(x2.xha.g)-v(x2.la)
let boost_b = v(x2.xhb.g)-v(x2.lb)

set gap = 1000
set lead = 1000
set e2h = -1000
set e2e = -1000
set vcmlead = 1000

* A hold counts as closed once the gate of its INN switch is down to 0.3 V and the boosted gate of its
* VOUT switch stands half the supply above the plate. The VCM lead is taken from the VCM switch of the
* ending sample to the first other drive of the edge that crosses half the supply.

* clock rising: phase 2 group ends, phase 1 group begins
foreach te 105 155 355
  unlet tck e1 e2 e3 e4 e5 n1 n2 n3 n4 n5 h1 h2 tug
  let t0 = $te*1e-9 - 1e-9
  meas tran tck when v(clk)=$&half rise=1 from=$&t0
  meas tran e1 when v(sb)=$&half fall=1 from=$&tck
  meas tran e2 when v(sbb)=$&half rise=1 from=$&tck
  meas tran e3 when v(sbeb)=$&half rise=1 from=$&tck
  meas tran e4 when v(ha)=$&half fall=1 from=$&tck
  meas tran e5 when v(hab)=$&half rise=1 from=$&tck
  meas tran n1 when v(sa)=$&half rise=1 from=$&tck
  meas tran n2 when v(sab)=$&half fall=1 from=$&tck
  meas tran n3 when v(saeb)=$&half fall=1 from=$&tck
  meas tran n4 when v(hb)=$&half rise=1 from=$&tck
  meas tran n5 when v(hbb)=$&half fall=1 from=$&tck
  meas tran h1 when v(hbb)=$&pmos_on fall=1 from=$&tck
  meas tran h2 when boost_b=$&half rise=1 from=$&tck
  let tlast = max(max(max(e1,e2),max(e3,e4)),e5)
  let tfirst = min(min(min(n1,n2),min(n3,n4)),n5)
  let g = (tfirst-tlast)*1e9
  let l = (min(e1,e2)-e3)*1e9
  let eh = (max(max(h1,n4),h2)-tck)*1e9
  let ee = (e3-tck)*1e9
  let tother = min(min(min(e1,e2),min(e4,e5)),tfirst)
  let vl = (tother-e3)*1e9
  if vl < $vcmlead
    set vcmlead = $&vl
  end
  if g < $gap
    set gap = $&g
  end
  if l < $lead
    set lead = $&l
  end
  if eh > $e2h
    set e2h = $&eh
  end
  if ee > $e2e
    set e2e = $&ee
  end
end

* clock falling: phase 1 group ends, phase 2 group begins
foreach te 80 130 330
  unlet tck e1 e2 e3 e4 e5 n1 n2 n3 n4 n5 h1 h2 tug
  let t0 = $te*1e-9 - 1e-9
  meas tran tck when v(clk)=$&half fall=1 from=$&t0
  meas tran e1 when v(sa)=$&half fall=1 from=$&tck
  meas tran e2 when v(sab)=$&half rise=1 from=$&tck
  meas tran e3 when v(saeb)=$&half rise=1 from=$&tck
  meas tran e4 when v(hb)=$&half fall=1 from=$&tck
  meas tran e5 when v(hbb)=$&half rise=1 from=$&tck
  meas tran n1 when v(sb)=$&half rise=1 from=$&tck
  meas tran n2 when v(sbb)=$&half fall=1 from=$&tck
  meas tran n3 when v(sbeb)=$&half fall=1 from=$&tck
  meas tran n4 when v(ha)=$&half rise=1 from=$&tck
  meas tran n5 when v(hab)=$&half fall=1 from=$&tck
  meas tran h1 when v(hab)=$&pmos_on fall=1 from=$&tck
  meas tran h2 when boost_a=$&half rise=1 from=$&tck
  let tlast = max(max(max(e1,e2),max(e3,e4)),e5)
  let tfirst = min(min(min(n1,n2),min(n3,n4)),n5)
  let g = (tfirst-tlast)*1e9
  let l = (min(e1,e2)-e3)*1e9
  let eh = (max(max(h1,n4),h2)-tck)*1e9
  let ee = (e3-tck)*1e9
  let tother = min(min(min(e1,e2),min(e4,e5)),tfirst)
  let vl = (tother-e3)*1e9
  if vl < $vcmlead
    set vcmlead = $&vl
  end
  if g < $gap
    set gap = $&g
  end
  if l < $lead
    set lead = $&l
  end
  if eh > $e2h
    set e2h = $&eh
  end
  if ee > $e2e
    set e2e = $&ee
  end
end

* unity gain released: the switch and the extra sample of branch B end before the hold of branch B
set uggap = 1000
foreach te 55 305
  unlet tug e1 e2 e3 e4 e5 n1 n2
  let t0 = $te*1e-9
  meas tran tug when v(ug)=$&half fall=1 from=$&t0
  meas tran e1 when v(ugs)=$&half fall=1 from=$&tug
  meas tran e2 when v(ugsb)=$&half rise=1 from=$&tug
  meas tran e3 when v(sb)=$&half fall=1 from=$&tug
  meas tran e4 when v(sbb)=$&half rise=1 from=$&tug
  meas tran e5 when v(sbeb)=$&half rise=1 from=$&tug
  meas tran n1 when v(hb)=$&half rise=1 from=$&tug
  meas tran n2 when v(hbb)=$&half fall=1 from=$&tug
  let tfirst = min(n1,n2)
  let ugd = (tfirst-max(e1,e2))*1e9
  let g = (tfirst-max(max(e3,e4),e5))*1e9
  let l = (min(e3,e4)-e5)*1e9
  if ugd < $uggap
    set uggap = $&ugd
  end
  if g < $gap
    set gap = $&g
  end
  if l < $lead
    set lead = $&l
  end
end

* power-down released 10 ns into phase 2 with unity gain low: the park ends as unity gain does, with
* the VCM switch, the sampling switch and the unity-gain switch of branch A open before its hold
* closes. Branch B goes on sampling, and a drive of branch B that opens and closes again on the way
* counts as a gap of zero.
unlet tpd e1 e2 e3 e4 e5 n1 n2
meas tran tpd when v(pd)=$&half fall=1 from=239n
meas tran e1 when v(ugs)=$&half fall=1 from=$&tpd
meas tran e2 when v(ugsb)=$&half rise=1 from=$&tpd
meas tran e3 when v(sa)=$&half fall=1 from=$&tpd
meas tran e4 when v(sab)=$&half rise=1 from=$&tpd
meas tran e5 when v(saeb)=$&half rise=1 from=$&tpd
meas tran n1 when v(ha)=$&half rise=1 from=$&tpd
meas tran n2 when v(hab)=$&half fall=1 from=$&tpd
meas tran sb_dip min v(sb) from=239n to=254n
meas tran sbb_rise max v(sbb) from=239n to=254n
meas tran sbeb_rise max v(sbeb) from=239n to=254n
meas tran hb_rise max v(hb) from=239n to=254n
let tfirst = min(n1,n2)
let park_gap_ns = (tfirst-max(max(max(e1,e2),max(e3,e4)),e5))*1e9
let l = (min(e3,e4)-e5)*1e9
let park_steady = (sb_dip gt half) * (sbb_rise lt half) * (sbeb_rise lt half) * (hb_rise lt half)
if park_steady < 1
  let park_gap_ns = 0
end
let g = park_gap_ns
if g < $gap
  set gap = $&g
end
if l < $lead
  set lead = $&l
end

* power-down: the buffer parked with both branches sampling, unity-gain switch closed, holds open,
* and the clock stopped at the first gate
meas tran on_min min v(sa) from=172n to=238n
meas tran on_min2 min v(sb) from=172n to=238n
meas tran on_min3 min v(ugs) from=172n to=238n
meas tran on_min4 min v(hab) from=172n to=238n
meas tran on_min5 min v(hbb) from=172n to=238n
meas tran ck_min min v(x1.ckn) from=172n to=238n
meas tran off_max max v(sab) from=172n to=238n
meas tran off_max2 max v(sbb) from=172n to=238n
meas tran off_max3 max v(saeb) from=172n to=238n
meas tran off_max4 max v(sbeb) from=172n to=238n
meas tran off_max5 max v(ha) from=172n to=238n
meas tran off_max6 max v(hb) from=172n to=238n
meas tran off_max7 max v(ugsb) from=172n to=238n
let high_worst = min(min(min(on_min,on_min2),min(on_min3,on_min4)),min(on_min5,ck_min))
let low_worst = max(max(max(off_max,off_max2),max(off_max3,off_max4)),max(max(off_max5,off_max6),off_max7))
let pd_ok = (high_worst gt 0.9*vsup) * (low_worst lt 0.1*vsup)

let gap_ns = $gap
let early_lead_ns = $lead
let edge_to_hold_ns = $e2h
let edge_to_early_ns = $e2e
let ug_gap_ns = $uggap
let vcm_lead_ns = $vcmlead
print gap_ns edge_to_hold_ns early_lead_ns vcm_lead_ns edge_to_early_ns ug_gap_ns park_gap_ns pd_ok
.endc
.end
