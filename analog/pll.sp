* sentry-synth analog top
.include dco.sp
.include divider.sp

.subckt pll vdd vdd_osc vddl vss ref_in en band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 prop_seg0 prop_seg1 prop_seg2 prop_seg3 p0 p1 p2 p3
+ decision div_clk clk_outp clk_outn

* bias
xbias vdd vss en nb_dco nb_div nb_pd nb_buf bias

* reference path
xref vdd vddl vss ref_in refp refn nb_pd ref_buf
xpd vdd vddl vss refp refn divp divn decision decision_n nb_pd bbpd

* oscillator and divider, on their own 2.5 v pin
xdco vdd_osc vddl vss nb_dco band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 decision_n prop_seg0 prop_seg1 prop_seg2 prop_seg3
+ clkp clkn ckp ckn dco
xdiv vdd_osc vddl vss ckp ckn p0 p1 p2 p3 divp divn nb_div divider
xc2c vdd vddl vss divp divn div_clk nb_pd cml2cmos

* output
xout vdd vss clkp clkn clk_outp clk_outn nb_buf outbuf

* wire loads between blocks, 40 to 150 um runs at 0.1 fF/um
xw1 refp vss cparasitic c=8f
xw2 refn vss cparasitic c=8f
xw3 divp vss cparasitic c=12f
xw4 divn vss cparasitic c=12f
xw5 ckp vss cparasitic c=10f
xw6 ckn vss cparasitic c=10f
xw7 clkp vss cparasitic c=10f
xw8 clkn vss cparasitic c=10f
xw9 decision_n vss cparasitic c=15f
xw10 decision vss cparasitic c=10f
xw11 div_clk vss cparasitic c=10f
.ends pll
