r2r_delay: code delay and ladder settling into the sampling load
.include ../cells/r2r_dac.spice
.include ../cells/clkgen.spice

* supplies and references
vdd vdd 0 {vdd}
vrefh vrefh_src 0 0.8
rrefh vrefh_src vrefh 2
vrefl vrefl_src 0 0.4
rrefl vrefl_src vrefl 2
vcm vcm_src 0 0.8
rcm vcm_src vcm 2

* CLK edges at 5 ns and 30 ns, code 0 to 255 and back 0.1 ns after each
vclk clk_src 0 pulse(0 {vdd} 4.9n 0.2n 0.2n 24.8n 50n)
rclk clk_src clk 100
vcode code_src 0 pulse(0 {vdd} 5.1n 0.2n 0.2n 24.8n 100n)
rd0 code_src d0 100
rd1 code_src d1 100
rd2 code_src d2 100
rd3 code_src d3 100
rd4 code_src d4 100
rd5 code_src d5 100
rd6 code_src d6 100
rd7 code_src d7 100
vpd pd_src 0 0
rpd pd_src pd 100
rpdc pd_src pd_clkgen 100

xdut d0 d1 d2 d3 d4 d5 d6 d7 pd vrefh vrefl vlad vdd 0 r2r_dac

* clkgen for the early phases, VCM switches as their loads
vug ug_src 0 0
rug ug_src ug 100
xclkgen clk ug pd_clkgen sa sab saeb ha hab sb sbb sbeb hb hbb ugs ugsb vdd 0 clkgen
xmea vcm saeb vcm vdd sg13_lv_pmos w=35u l=0.13u ng=8 as=7.963p ad=6.65p ps=47.39u pd=38.04u
xmeb vcm sbeb vcm vdd sg13_lv_pmos w=35u l=0.13u ng=8 as=7.963p ad=6.65p ps=47.39u pd=38.04u

* sampling branch: transmission gate of about 0.5 kOhm into 0.5 pF
xsn vlad vdd top 0 sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xsp vlad 0 top vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xcs top vcm cap_cmim w=18.26u l=18.26u
xwtop top 0 cparasitic c=5f

* at ss_cold the operating point converges only through gmin stepping from the start
.option noopiter itl1=1000

.control
set num_threads=1
save v(vlad) v(d0) v(d7) v(vdd) i(vdd) v(clk) v(saeb) v(sbeb)
tran 5p 55n 0 25p

let half = 0.5 * 0.4 / 256
let supply = v(vdd)[0]
let mid = supply / 2

* levels before each step and at the end of each sample
meas tran low_start find v(vlad) at=5n
meas tran high_end find v(vlad) at=29.9n
meas tran low_end find v(vlad) at=54.9n

* supply power of the drivers, every bit toggling at 40 MS/s
meas tran i_vdd avg i(vdd) from=5n to=55n

* CLK to the VCM switch of the ending branch opening
meas tran t_clk_rise when v(clk)=$&mid rise=1
meas tran t_clk_fall when v(clk)=$&mid fall=1
meas tran t_sbeb_open when v(sbeb)=$&mid rise=1 from=4.9n
meas tran t_saeb_open when v(saeb)=$&mid rise=1 from=29.9n

* D edges at the pins
meas tran t_d_rise when v(d7)=$&mid rise=1
meas tran t_d_fall when v(d7)=$&mid fall=1

* VLAD leaving its old level by 2 LSB. The VCM switch opening kicks the 2 ohm VCM source, and through the
* sampling capacitor VLAD, by about 0.6 LSB at ff_hot, which a 0.5 LSB threshold took for the code. The
* code edge passes from 0.5 to 2 LSB in about 25 ps.
let leave_up = low_start + 4 * half
let leave_down = high_end - 4 * half
meas tran t_leave_rise when v(vlad)=$&leave_up rise=1 from=5n
meas tran t_leave_fall when v(vlad)=$&leave_down fall=1 from=30n

* time constant from the 90 % and 99 % points of the rising step
let swing = high_end - low_start
let at90 = low_start + 0.9 * swing
let at99 = low_start + 0.99 * swing
meas tran t90 when v(vlad)=$&at90 rise=1 from=5n
meas tran t99 when v(vlad)=$&at99 rise=1 from=5n

* last time outside 0.5 LSB of the final level, each step
let in_rise = (time gt t_d_rise) * (time lt 29.9n)
let in_fall = (time gt t_d_fall) * (time lt 54.9n)
let out_rise = abs(v(vlad) - high_end) gt half
let out_fall = abs(v(vlad) - low_end) gt half
let last_rise = vecmax(time * in_rise * out_rise)
let last_fall = vecmax(time * in_fall * out_fall)

let delay_rise = t_leave_rise - t_d_rise
let delay_fall = t_leave_fall - t_d_fall
let early_rise = t_sbeb_open - t_clk_rise
let early_fall = t_saeb_open - t_clk_fall
let early_ns = 1e9 * (early_rise + early_fall + abs(early_rise - early_fall)) / 2
let margin_rise = delay_rise - early_rise
let margin_fall = delay_fall - early_fall
let margin_ns = 1e9 * (margin_rise + margin_fall - abs(margin_rise - margin_fall)) / 2
let delay_ns = 1e9 * (delay_rise + delay_fall - abs(delay_rise - delay_fall)) / 2
let delay_rise_ns = 1e9 * delay_rise
let delay_fall_ns = 1e9 * delay_fall
let settle_rise = last_rise - t_d_rise
let settle_fall = last_fall - t_d_fall
let settle_ns = 1e9 * (settle_rise + settle_fall + abs(settle_rise - settle_fall)) / 2
let tau_ns = 1e9 * (t99 - t90) / ln(10)
let high_err_mv = 1e3 * abs(high_end - (0.4 + 255 * 0.4 / 256))
let drive_uw = -1e6 * supply * i_vdd
let low_err_mv = 1e3 * abs(low_end - 0.4)
print delay_ns delay_rise_ns delay_fall_ns early_ns margin_ns settle_ns tau_ns high_err_mv low_err_mv drive_uw
.endc
.end
