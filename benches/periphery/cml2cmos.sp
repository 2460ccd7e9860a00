cml2cmos: shortest divided-clock pulses, delay, current
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../analog/bias.sp
.include ../../analog/cml2cmos.sp
.param vdd=2.5 vddl=1.2
.param tr=40p width=645p
.option method=trap rshunt=1e9

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vdut vdd_dut 0 {vdd}
vdutl vddl_dut 0 {vddl}
xbias vdd 0 vddl nb_dco nb_div nb_pd nb_buf bias

* divided-clock pattern: a short high pulse, then a short low pulse
vsp sp 0 pwl(0 {vdd-0.4} 2n {vdd-0.4} {2n+tr} {vdd} {2n+width} {vdd} {2n+width+tr} {vdd-0.4}
+ 6n {vdd-0.4} {6n+tr} {vdd} 9n {vdd} {9n+tr} {vdd-0.4} {9n+width} {vdd-0.4} {9n+width+tr} {vdd}
+ 13n {vdd} {13n+tr} {vdd-0.4})
vsn sn 0 pwl(0 {vdd} 2n {vdd} {2n+tr} {vdd-0.4} {2n+width} {vdd-0.4} {2n+width+tr} {vdd}
+ 6n {vdd} {6n+tr} {vdd-0.4} 9n {vdd-0.4} {9n+tr} {vdd} {9n+width} {vdd} {9n+width+tr} {vdd-0.4}
+ 13n {vdd-0.4} {13n+tr} {vdd})
rsp sp gp 50
rsn sn gn 50

* cml stage standing in for the divider output
xqdp divn gp dtail 0 npn13G2 Nx=1 selft=0 dtemp=1
xqdn divp gn dtail 0 npn13G2 Nx=1 selft=0 dtemp=1
xrdp vdd divp 0 rppd w=1u l=5.8u b=0
xrdn vdd divn 0 rppd w=1u l=5.8u b=0
xmdt dtail nb_div 0 0 sg13_hv_nmos w=20u l=1u ng=2
xcdp divp 0 cparasitic c=10f
xcdn divn 0 cparasitic c=10f

xdut vdd_dut vddl_dut 0 divp divn out nb_pd cml2cmos

* logic input
xlp lo out vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xln lo out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xcl out 0 cparasitic c=10f

.control
set num_threads=1
tran 2p 16n
let vdiff = v(divp) - v(divn)
meas tran t_in_r1 when vdiff=0 rise=1
meas tran t_in_f1 when vdiff=0 fall=1
meas tran t_in_f2 when vdiff=0 fall=2
meas tran t_in_r3 when vdiff=0 rise=3
meas tran t_out_r1 when v(out)=0.5*{vddl} rise=1
meas tran t_out_f1 when v(out)=0.5*{vddl} fall=1
meas tran t_out_f2 when v(out)=0.5*{vddl} fall=2
meas tran t_out_r3 when v(out)=0.5*{vddl} rise=3
meas tran out_high_min min v(out) from=6.8n to=8.8n
meas tran out_low_max max v(out) from=3.5n to=5.8n
meas tran i_vdd avg i(vdut) from=3n to=16n
meas tran i_vddl avg i(vdutl) from=1n to=16n
let delay_rise_ps = (t_out_r1 - t_in_r1)*1e12
let delay_fall_ps = (t_out_f1 - t_in_f1)*1e12
let high_pulse_ps = (t_out_f1 - t_out_r1)*1e12
let low_pulse_ps = (t_out_r3 - t_out_f2)*1e12
let vdd_ma = -i_vdd*1e3
let vddl_ua = -i_vddl*1e6
print delay_rise_ps delay_fall_ps high_pulse_ps low_pulse_ps out_high_min out_low_max vdd_ma vddl_ua
.endc
.end
