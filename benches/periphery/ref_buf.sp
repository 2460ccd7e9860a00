ref_buf: edge, delay and swing of the reference into the detector
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../analog/bias.sp
.include ../../analog/ref_buf.sp
.param vdd=2.5 vddl=1.2
.param tedge=150p
.option method=trap rshunt=1e9

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vdut vdd_dut 0 {vdd}
vdutl vddl_dut 0 {vddl}
xbias vdd 0 vddl nb_dco nb_div nb_pd nb_buf bias

* 100 MHz reference through 50 ohm
vref src 0 pulse(0 {vddl} 2n {tedge} {tedge} {5n-tedge} 10n)
rref src ref_in 50
xcpad ref_in 0 cparasitic c=20f

xdut vdd_dut vddl_dut 0 ref_in refp refn nb_pd ref_buf

* sampler input standing in for the detector
xqlp ln refp ltail 0 npn13G2 Nx=1 selft=0 dtemp=0.5
xqln lp refn ltail 0 npn13G2 Nx=1 selft=0 dtemp=0.5
xrlp vdd lp 0 rppd w=1u l=5.8u b=0
xrln vdd ln 0 rppd w=1u l=5.8u b=0
xmlt ltail nb_pd 0 0 sg13_hv_nmos w=20u l=1u ng=2

.control
set num_threads=1
tran 1p 24n
let vdiff = v(refp) - v(refn)
meas tran vhigh find vdiff at=16.9n
meas tran vlow find vdiff at=11.9n
meas tran refp_high find v(refp) at=16.9n
meas tran refp_low find v(refp) at=11.9n
meas tran t_in_r when v(ref_in)=0.5*{vddl} rise=2
meas tran t_in_f when v(ref_in)=0.5*{vddl} fall=2
meas tran t_x_r when vdiff=0 rise=2
meas tran t_x_f when vdiff=0 fall=2
let v20 = vlow + 0.2*(vhigh - vlow)
let v80 = vlow + 0.8*(vhigh - vlow)
meas tran t20 when vdiff=v20 rise=2
meas tran t80 when vdiff=v80 rise=2
meas tran t20f when vdiff=v80 fall=2
meas tran t80f when vdiff=v20 fall=2
meas tran i_vdd avg i(vdut) from=10n to=20n
meas tran i_vddl avg i(vdutl) from=10n to=20n
let rise_ps = (t80 - t20)*1e12
let fall_ps = (t80f - t20f)*1e12
let delay_rise_ps = (t_x_r - t_in_r)*1e12
let delay_fall_ps = (t_x_f - t_in_f)*1e12
let swing_mv = (refp_high - refp_low)*1e3
let vdd_ma = -i_vdd*1e3
let vddl_ua = -i_vddl*1e6
print rise_ps fall_ps delay_rise_ps delay_fall_ps swing_mv vdd_ma vddl_ua
.endc
.end
