* reference buffer and detector of the model's block measurements
* from the bench: tref (reference period), and the divided clock's sources vdp and vdn on sdp and sdn
.param tedge=150p

* Direct Newton fails on the bias cell at ss, so the operating point goes to gmin stepping at
* once. Gmin leaks under 1 na, and 100 mohm holds every node to ground.
.options noopiter gmin=1e-10 rshunt=1e8

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vdut vdd_dut 0 {vdd}
vdutl vddl_dut 0 {vddl}
xbias vdd 0 vddl nb_dco nb_div nb_pd nb_buf bias

* reference, 1.2 v cmos through 50 ohm
vref src 0 pulse(0 {vddl} 2n {tedge} {tedge} {tref/2-tedge} {tref})
rref src ref_in 50
xref vdd_dut vddl_dut 0 ref_in refp refn nb_pd ref_buf

* divided clock from a cml stage standing in for the divider's retimer
rdp sdp gdp 50
rdn sdn gdn 50
xqdp divn gdp dtail 0 npn13G2 Nx=1 selft=0 dtemp=1
xqdn divp gdn dtail 0 npn13G2 Nx=1 selft=0 dtemp=1
xrdp vdd divp 0 rppd w=1u l=5.8u b=0
xrdn vdd divn 0 rppd w=1u l=5.8u b=0
xmdt dtail nb_div 0 0 sg13_hv_nmos w=20u l=1u ng=2

xpd vdd_dut vddl_dut 0 refp refn divp divn decision decision_n nb_pd bbpd

* wire loads as at the top level
xw1 refp 0 cparasitic c=8f
xw2 refn 0 cparasitic c=8f
xw3 divp 0 cparasitic c=12f
xw4 divn 0 cparasitic c=12f
xw9 decision_n 0 cparasitic c=15f
xw10 decision 0 cparasitic c=10f

* logic input on decision, proportional gates on decision_n
xlp lo decision vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xln lo decision 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xpp po decision_n vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xpn po decision_n 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp decision_n 0 cparasitic c=30f
