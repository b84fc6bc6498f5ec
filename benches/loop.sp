loop: OTA phase margin with the flip-around network held static, in hold and in unity gain
.include ../cells/ota.spice
.include ../cells/sdh_network.spice

* bench side of one copy: references and ladder through their own source resistances, bias and PD
.subckt loop_sources vcm vrefl vlad pd ibias vout inn vx high low
vcm vcm_src low 0.8
rcm vcm_src vcm 2
vrefl vrefl_src low 0.4
rrefl vrefl_src vrefl 2
* the ladder seen by the sampling branch: mid-range through its own output resistance
vlad vlad_src low 0.6
rlad vlad_src vlad 3k
rpd low pd 100
ibias high ibias 20u
rbias high ibias 10meg
* bench-only dc path: INN midway between VOUT and vx. 10 Mohm, not more, because the INN switch gates leak
* about 0.2 nA; the pole near 20 kHz stays four decades below the crossing.
rfeedback vout inn 10meg
rset inn vx 10meg
.ends

* hold: branch A holds, branch B samples
.subckt hold_drive sa sab saeb ha hab sb sbb sbeb hb hbb ugs ugsb high low
rsa low sa 100
rsab high sab 100
rsaeb high saeb 100
rha high ha 100
rhab low hab 100
rsb high sb 100
rsbb low sbb 100
rsbeb low sbeb 100
rhb low hb 100
rhbb high hbb 100
rugs low ugs 100
rugsb high ugsb 100
.ends

* unity gain: both branches sample, unity-gain switch closed
.subckt unity_drive sa sab saeb ha hab sb sbb sbeb hb hbb ugs ugsb high low
rsa high sa 100
rsab low sab 100
rsaeb low saeb 100
rha low ha 100
rhab high hab 100
rsb high sb 100
rsbb low sbb 100
rsbeb low sbeb 100
rhb low hb 100
rhbb high hbb 100
rugs high ugs 100
rugsb low ugsb 100
.ends

vdd vdd 0 {vdd}

* Each copy is broken at the OTA output and probed there, with voltage injection (vi) and current
* injection (ii) run one after the other on the same operating point. The cells sit at the top level, so
* that the boost source below reaches the same capacitor in the schematic and in the extracted netlist.

* hold copy, servoed to each level in turn
xota_h vcm_h inn_h x_h ibias_h pd_h vdd 0 ota
vi_h x_h vout_h dc 0 ac 1
ii_h 0 x_h dc 0 ac 0
xsdh_h vlad_h vcm_h inn_h vout_h vrefl_h pd_h sa_h sab_h saeb_h ha_h hab_h sb_h sbb_h sbeb_h hb_h hbb_h
+ ugs_h ugsb_h vdd 0 sdh_network
xload_h vout_h 0 cap_cmim w=18.26u l=18.26u
xsources_h vcm_h vrefl_h vlad_h pd_h ibias_h vout_h inn_h vx_h vdd 0 loop_sources
xdrive_h sa_h sab_h saeb_h ha_h hab_h sb_h sbb_h sbeb_h hb_h hbb_h ugs_h ugsb_h vdd 0 hold_drive
vx_h vx_h 0 1.2

* unity-gain copy
xota_u vcm_u inn_u x_u ibias_u pd_u vdd 0 ota
vi_u x_u vout_u dc 0 ac 1
ii_u 0 x_u dc 0 ac 0
xsdh_u vlad_u vcm_u inn_u vout_u vrefl_u pd_u sa_u sab_u saeb_u ha_u hab_u sb_u sbb_u sbeb_u hb_u hbb_u
+ ugs_u ugsb_u vdd 0 sdh_network
xload_u vout_u 0 cap_cmim w=18.26u l=18.26u
xsources_u vcm_u vrefl_u vlad_u pd_u ibias_u vout_u inn_u vx_u vdd 0 loop_sources
xdrive_u sa_u sab_u saeb_u ha_u hab_u sb_u sbb_u sbeb_u hb_u hbb_u ugs_u ugsb_u vdd 0 unity_drive
vx_u vx_u 0 0.8

* The bootstrapped hold switch keeps its gate boosted only on the charge of its capacitor, which a DC
* operating point loses. In the bench only, a source across that capacitor of the holding branch stands
* for the charge by its DC voltage: 0.70 of the supply, the lowest boost_hold_min_v of sdh_static over
* the corners (ff_hot).
vboost xsdh_h.xha.top xsdh_h.xha.bot {0.70*vdd}

* The plain Newton attempt of the operating point failed at every corner and took most of its time, so
* it is skipped for gmin stepping. itl1 still bounds the last solve of the stepping.
.option noopiter itl1=1000

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

set worst_vout = 0
set worst_inn = 0
set loop_gain_db = 1e99
set pm_hold_deg = 1e99
set ugf_hold = 1e99
set pm_unity_deg = 0
set ugf_unity = 0
set unity_done = 0

foreach level 0.40 0.55 0.80

  * vx for the level from a sweep, whose points after the first converge from their neighbours.
  * VOUT = 2 INN - vx ideally, so the level lies well inside 50 mV of that vx.
  let low = 1.55 - $level
  let high = 1.65 - $level
  dc vx_h $&low $&high 1m
  let vx_level = 1e99
  meas dc vx_level when v(vout_h)=$level
  if vx_level > 1e98
    echo "Error: loop operating point: VOUT does not reach its level in the sweep of vx"
    let vx_level = 1.6 - $level
  end
  alter vx_h dc = $&vx_level

  * operating point check: a loop bench with its OTA in the rails measures nothing
  op
  let vout_error = abs(v(vout_h) - $level)
  let inn_error = abs(v(inn_h) - 0.8)
  let unity_inn_error = abs(v(inn_u) - 0.8)
  if vout_error > $worst_vout
    set worst_vout = "$&vout_error"
  end
  if inn_error > $worst_inn
    set worst_inn = "$&inn_error"
  end
  if unity_inn_error > $worst_inn
    set worst_inn = "$&unity_inn_error"
  end

  * Tian's method: voltage injection, then current injection on the same operating point. The other
  * plots are dropped first, so that the two runs are ac1 and ac2.
  destroy all
  alter vi_h acmag = 1
  alter vi_u acmag = 1
  alter ii_h acmag = 0
  alter ii_u acmag = 0
  ac dec 40 10k 10g
  alter vi_h acmag = 0
  alter vi_u acmag = 0
  alter ii_h acmag = 1
  alter ii_u acmag = 1
  ac dec 40 10k 10g
  strcmp other $curplot ac2
  if $other <> 0
    echo "Error: the current-injection run is not plot ac2"
  end
  let th = -1/(1 - 1/(2*(ac1.i(vi_h)*v(x_h) - ac1.v(x_h)*i(vi_h)) + ac1.v(x_h) + i(vi_h)))
  let tu = -1/(1 - 1/(2*(ac1.i(vi_u)*v(x_u) - ac1.v(x_u)*i(vi_u)) + ac1.v(x_u) + i(vi_u)))
  let magh = db(th)
  let magu = db(tu)
  let phh = 180 + 180/pi*cph(th)
  let phu = 180 + 180/pi*cph(tu)
  wrdata loop_ac_{$level}.txt magh phh
  let ugfh = 1e99
  meas ac ugfh when magh=0 fall=1
  if ugfh > 1e98
    echo "Error: the hold loop gain never crosses 0 dB"
    let ugfh = 1e9
  end
  meas ac pmh find phh at=ugfh
  let gain = magh[0]
  if gain < $loop_gain_db
    set loop_gain_db = "$&gain"
  end
  if pmh < $pm_hold_deg
    set pm_hold_deg = "$&pmh"
  end
  if ugfh < $ugf_hold
    set ugf_hold = "$&ugfh"
  end
  if $unity_done = 0
    let ugfu = 1e99
    meas ac ugfu when magu=0 fall=1
    if ugfu > 1e98
      echo "Error: the unity-gain loop gain never crosses 0 dB"
      let ugfu = 1e9
    end
    meas ac pmu find phu at=ugfu
    set pm_unity_deg = "$&pmu"
    set ugf_unity = "$&ugfu"
    set unity_done = 1
  end
end

let op_vout_mv = 1e3*$worst_vout
let op_inn_mv = 1e3*$worst_inn
print op_vout_mv op_inn_mv
if $worst_vout > 1e-3
  echo "Error: loop operating point: VOUT is off its level by more than 1 mV"
end
if $worst_inn > 1e-3
  echo "Error: loop operating point: INN is off VCM by more than 1 mV"
end

let loop_gain_db = $loop_gain_db
let pm_hold_deg = $pm_hold_deg
let pm_unity_deg = $pm_unity_deg
let ugf_hold_mhz = 1e-6*$ugf_hold
let ugf_unity_mhz = 1e-6*$ugf_unity
print loop_gain_db pm_hold_deg pm_unity_deg ugf_hold_mhz ugf_unity_mhz
.endc
.end
