* input stages of the reference buffer, detector and divided-clock converter at their switching points
* from the bench: ref_level (reference input at the first inverter's threshold)

* direct Newton fails on the bias cell at ss
.options noopiter

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
xbias vdd 0 vddl nb_dco nb_div nb_pd nb_buf bias

* reference buffer at its input threshold
vref ref_in 0 dc {ref_level} ac 1
xref vdd vddl 0 ref_in refp_buf refn_buf nb_pd ref_buf
xw1 refp_buf 0 cparasitic c=8f
xw2 refn_buf 0 cparasitic c=8f

* detector with the reference balanced and the divided clock low, so the master is transparent
vrefcm ref_cm 0 dc {vdd-0.15}
vrefd refp ref_cm dc 0 ac 1
vrefn refn ref_cm dc 0
vdivp divp 0 dc {vdd-0.3}
vdivn divn 0 dc {vdd}
xpd vdd vddl 0 refp refn divp divn decision decision_n nb_pd bbpd

* divided-clock converter with its inputs balanced
vdcm div_cm 0 dc {vdd-0.15}
vdin c2c_p div_cm dc 0 ac 1
vdref c2c_n div_cm dc 0
xc2c vdd vddl 0 c2c_p c2c_n div_clk nb_pd cml2cmos
xw11 div_clk 0 cparasitic c=10f
