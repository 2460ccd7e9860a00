bias cell: unit currents, swing, start-up in both ramp orders, enable
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../analog/bias.sp
.param vdd=2.5 vddl=1.2
.option method=trap

* vddl first, then vdd over 2 us; enable dropped from 12 us to 16 us
vdd vdd 0 pwl(0 0 2u {vdd})
vddl vddl 0 pwl(0 0 1u {vddl})
ven en 0 pwl(0 0 1u {vddl} 12u {vddl} 12.1u 0 16u 0 16.1u {vddl})
xbias vdd 0 en nb_dco nb_div nb_pd nb_buf bias

* vdd first, enable at 5 us
vdd2 vdd2 0 pwl(0 0 1u 0 3u {vdd})
ven2 en2 0 pwl(0 0 5u 0 5.1u {vddl})
xbias2 vdd2 0 en2 nb2_dco nb2_div nb2_pd nb2_buf bias
vsense2 sense2 0 {vddl}
xsense2 sense2 nb2_dco 0 0 sg13_hv_nmos w=10u l=1u ng=1

* tails of the blocks on each line
vload load 0 {vdd}
xtail_dco load nb_dco 0 0 sg13_hv_nmos w=480u l=1u ng=48
xtail_div load nb_div 0 0 sg13_hv_nmos w=580u l=1u ng=58
xtail_pd load nb_pd 0 0 sg13_hv_nmos w=150u l=1u ng=15
xtail_buf load nb_buf 0 0 sg13_hv_nmos w=250u l=1u ng=25

* unit copies with the drain near a tail's voltage
vsense sense 0 {vddl}
xsense_dco sense nb_dco 0 0 sg13_hv_nmos w=10u l=1u ng=1
xsense_div sense_div nb_div 0 0 sg13_hv_nmos w=10u l=1u ng=1
xsense_pd sense_pd nb_pd 0 0 sg13_hv_nmos w=10u l=1u ng=1
xsense_buf sense_buf nb_buf 0 0 sg13_hv_nmos w=10u l=1u ng=1
vsense_div sense_div 0 {vddl}
vsense_pd sense_pd 0 {vddl}
vsense_buf sense_buf 0 {vddl}

* cml load, two units into 1.5 kohm of rppd
vswing swing_top 0 {vdd}
xswing swing nb_dco 0 0 sg13_hv_nmos w=20u l=1u ng=2
xrswing swing_top swing 0 rppd w=2u l=11.5u b=0

.control
set num_threads=1
tran 5n 24u
meas tran i_dco find i(vsense) at=11u
meas tran i_div find i(vsense_div) at=11u
meas tran i_pd find i(vsense_pd) at=11u
meas tran i_buf find i(vsense_buf) at=11u
meas tran v_top find v(swing_top) at=11u
meas tran v_swing find v(swing) at=11u
meas tran i_bias avg i(vdd) from=10u to=11u
meas tran i_off avg i(vdd) from=15u to=16u
meas tran i_unit_off find i(vsense) at=16u
meas tran i_again find i(vsense) at=24u
meas tran t_start when i(vsense)=-90u fall=1
meas tran t_start_en when i(vsense2)=-90u fall=1
let unit_dco_ua = -i_dco*1e6
let unit_div_ua = -i_div*1e6
let unit_pd_ua = -i_pd*1e6
let unit_buf_ua = -i_buf*1e6
let swing_mv = (v_top - v_swing)*1e3
let bias_ma = -i_bias*1e3
let bias_off_ua = -i_off*1e6
let unit_off_ua = -i_unit_off*1e6
let unit_restart_ua = -i_again*1e6
let start_us = t_start*1e6
let start_en_us = (t_start_en - 5u)*1e6
print unit_dco_ua unit_div_ua unit_pd_ua unit_buf_ua swing_mv bias_ma bias_off_ua unit_off_ua unit_restart_ua start_us start_en_us
.endc
.end
