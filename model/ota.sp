model block ota: open-loop transfer, gain and input-referred noise at DC, INN at VCM
.include @HEADER@
.include @NETLIST@

* the OTA comes first in this deck and in buffer.sp, so both draw the same mismatch for it
xota inp inn out ibias pd vdd 0 ota

* its load in the hold: the 0.5 pF output load and Cy
xload out 0 cap_cmim w=18.26u l=18.26u
xcy out 0 cap_cmim w=11.55u l=11.55u
xwout out 0 cparasitic c=8f

* supplies, common mode and the bias current
vdd vdd 0 {vdd}
vbias bias_supply 0 {vdd}
ibias bias_supply ibias 20u
rbias bias_supply ibias 10meg
vinn inn_src 0 dc 0.8 ac 1
rinn inn_src inn 2
vinp inp_src 0 dc 0.8
rinp inp_src inp 2
vpd pd_src 0 0
rpd pd_src pd 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* The output crosses 0.38 to 0.82 V within a fraction of a millivolt at the input. A coarse sweep finds
* that span to within a step, a finer one brackets it, and 250 points then cover it with 5 % to spare.
dc vinp 0.785 0.815 1m
let lo = 1e99
let hi = 1e99
meas dc lo when v(out)=0.38 rise=1
meas dc hi when v(out)=0.82 rise=1
if lo > 1e98 or hi > 1e98
  echo "Error: model ota: the output does not cross 0.38 to 0.82 V"
  quit 1
end
let start = lo - 1m
let stop = hi + 1m
dc vinp $&start $&stop 40u
let lo = 1e99
let hi = 1e99
meas dc lo when v(out)=0.38 rise=1
meas dc hi when v(out)=0.82 rise=1
if lo > 1e98 or hi > 1e98
  echo "Error: model ota: the finer sweep misses 0.38 to 0.82 V"
  quit 1
end
let margin = 0.05*(hi - lo)
let start = lo - margin
let stop = hi + margin
let step = (stop - start)/250
dc vinp $&start $&stop $&step
wrdata ota.txt v(inp) v(inn) v(out)
let mid = 1e99
meas dc mid when v(out)=0.6 rise=1
if mid > 1e98
  echo "Error: model ota: the output does not cross 0.6 V"
  quit 1
end

* open-loop gain from INN and input-referred noise at an output of 0.6 V
alter vinp dc = $&mid
ac dec 20 1k 10g
wrdata ota_ac.txt v(out)
noise v(out) vinn dec 20 1k 10g
setplot previous
wrdata ota_noise.txt inoise_spectrum
.endc
.end
