* divider's retimer with its output at the crossing, into the detector and converter as in the pll

.include analog/divider.sp

* The operating point needs the shunts of the detector deck (gmin under 1 na, 100 mohm to
* ground) besides the latch seeds below, or gmin and source stepping both fail.
.options noopiter gmin=1e-10 rshunt=1e8

vdd vdd 0 {vdd}
vdd_osc vdd_osc 0 {vdd}
vddl vddl 0 {vddl}
xbias vdd 0 vddl nb_dco nb_div nb_pd nb_buf bias

* ring clock high, so the retiming slave is transparent
vckp ckp 0 dc {vdd}
vckn ckn 0 dc {vdd-0.3}
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 0
xdiv vdd_osc vddl 0 ckp ckn p0 p1 p2 p3 divp divn nb_div divider

* The master's outputs are held balanced, which puts divp and divn at the crossing with the
* whole tail in the slave's data pair. The held nodes take the master's own noise.
vr xdiv.r 0 dc {vdd-0.15} ac 1
vrb xdiv.rb 0 dc {vdd-0.15}

* loads
vrefcm ref_cm 0 dc {vdd-0.15}
vrefp refp ref_cm dc 0
vrefn refn ref_cm dc 0
xpd vdd vddl 0 refp refn divp divn decision decision_n nb_pd bbpd
xc2c vdd vddl 0 divp divn div_clk nb_pd cml2cmos
xw3 divp 0 cparasitic c=12f
xw4 divn 0 cparasitic c=12f
xw11 div_clk 0 cparasitic c=10f

* latch seeds as in the divider bench's power-up state
.nodeset v(nb_dco)=1 v(nb_div)=1 v(nb_pd)=1 v(nb_buf)=1
.nodeset v(xdiv.xcell1.a)={vdd} v(xdiv.ck2p)={vdd} v(xdiv.mod1n)={vdd} v(xdiv.xcell1.sb)={vdd}
.nodeset v(xdiv.xcell2.a)={vdd} v(xdiv.ck3p)={vdd} v(xdiv.mod2n)={vdd} v(xdiv.xcell2.sb)={vdd}
.nodeset v(xdiv.xcell3.a)={vdd} v(xdiv.ck4p)={vdd} v(xdiv.mod3n)={vdd} v(xdiv.xcell3.sb)={vdd}
.nodeset v(xdiv.xcell4.a)={vdd} v(xdiv.ck5p)={vdd} v(xdiv.mod4n)={vdd} v(xdiv.xcell4.sb)={vdd}
