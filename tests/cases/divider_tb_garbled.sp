* garbled copy of the divider testbench: one hbt with self-heating, one latch held on a wrong net, one held twice
* divider with the real bias cell, a thevenin tap and the detector's input load
* from the bench: fclk (input clock) and the ratio-bit sources vp0 to vp3 on ps0 to ps3
.include analog/divider.sp

.param swing=0.3 flat=0.84
.option klu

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

* detector input, as the sampler's clock followers, and the wire to it
xqlp vdd divp dlp 0 npn13G2 Nx=1 selft=0 dtemp=1
xqln vdd divn dln 0 npn13G2 Nx=1 dtemp=1
xmlp dlp nb_pd 0 0 sg13_hv_nmos w=10u l=1u ng=1
xmln dln nb_pd 0 0 sg13_hv_nmos w=10u l=1u ng=1
xwp divp 0 cparasitic c=12f
xwn divn 0 cparasitic c=12f
xwckp ckp 0 cparasitic c=10f
xwckn ckn 0 cparasitic c=10f

* power-up state
* The bias core needs gmin stepping at every corner, and gmin stepping loses a .nodeset, so a
* latch left to it can settle at its metastable point (seen in the retimer at ff). Each latch
* is held instead by an initial condition on its high side, which the whole operating point
* keeps and t = 0 releases. The clock starts high: every toggle latch and cell output starts
* high, every end-of-cycle latch and the retimer low.
.nodeset v(nb_dco)=1 v(nb_div)=1 v(nb_pd)=1 v(nb_buf)=1
.ic v(xdiv.xcell1.a)={vdd} v(xdiv.ck2p)={vdd} v(xdiv.mod1n)={vdd} v(xdiv.xcell1.sb)={vdd}
.ic v(xdiv.xcell2.a)={vdd} v(xdiv.ck3p)={vdd} v(xdiv.mod2n)={vdd} v(xdiv.xcell2.sb)={vdd}
.ic v(xdiv.xcell3.a)={vdd} v(xdiv.ck4p)={vdd} v(xdiv.mod3n)={vdd} v(xdiv.xcell3.s)={vdd}
.ic v(xdiv.xcell4.a)={vdd} v(xdiv.ck5p)={vdd} v(xdiv.mod4n)={vdd} v(xdiv.xcell4.sb)={vdd}
.ic v(xdiv.mod2n)={vdd} v(xdiv.rb)={vdd} v(divn)={vdd}
