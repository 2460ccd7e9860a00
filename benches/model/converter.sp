* divided-clock converter of the model's block measurements, behind a cml stage standing in for the divider's retimer
* from the bench: the stand-in's sources vdp and vdn on sdp and sdn

* direct Newton fails on the bias cell at ss
.options noopiter

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
xbias vdd 0 vddl nb_dco nb_div nb_pd nb_buf bias

rdp sdp gdp 50
rdn sdn gdn 50
xqdp divn gdp dtail 0 npn13G2 Nx=1 selft=0 dtemp=1
xqdn divp gdn dtail 0 npn13G2 Nx=1 selft=0 dtemp=1
xrdp vdd divp 0 rppd w=1u l=5.8u b=0
xrdn vdd divn 0 rppd w=1u l=5.8u b=0
xmdt dtail nb_div 0 0 sg13_hv_nmos w=20u l=1u ng=2
xw3 divp 0 cparasitic c=12f
xw4 divn 0 cparasitic c=12f

xc2c vdd vddl 0 divp divn div_clk nb_pd cml2cmos
xw11 div_clk 0 cparasitic c=10f
