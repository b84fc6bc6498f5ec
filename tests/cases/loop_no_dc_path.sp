loop: OTA phase margin with the flip-around network held static, in hold and in unity gain
.include ../cells/ota.spice
.include ../cells/sdh_network.spice

* one copy of the loop, probed at the OTA output (voltage or current injection); every copy has its own
* source impedances, so an injection in one copy cannot reach another
.subckt loop_core x sa sab saeb ha hab sb sbb sbeb hb hbb ugs ugsb vx high low vinj=0 iinj=0
xota vcm inn x ibias pd high low ota
vi x vout dc 0 ac {vinj}
ii low x dc 0 ac {iinj}
xsdh vlad vcm inn vout vrefl pd sa sab saeb ha hab sb sbb sbeb hb hbb ugs ugsb high low sdh_network
xload vout low cap_cmim w=18.26u l=18.26u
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
* deliberately without the bench-only dc path
.ends

* hold: branch A holds, branch B samples
.subckt loop_hold x vx high low vinj=0 iinj=0
xcore x sa sab saeb ha hab sb sbb sbeb hb hbb ugs ugsb vx high low loop_core vinj={vinj} iinj={iinj}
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
.subckt loop_unity x vx high low vinj=0 iinj=0
xcore x sa sab saeb ha hab sb sbb sbeb hb hbb ugs ugsb vx high low loop_core vinj={vinj} iinj={iinj}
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

* hold at VOUT = 0.40, 0.55 and 0.80 V, unity gain at its own level
vx1 vx1 0 1.2
vx2 vx2 0 1.05
vx3 vx3 0 0.8
vx4 vx4 0 0.8
xv1 xv1 vx1 vdd 0 loop_hold vinj=1
xi1 xi1 vx1 vdd 0 loop_hold iinj=1
xv2 xv2 vx2 vdd 0 loop_hold vinj=1
xi2 xi2 vx2 vdd 0 loop_hold iinj=1
xv3 xv3 vx3 vdd 0 loop_hold vinj=1
xi3 xi3 vx3 vdd 0 loop_hold iinj=1
xv4 xv4 vx4 vdd 0 loop_unity vinj=1
xi4 xi4 vx4 vdd 0 loop_unity iinj=1

* The bootstrapped hold switch keeps its gate boosted only on the charge of its capacitor, which a DC
* operating point loses. In the bench only, a source across that capacitor in each holding branch stands
* for the charge by its DC voltage: 0.70 of the supply, the lowest boost_hold_min_v of sdh_static over
* the corners (ff_hot). These sources reach the capacitor by its hierarchical node names.
vboost_v1 xv1.xcore.xsdh.xha.top xv1.xcore.xsdh.xha.bot {0.70*vdd}
vboost_i1 xi1.xcore.xsdh.xha.top xi1.xcore.xsdh.xha.bot {0.70*vdd}
vboost_v2 xv2.xcore.xsdh.xha.top xv2.xcore.xsdh.xha.bot {0.70*vdd}
vboost_i2 xi2.xcore.xsdh.xha.top xi2.xcore.xsdh.xha.bot {0.70*vdd}
vboost_v3 xv3.xcore.xsdh.xha.top xv3.xcore.xsdh.xha.bot {0.70*vdd}
vboost_i3 xi3.xcore.xsdh.xha.top xi3.xcore.xsdh.xha.bot {0.70*vdd}

* the operating point at ss_cold needs more Newton iterations than the default, or it falls back to a
* transient one and lands on a different state at each call
.option itl1=1000

.control
set num_threads=1

* servo each hold copy's vx until VOUT sits at its level. VOUT = 2 INN - vx ideally, but INN leakage
* steepens the slope at ss_cold, so the step is halved.
set level1 = 0.40
set level2 = 0.55
set level3 = 0.80
repeat 12
  op
  let shift1 = v(xv1.xcore.vout) - $level1
  let shift2 = v(xv2.xcore.vout) - $level2
  let shift3 = v(xv3.xcore.vout) - $level3
  let next1 = @vx1[dc] + 0.5*shift1
  let next2 = @vx2[dc] + 0.5*shift2
  let next3 = @vx3[dc] + 0.5*shift3
  alter vx1 dc = $&next1
  alter vx2 dc = $&next2
  alter vx3 dc = $&next3
end

* operating point check: a loop bench with its OTA in the rails measures nothing
op
let vout_errors = vector(6)
let vout_errors[0] = abs(v(xv1.xcore.vout) - $level1)
let vout_errors[1] = abs(v(xv2.xcore.vout) - $level2)
let vout_errors[2] = abs(v(xv3.xcore.vout) - $level3)
let vout_errors[3] = abs(v(xi1.xcore.vout) - $level1)
let vout_errors[4] = abs(v(xi2.xcore.vout) - $level2)
let vout_errors[5] = abs(v(xi3.xcore.vout) - $level3)
let inn_errors = vector(4)
let inn_errors[0] = abs(v(xv1.xcore.inn) - 0.8)
let inn_errors[1] = abs(v(xv2.xcore.inn) - 0.8)
let inn_errors[2] = abs(v(xv3.xcore.inn) - 0.8)
let inn_errors[3] = abs(v(xv4.xcore.inn) - 0.8)
let worst_vout = vecmax(vout_errors)
let worst_inn = vecmax(inn_errors)
let op_vout_mv = 1e3*worst_vout
let op_inn_mv = 1e3*worst_inn
print op_vout_mv op_inn_mv
if worst_vout > 1e-3
  echo "Error: loop operating point: VOUT is off its level by more than 1 mV"
end
if worst_inn > 1e-3
  echo "Error: loop operating point: INN is off VCM by more than 1 mV"
end

ac dec 40 10k 10g

* loop gain by Tian's method at each level
let t1 = -1/(1 - 1/(2*(i(v.xv1.xcore.vi)*v(xi1) - v(xv1)*i(v.xi1.xcore.vi)) + v(xv1) + i(v.xi1.xcore.vi)))
let t2 = -1/(1 - 1/(2*(i(v.xv2.xcore.vi)*v(xi2) - v(xv2)*i(v.xi2.xcore.vi)) + v(xv2) + i(v.xi2.xcore.vi)))
let t3 = -1/(1 - 1/(2*(i(v.xv3.xcore.vi)*v(xi3) - v(xv3)*i(v.xi3.xcore.vi)) + v(xv3) + i(v.xi3.xcore.vi)))
let t4 = -1/(1 - 1/(2*(i(v.xv4.xcore.vi)*v(xi4) - v(xv4)*i(v.xi4.xcore.vi)) + v(xv4) + i(v.xi4.xcore.vi)))
let mag1 = db(t1)
let mag2 = db(t2)
let mag3 = db(t3)
let mag4 = db(t4)
let ph1 = 180 + 180/pi*cph(t1)
let ph2 = 180 + 180/pi*cph(t2)
let ph3 = 180 + 180/pi*cph(t3)
let ph4 = 180 + 180/pi*cph(t4)
meas ac ugf1 when mag1=0 fall=1
meas ac ugf2 when mag2=0 fall=1
meas ac ugf3 when mag3=0 fall=1
meas ac ugf4 when mag4=0 fall=1
meas ac pm1 find ph1 at=ugf1
meas ac pm2 find ph2 at=ugf2
meas ac pm3 find ph3 at=ugf3
meas ac pm4 find ph4 at=ugf4
let gains = vector(3)
let gains[0] = mag1[0]
let gains[1] = mag2[0]
let gains[2] = mag3[0]
let margins = vector(3)
let margins[0] = pm1
let margins[1] = pm2
let margins[2] = pm3
let crossings = vector(3)
let crossings[0] = ugf1
let crossings[1] = ugf2
let crossings[2] = ugf3
let loop_gain_db = vecmin(gains)
let pm_hold_deg = vecmin(margins)
let pm_unity_deg = pm4
let ugf_hold_mhz = 1e-6*vecmin(crossings)
let ugf_unity_mhz = 1e-6*ugf4
print loop_gain_db pm_hold_deg pm_unity_deg ugf_hold_mhz ugf_unity_mhz
.endc
.end
