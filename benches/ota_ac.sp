ota_ac: OTA loop gain in the hold and unity-gain configurations, power-down current and bias restart
.include ../cells/ota.spice

* hold: C flipped from VOUT to INN through a transmission gate and a pmos switch, with Cx and the
* input parasitics on INN and 0.5 pF and Cy on VOUT. The loop is broken at the OTA's inverting input.
.subckt ota_ac_hold fb vx vcm_src high_src pd_src vdd vss vinj=0 iinj=0
xota vcm inn out ibias pd vdd vss ota
rcm vcm_src vcm 2
ron high_src on 100
roff vss off 100
rpd pd_src pd 100
vi fb inn dc 0 ac {vinj}
ii vss fb dc 0 ac {iinj}
ibias bias_supply ibias 20u
rbias bias_supply ibias 10meg
vbias bias_supply vss {vdd}
xtgn out on plate vss sg13_lv_nmos w=30u l=0.5u ng=6 as=3.6p ad=2.28p ps=29.52u pd=17.52u
xtgp out off plate vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=3.72p ad=3.04p ps=41.44u pd=33.52u
xc plate amp cap_cmim w=18.26u l=18.26u
xsw amp off fb vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=3.72p ad=3.04p ps=41.44u pd=33.52u
xcx fb vss cap_cmim w=8.16u l=8.16u
xcp fb vss cap_cmim w=3.65u l=3.65u
xcy out vss cap_cmim w=11.55u l=11.55u
xload out vss cap_cmim w=18.26u l=18.26u
* bench-only dc path, its pole near 20 kHz, four decades below the crossing. With 1 TOhm the
* solver's current tolerance at INN (1 pA) alone moves VOUT by tenths of a volt.
rfeedback out fb 10meg
rset fb vx 10meg
.ends

* unity gain: VOUT to INN through the same transmission gate, no flip-around capacitor
.subckt ota_ac_unity fb vcm_src high_src pd_src vdd vss vinj=0 iinj=0
xota vcm inn out ibias pd vdd vss ota
rcm vcm_src vcm 2
ron high_src on 100
roff vss off 100
rpd pd_src pd 100
vi fb inn dc 0 ac {vinj}
ii vss fb dc 0 ac {iinj}
ibias bias_supply ibias 20u
rbias bias_supply ibias 10meg
vbias bias_supply vss {vdd}
xtgn out on fb vss sg13_lv_nmos w=30u l=0.5u ng=6 as=3.6p ad=2.28p ps=29.52u pd=17.52u
xtgp out off fb vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=3.72p ad=3.04p ps=41.44u pd=33.52u
xcx fb vss cap_cmim w=8.16u l=8.16u
xcp fb vss cap_cmim w=3.65u l=3.65u
xcy out vss cap_cmim w=11.55u l=11.55u
xload out vss cap_cmim w=18.26u l=18.26u
.ends

vdd vdd 0 {vdd}
* each copy has its own source resistors: the current-injection copy carries volts of ac, which
* would reach the others through shared gate and reference nets
vcm vcm_src 0 0.8
vhigh high_src 0 {vdd}
vpd pd_src 0 0

vx vx 0 1.0
xhv hv vx vcm_src high_src pd_src vdd 0 ota_ac_hold vinj=1
xhi hi vx vcm_src high_src pd_src vdd 0 ota_ac_hold iinj=1
xuv uv vcm_src high_src pd_src vdd 0 ota_ac_unity vinj=1
xui ui vcm_src high_src pd_src vdd 0 ota_ac_unity iinj=1

* power-down copy on its own supply, powered down from 5 ns to 100 ns. In power-down every node of
* xpd.xota except VDD, VSS, PD, PDB, IBIAS and VBP is held only by leakage, so an operating point taken
* in power-down is nearly singular and at ss_cold ngspice found it only by its transient fallback. PD
* therefore rises after the operating point, and the floating nodes start from their powered levels. With
* PD held from t = 0 instead, restart_ns read 3.4 to 5.3 ns longer at the four corners, far inside its
* 400 ns, and ipd_ua (not a row here) read the leakage alone rather than the decay of those nodes.
vddp vddp 0 {vdd}
vpdp pdp_src 0 pwl(0 0 5n 0 5.2n {vdd} 100n {vdd} 100.2n 0)
xpd pdx vcm_src high_src pdp_src vddp 0 ota_ac_unity

.control
set num_threads=1
set failed = 0

* set vx so that VOUT of the hold copies sits at 0.6 V: bracket, then false position, VOUT being
* monotonic in vx. The gate current of the switch on INN moves vx away from 1 V.
set level = 0.6
set xa = 1
alter vx dc = $xa
op
let f = v(xhv.out) - $level
set fa = "$&f"
set direction = 1
if $fa < 0
  set direction = -1
end
set stride = 1
set xb = $xa
set fb = $fa
set bracketed = 0
repeat 16
  if $bracketed = 0
    let x = $xa + $direction*$stride
    set xb = "$&x"
    alter vx dc = $xb
    op
    let f = v(xhv.out) - $level
    set fb = "$&f"
    if $fa*$fb <= 0
      set bracketed = 1
    else
      set xa = $xb
      set fa = $fb
      let x = 2*$stride
      set stride = "$&x"
    end
  end
end
set settled = 0
repeat 20
  if $settled = 0
    let x = $xb - $fb*($xb - $xa)/($fb - $fa)
    set xc = "$&x"
    alter vx dc = $xc
    op
    let f = v(xhv.out) - $level
    set fc = "$&f"
    if abs($fc) < 20u
      set settled = 1
    end
    if $fc*$fb < 0
      set xa = $xb
      set fa = $fb
    else
      let x = 0.5*$fa
      set fa = "$&x"
    end
    set xb = $xc
    set fb = $fc
  end
end

* operating point check
op
let errors = vector(2)
let errors[0] = abs(v(xhv.out) - $level)
let errors[1] = abs(v(xhi.out) - $level)
let op_vout_mv = 1e3*vecmax(errors)
let errors[0] = abs(v(xhv.inn) - v(xhv.vcm))
let errors[1] = abs(v(xuv.inn) - v(xuv.vcm))
let op_inn_mv = 1e3*vecmax(errors)
print op_vout_mv op_inn_mv
if op_vout_mv > 1
  echo "Error: hold operating point: VOUT is off 0.6 V by more than 1 mV"
  set failed = 1
end
if op_inn_mv > 1
  echo "Error: operating point: INN is off VCM by more than 1 mV"
  set failed = 1
end

* loop gain by Tian's method
ac dec 40 10k 10g
let th = -1/(1 - 1/(2*(i(v.xhv.vi)*v(hi) - v(hv)*i(v.xhi.vi)) + v(hv) + i(v.xhi.vi)))
let tu = -1/(1 - 1/(2*(i(v.xuv.vi)*v(ui) - v(uv)*i(v.xui.vi)) + v(uv) + i(v.xui.vi)))
let magh = db(th)
let magu = db(tu)
let phh = 180 + 180/pi*cph(th)
let phu = 180 + 180/pi*cph(tu)
let ugfh = 1e99
let ugfu = 1e99
meas ac ugfh when magh=0 fall=1
meas ac ugfu when magu=0 fall=1
if ugfh > 1e98
  echo "Error: the hold loop gain never crosses 0 dB"
  set failed = 1
  let ugfh = 1e9
end
if ugfu > 1e98
  echo "Error: the unity-gain loop gain never crosses 0 dB"
  set failed = 1
  let ugfu = 1e9
end
meas ac pmh find phh at=ugfh
meas ac pmu find phu at=ugfu
if $failed = 0
  let ugf_mhz = 1e-6*ugfh
  let ugf_unity_mhz = 1e-6*ugfu
  let pm_hold_deg = pmh
  let pm_unity_deg = pmu
  print ugf_mhz ugf_unity_mhz pm_hold_deg pm_unity_deg
end

* power-down current and bias restart
tran 0.2n 300n
let ipd = -i(vddp)
meas tran ipd_avg avg ipd from=50n to=100n
meas tran vbias_avg avg v(xpd.ibias) from=50n to=100n
meas tran ion avg ipd from=280n to=300n
let band = abs(ipd - ion) - 0.02*ion
let restart = 1e99
meas tran restart when band=0 fall=last
if restart > 1e98
  echo "Error: the bias never settles after power-down"
  set failed = 1
end
if $failed = 0
  let ipd_ua = 1e6*ipd_avg
  let vbias_pd_mv = 1e3*vbias_avg
  let restart_ns = 1e9*(restart - 100.2n)
  print ipd_ua vbias_pd_mv restart_ns
end
.endc
.end
