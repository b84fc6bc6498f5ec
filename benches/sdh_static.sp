sdh_network switch on-resistance and sampling time constant

.include ../cells/sdh_network.spice

vdd VDD 0 {vdd}
vss VSS 0 0
vpd PD 0 0
vrefl VREFL 0 0.4

* The bootstrapped switches hold their gate drive only in a transient, so the sweep is a slow ramp
* with 10 mV across the switches rather than a DC sweep.

* Gate drives at the rails. Both sampling branches are closed at t = 0, so the plates, the amplifier
* plates and N have a DC path in the operating point. They open at 0.5 ns, which leaves each bootstrap
* capacitor time to charge from the rail before its switch closes again.
* branch A closed 15 to 440 ns, branch B 460 to 900 ns, unity gain 920 to 960 ns
vsa SA 0 pwl(0 {vdd} 0.5n {vdd} 0.7n 0 15n 0 15.2n {vdd} 440n {vdd} 440.2n 0)
vsab SAB 0 pwl(0 0 0.5n 0 0.7n {vdd} 15n {vdd} 15.2n 0 440n 0 440.2n {vdd})
vsaeb SAEB 0 pwl(0 0 0.5n 0 0.7n {vdd} 15n {vdd} 15.2n 0 440n 0 440.2n {vdd})
vha HA 0 pwl(0 0 15n 0 15.2n {vdd} 440n {vdd} 440.2n 0)
vhab HAB 0 pwl(0 {vdd} 15n {vdd} 15.2n 0 440n 0 440.2n {vdd})
vsb SB 0 pwl(0 {vdd} 0.5n {vdd} 0.7n 0 460n 0 460.2n {vdd} 900n {vdd} 900.2n 0)
vsbb SBB 0 pwl(0 0 0.5n 0 0.7n {vdd} 460n {vdd} 460.2n 0 900n 0 900.2n {vdd})
vsbeb SBEB 0 pwl(0 0 0.5n 0 0.7n {vdd} 460n {vdd} 460.2n 0 900n 0 900.2n {vdd})
vhb HB 0 pwl(0 0 460n 0 460.2n {vdd} 900n {vdd} 900.2n 0)
vhbb HBB 0 pwl(0 {vdd} 460n {vdd} 460.2n 0 900n 0 900.2n {vdd})
vugs UGS 0 pwl(0 0 920n 0 920.2n {vdd})
vugsb UGSB 0 pwl(0 {vdd} 920n {vdd} 920.2n 0)

* ladder and output 10 mV apart, ramped over the range in 400 ns
vmid MID 0 pwl(0 0.4 20n 0.4 420n 0.8 480n 0.8 880n 0.4 900n 0.4 910n 0.8)
vlad VLAD MID 5m
vout MID VOUT 5m
vcm VCM 0 0.805
vinn INN 0 0.79

x1 VLAD VCM INN VOUT VREFL PD SA SAB SAEB HA HAB SB SBB SBEB HB HBB UGS UGSB VDD VSS sdh_network

* branch A sampling the ladder's output resistance, steps at several levels. The ladder's output is
* 2R beside 2R, so two strings of two of its rppd units stand for it and follow the corner as it does.
vsig SIG 0 pwl(0 0.4 20n 0.4 20.1n 0.42 40n 0.42 40.1n 0.5 60n 0.5 60.1n 0.52 80n 0.52 80.1n 0.58
+ 100n 0.58 100.1n 0.6 120n 0.6 120.1n 0.64 140n 0.64 140.1n 0.66 160n 0.66 160.1n 0.78 180n 0.78 180.1n 0.8)
xsrc1 SIG SRC1 VSS rppd w=3u l=34.5u b=0
xsrc2 SRC1 VLAD2 VSS rppd w=3u l=34.5u b=0
xsrc3 SIG SRC2 VSS rppd w=3u l=34.5u b=0
xsrc4 SRC2 VLAD2 VSS rppd w=3u l=34.5u b=0
vout2 VOUT2 0 0.6
vinn2 INN2 0 0.8
vhold HOLDOFF 0 0
vholdb HOLDOFFB 0 {vdd}
vcm2 VCM2 0 0.8
x2 VLAD2 VCM2 INN2 VOUT2 VREFL PD SA SAB SAEB HOLDOFF HOLDOFFB HOLDOFF HOLDOFFB HOLDOFFB HOLDOFF HOLDOFFB HOLDOFF HOLDOFFB VDD VSS sdh_network

.control
set num_threads=1
save vlad vout vcm inn x1.la x1.xa x1.lb x1.xb vlad#branch vinn#branch vcm#branch x2.la x2.xa sig x1.xha.top x1.xha.bot
tran 0.1n 960n

let rsa = (v(vlad)-v(x1.la))/abs(i(vlad))
let rha = (v(x1.la)-v(vout))/abs(i(vlad)) + (v(x1.xa)-v(inn))/abs(i(vinn))
let rea = (v(vcm)-v(x1.xa))/abs(i(vcm))
let rsb = (v(vlad)-v(x1.lb))/abs(i(vlad))
let rhb = (v(x1.lb)-v(vout))/abs(i(vlad)) + (v(x1.xb)-v(inn))/abs(i(vinn))
let reb = (v(vcm)-v(x1.xb))/abs(i(vcm))
let rug = (v(vout)-v(inn))/abs(i(vinn))
meas tran rsa_max max rsa from=20n to=420n > /dev/null
meas tran rha_max max rha from=20n to=420n > /dev/null
meas tran rea_max max rea from=20n to=420n > /dev/null
meas tran rsb_max max rsb from=480n to=880n > /dev/null
meas tran rhb_max max rhb from=480n to=880n > /dev/null
meas tran reb_max max reb from=480n to=880n > /dev/null
meas tran ron_ug_ohm max rug from=930n to=960n > /dev/null

* time constant of each 20 mV step
let vc = v(x2.la)-v(x2.xa)
set tau_max = 0
foreach start 20 40 60 80 100 120 140 160 180
  let t0 = $start*1e-9 + 0.05e-9
  let t1 = t0 + 19.9e-9
  meas tran vbefore find vc at=$&t0 > /dev/null
  meas tran vafter find vc at=$&t1 > /dev/null
  let vtarget = vbefore + 0.63212*(vafter-vbefore)
  if vafter > vbefore
    meas tran tcross when vc=$&vtarget rise=1 from=$&t0 > /dev/null
  else
    meas tran tcross when vc=$&vtarget fall=1 from=$&t0 > /dev/null
  end
  let tau = (tcross-t0)*1e9
  if tau > $tau_max
    set tau_max = $&tau
  end
end

* charge that the loop bench stands for by a source across the bootstrap capacitor
let boost = v(x1.xha.top)-v(x1.xha.bot)
meas tran boost_min min boost from=20n to=420n > /dev/null
meas tran boost_max max boost from=20n to=420n > /dev/null
let boost_hold_min_v = boost_min
let boost_hold_max_v = boost_max

let ron_hold_max_ohm = max(rha_max, rhb_max)
let ron_samp_max_ohm = max(rsa_max, rsb_max)
let ron_vcm_max_ohm = max(rea_max, reb_max)
let tau_samp_ns = $tau_max
print ron_hold_max_ohm ron_samp_max_ohm ron_vcm_max_ohm ron_ug_ohm tau_samp_ns boost_hold_min_v boost_hold_max_v
.endc
.end
