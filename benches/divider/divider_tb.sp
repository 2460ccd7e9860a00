* divider with the real bias cell, a thevenin tap, and the detector and converter as loads
* from the bench: fclk (input clock), the ratio-bit sources vp0 to vp3 on ps0 to ps3, the
* detector's reference on refp and refn, and the bias cell's operating point
.include analog/divider.sp

.param swing=0.3 flat=0.84
.option klu

* The converter's operating point goes to nan unless the bias cell starts from its own
* solution, which the bench gives as .ic lines. Gmin leaks under 1 na, and 100 mohm holds
* every node to ground.
.option gmin=1e-10 rshunt=1e8

vvdd vdd 0 {vdd}
vdiv vdd_div 0 {vdd}
vvddl vddl 0 {vddl}

* bias
ven en 0 {vddl}
xbias vdd 0 en nb_dco nb_div nb_pd nb_buf bias

* tap
* The dco's divider tap (760 ohm rppd loads, 300 mv swing) is fed as its first three odd
* harmonics, flat at the top and 29 ps from 20 to 80 % at 3.4 ghz. A sum of sines sets no
* breakpoints, which would add a dozen steps a cycle. It starts at the top of a cycle, where
* a tap at rest would sit.
vtap tap_mid 0 {vdd - swing/2}
vh1p swp1 tap_mid sin(0 {swing/2/flat} {fclk} 0 0 90)
vh3p swp3 swp1 sin(0 {0.2*swing/2/flat} {3*fclk} 0 0 270)
vh5p swp swp3 sin(0 {0.04*swing/2/flat} {5*fclk} 0 0 450)
vh1n swn1 tap_mid sin(0 {-swing/2/flat} {fclk} 0 0 90)
vh3n swn3 swn1 sin(0 {-0.2*swing/2/flat} {3*fclk} 0 0 270)
vh5n swn swn3 sin(0 {-0.04*swing/2/flat} {5*fclk} 0 0 450)
rtapp swp ckp 760
rtapn swn ckn 760

* ratio bits from 1.2 v logic
rp0 ps0 p0 2k
rp1 ps1 p1 2k
rp2 ps2 p2 2k
rp3 ps3 p3 2k

xdiv vdd_div vddl 0 ckp ckn p0 p1 p2 p3 divp divn nb_div divider

* the loop's loads on divp and divn: the detector, and the converter
xpd vdd vddl 0 refp refn divp divn decision decision_n nb_pd bbpd
xc2c vdd vddl 0 divp divn div_clk nb_pd cml2cmos

* wire loads as at the top level
xw1 refp 0 cparasitic c=8f
xw2 refn 0 cparasitic c=8f
xw3 divp 0 cparasitic c=12f
xw4 divn 0 cparasitic c=12f
xw9 decision_n 0 cparasitic c=15f
xw10 decision 0 cparasitic c=10f
xw11 div_clk 0 cparasitic c=10f
xwckp ckp 0 cparasitic c=10f
xwckn ckn 0 cparasitic c=10f

* power-up state
* Each latch is held on its high side by an initial condition through the whole operating
* point and let go at t = 0. A nodeset would not hold, because the bias core needs gmin
* stepping at every corner and gmin stepping drops nodesets, which left the retimer
* metastable at ff. The clock starts high, so every toggle latch and cell output starts high,
* and every end-of-cycle latch, the retimer and the output low. The bias lines are seeded
* out of the core's zero-current state.
.nodeset v(nb_dco)=1 v(nb_div)=1 v(nb_pd)=1 v(nb_buf)=1
.ic v(xdiv.xcell1.a)={vdd} v(xdiv.ck2p)={vdd} v(xdiv.mod1n)={vdd} v(xdiv.xcell1.sb)={vdd}
.ic v(xdiv.xcell2.a)={vdd} v(xdiv.ck3p)={vdd} v(xdiv.mod2n)={vdd} v(xdiv.xcell2.sb)={vdd}
.ic v(xdiv.xcell3.a)={vdd} v(xdiv.ck4p)={vdd} v(xdiv.mod3n)={vdd} v(xdiv.xcell3.sb)={vdd}
.ic v(xdiv.xcell4.a)={vdd} v(xdiv.ck5p)={vdd} v(xdiv.mod4n)={vdd} v(xdiv.xcell4.sb)={vdd}
.ic v(xdiv.rb)={vdd} v(divn)={vdd}
* The detector's slave is held on the side of a high refp too. Its metastable point, with the
* converters behind it, left the operating point unsolved at ss.
.ic v(xpd.sp)={vdd}
