ota_step: hold step response of the OTA in the flip-around configuration, with the load of bootstrapped hold switches
.include ../cells/ota.spice

* supplies, common mode, bias and power-down
vdd vdd 0 {vdd}
vbias bias_supply 0 {vdd}
ibias bias_supply ibias 20u
rbias bias_supply ibias 10meg
vcm vcm_src 0 0.8
rcm vcm_src vcm 2
vpd pd_src 0 0
rpd pd_src pd 100

xota vcm inn out ibias pd vdd 0 ota

* holding branch: C of four 112.5 fF units between a bootstrapped NMOS from VOUT and a PMOS switch to INN.
* The bootstrap capacitor is stood for by its DC voltage from plate to gate. The step source sits in series
* with C, so each of its steps is the charge difference between the branch that ends and the one that starts.
xhn out gate plate 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
vboot gate plate dc {0.85*vdd}
xc1 plate top cap_cmim w=8.66u l=8.66u
xc2 plate top cap_cmim w=8.66u l=8.66u
xc3 plate top cap_cmim w=8.66u l=8.66u
xc4 plate top cap_cmim w=8.66u l=8.66u
vstep top amp pwl(0 0 50n 0 50.2n -0.4 75n -0.4 75.2n 0 100n 0 100.2n -0.325 125n -0.325 125.2n -0.225
+ 150n -0.225 150.2n -0.4 175n -0.4 175.2n 0 375n 0 375.2n -0.4 575n -0.4)
xmi amp low inn vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
rlow low 0 100

* sampling branch: its hold switches are off and load VOUT and INN with their junctions
xhno out 0 plateo 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmio ampo high inn vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
rhigh vdd high 100
vlad lad_src 0 0.6
rlad lad_src plateo 3k
xco1 plateo ampo cap_cmim w=8.66u l=8.66u
xco2 plateo ampo cap_cmim w=8.66u l=8.66u
xco3 plateo ampo cap_cmim w=8.66u l=8.66u
xco4 plateo ampo cap_cmim w=8.66u l=8.66u
rcmo vcm ampo 200

* Cx and Cy with N held at VSS, the input parasitics and the 0.5 pF load
xcx inn n cap_cmim w=8.165u l=8.165u
xcy1 n out cap_cmim w=8.165u l=8.165u
xcy2 n out cap_cmim w=8.165u l=8.165u
xmn n vdd 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwinn inn 0 cparasitic c=8f
xwamp amp 0 cparasitic c=4f
xwplate plate 0 cparasitic c=12f
xwout out 0 cparasitic c=15f
xload out 0 cap_cmim w=18.26u l=18.26u

* unity-gain switch, closed for the operating point and opened at 20 ns, as after wake
vug ug_src 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
vugb ugb_src 0 pwl(0 0 20n 0 20.2n {vdd})
rug ug_src ug 100
rugb ugb_src ugb 100
xmun inn ug out 0 sg13_lv_nmos w=4u l=0.35u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmup inn ugb out vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

.option noopiter itl1=1000

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(out) v(inn) v(xota.gp) v(xota.gn) v(xota.f1) v(xota.f2) v(xota.s1) v(xota.s2)
tran 0.02n 575n
set failed = 0

* settle: 25 ns holds, judged from 10.3 ns after each step (a CLK edge closes the hold about 1.7 ns before
* the step of this bench) to 22.8 ns, against the level at 22.8 ns
let lsb = 0.4/256
let worst = 0
let longest = 0
foreach start 50.2n 75.2n 100.2n 125.2n 150.2n
  let t0 = $start + 10.3n
  let t1 = $start + 22.8n
  let level = 1e99
  let high = 1e99
  let low = 1e99
  meas tran level find v(out) at=$&t1
  meas tran high max v(out) from=$&t0 to=$&t1
  meas tran low min v(out) from=$&t0 to=$&t1
  if level > 1e98
    set failed = 1
  end
  let deviation = max(high - level, level - low)/lsb
  if deviation > worst
    let worst = deviation
  end
end

* slow tail: level at 22.8 ns against the level 190 ns after the step, on the two long holds
let tail = 0
foreach start 175.2n 375.2n
  let t1 = $start + 22.8n
  let t2 = $start + 190n
  let early = 1e99
  let final = 1e99
  meas tran early find v(out) at=$&t1
  meas tran final find v(out) at=$&t2
  if final > 1e98
    set failed = 1
  end
  let deviation = abs(early - final)/lsb
  if deviation > tail
    let tail = deviation
  end
  let band = abs(v(out) - final) - 0.5*lsb
  let crossing = 1e99
  meas tran crossing when band=0 fall=last from=$start to=$&t2
  let duration = crossing - $start
  if duration > longest
    let longest = duration
  end
end

if $failed = 0
  let settle_lsb = worst
  let tail_lsb = tail
  let settle_ns = 1e9*longest
  print settle_lsb tail_lsb settle_ns
else
  echo "Error: a settling measure found no value"
end
wrdata ota_step.txt v(out) v(inn) v(xota.gp) v(xota.gn) v(xota.f1) v(xota.f2) v(xota.s1) v(xota.s2)
.endc
.end
