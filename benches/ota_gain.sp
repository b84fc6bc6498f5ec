ota_gain: open-loop DC gain of the OTA over the output range, input offset and supply current
.include ../cells/ota.spice

* supplies, common mode and the bias current
vdd vdd 0 {vdd}
vbias bias_supply 0 {vdd}
ibias bias_supply ibias 20u
rbias bias_supply ibias 10meg
vcm vcm_src 0 0.8
rcm vcm_src inn 2
vinp inp_src 0 0.8
rinp inp_src inp 100
vpd pd_src 0 0
rpd pd_src pd 100

xota inp inn out ibias pd vdd 0 ota

* the 0.5 pF output load and Cy
xload out 0 cap_cmim w=18.26u l=18.26u
xcy out 0 cap_cmim w=11.55u l=11.55u

.control
set num_threads=1
save v(out) v(inp) v(inn) i(vdd) i(vbias)
set failed = 0

* coarse sweep, then a bracket around 0.4 and 0.8 V at the output
dc vinp 0.76 0.84 0.1m
let lo = 1e99
let hi = 1e99
meas dc lo when v(out)=0.38 rise=1
meas dc hi when v(out)=0.82 rise=1
if lo > 1e98
  echo "Error: the output never falls below 0.38 V"
  set failed = 1
  let lo = 0.76
end
if hi > 1e98
  echo "Error: the output never rises above 0.82 V"
  set failed = 1
  let hi = 0.84
end

* medium sweep over the bracket
let start = lo - 0.2m
let stop = hi + 0.2m
let step = (stop - start)/400
dc vinp $&start $&stop $&step
let lo = 1e99
let hi = 1e99
meas dc lo when v(out)=0.38 rise=1
meas dc hi when v(out)=0.82 rise=1
if lo > 1e98
  set failed = 1
  let lo = start
end
if hi > 1e98
  set failed = 1
  let hi = stop
end

* fine sweep: 2000 points across 0.38 to 0.82 V, whatever the gain
let margin = 0.05*(hi - lo)
let start = lo - margin
let stop = hi + margin
let step = (stop - start)/2000
dc vinp $&start $&stop $&step
let slope = deriv(v(out))
let total = -i(vdd) - i(vbias)
let differential = v(inp) - v(inn)

let g40 = 1e99
let g45 = 1e99
let g50 = 1e99
let g55 = 1e99
let g60 = 1e99
let g65 = 1e99
let g70 = 1e99
let g75 = 1e99
let g80 = 1e99
let vos = 1e99
let idd = 1e99
meas dc g40 find slope when v(out)=0.40 rise=1
meas dc g45 find slope when v(out)=0.45 rise=1
meas dc g50 find slope when v(out)=0.50 rise=1
meas dc g55 find slope when v(out)=0.55 rise=1
meas dc g60 find slope when v(out)=0.60 rise=1
meas dc g65 find slope when v(out)=0.65 rise=1
meas dc g70 find slope when v(out)=0.70 rise=1
meas dc g75 find slope when v(out)=0.75 rise=1
meas dc g80 find slope when v(out)=0.80 rise=1
meas dc vos find differential when v(out)=0.60 rise=1
meas dc idd find total when v(out)=0.60 rise=1
let found = vector(11)
let found[0] = g40
let found[1] = g45
let found[2] = g50
let found[3] = g55
let found[4] = g60
let found[5] = g65
let found[6] = g70
let found[7] = g75
let found[8] = g80
let found[9] = vos
let found[10] = idd
if vecmax(found) > 1e98
  echo "Error: a gain measure found no crossing"
  set failed = 1
end

if $failed = 0
  let gain_0v40_db = db(g40)
  let gain_0v45_db = db(g45)
  let gain_0v50_db = db(g50)
  let gain_0v55_db = db(g55)
  let gain_0v60_db = db(g60)
  let gain_0v65_db = db(g65)
  let gain_0v70_db = db(g70)
  let gain_0v75_db = db(g75)
  let gain_0v80_db = db(g80)
  let gains = vector(9)
  let gains[0] = gain_0v40_db
  let gains[1] = gain_0v45_db
  let gains[2] = gain_0v50_db
  let gains[3] = gain_0v55_db
  let gains[4] = gain_0v60_db
  let gains[5] = gain_0v65_db
  let gains[6] = gain_0v70_db
  let gains[7] = gain_0v75_db
  let gains[8] = gain_0v80_db
  let gain_min_db = vecmin(gains)
  let vos_mv = 1e3*vos
  let idd_ma = 1e3*idd
  print gain_0v40_db gain_0v45_db gain_0v50_db gain_0v55_db gain_0v60_db gain_0v65_db gain_0v70_db gain_0v75_db gain_0v80_db
  print gain_min_db vos_mv idd_ma
end
.endc
.end
