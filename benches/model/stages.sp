* stages of the phase path held at their crossings, and the bias line into the ring's tails
* from the bench: ref_level (reference input at the first inverter's threshold), shift_drive and
* shift_y (the level shifter's pull-down gate and opposite node as x falls through mid-rail)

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

* reference buffer's level shifter with x at mid-rail
* The cross-coupled pair has no stable point with both sides at mid-rail, so y is held where the
* edge finds it, sa is held low and sb drives x. The held nodes take their own stages' noise.
vshift_in shift_in 0 dc 0
xshift vdd vddl 0 shift_in shiftp shiftn nb_pd ref_buf
vshift_sa xshift.sa 0 dc 0
vshift_sb xshift.sb 0 dc {shift_drive} ac 1
vshift_y xshift.y 0 dc {shift_y}
xw5 shiftp 0 cparasitic c=8f
xw6 shiftn 0 cparasitic c=8f

* detector with the reference balanced and the divided clock low, so the master is transparent
vrefcm ref_cm 0 dc {vdd-0.15}
vrefd refp ref_cm dc 0 ac 1
vrefn refn ref_cm dc 0
vdivp divp 0 dc {vdd-0.3}
vdivn divn 0 dc {vdd}
xpd vdd vddl 0 refp refn divp divn decision decision_n nb_pd bbpd

* detector with the divided clock balanced, for its clock followers at the crossing
vclk_cm clk_cm 0 dc {vdd-0.15}
vclkd clkp clk_cm dc 0 ac 1
vclkn clkn clk_cm dc 0
xpdc vdd vddl 0 refp refn clkp clkn clk_decision clk_decision_n nb_pd bbpd
xw3 clkp 0 cparasitic c=12f
xw4 clkn 0 cparasitic c=12f

* edge through a third reference buffer, for the slews and the held levels above
vedge edge_src 0 pulse(0 {vddl} 0.5n 150p 150p 2n 5n)
redge edge_src edge_in 50
xedge vdd vddl 0 edge_in edgep edgen nb_pd ref_buf
xw7 edgep 0 cparasitic c=8f
xw8 edgen 0 cparasitic c=8f
