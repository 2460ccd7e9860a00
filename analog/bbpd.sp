.subckt bbpd vdd vddl vss refp refn divp divn decision decision_n nbias

* clock followers
xqcp vdd divp ckp vss npn13G2 Nx=1 selft=0 dtemp=1
xqcn vdd divn ckn vss npn13G2 Nx=1 selft=0 dtemp=1
xmcp ckp nbias vss vss sg13_hv_nmos w=10u l=1u ng=1 $ 1 unit
xmcn ckn nbias vss vss sg13_hv_nmos w=10u l=1u ng=1

* master, transparent while div is low
* The base resistors delay the reference by about the clock followers' delay, which
* brings the sampler's offset from 4.4 ps to 0.5 ps at typical.
xrdp refp dp vss rppd w=2u l=3.7u b=0 $ 500 ohm
xrdn refn dn vss rppd w=2u l=3.7u b=0
xmaster vdd vss dp dn ckn ckp mp mn nbias bbpd_master

* slave, transparent while div is high
xslave vdd vss mp mn ckp ckn sp sn nbias bbpd_slave

* decision
xconv vdd vddl vss sp sn decision decision_n nbias bbpd_conv

xcw1 ckp vss cparasitic c=5f $ 50 um to both latches
xcw2 ckn vss cparasitic c=5f
xcw3 nbias vss cparasitic c=5f
.ends bbpd

* Four units into 750 ohm keep the master's time constant near 11 ps. The sampler's
* offset follows this time constant, and the loop settles about the offset.
.subckt bbpd_master vdd vss dp dn clk clkb qp qn nbias
xqd1 qn dp data vss npn13G2 Nx=1 selft=0 dtemp=0.5
xqd2 qp dn data vss npn13G2 Nx=1 selft=0 dtemp=0.5
xqh1 qn qp hold vss npn13G2 Nx=1 selft=0 dtemp=1
xqh2 qp qn hold vss npn13G2 Nx=1 selft=0 dtemp=1
xqk1 data clk tail vss npn13G2 Nx=1 selft=0 dtemp=1.5
xqk2 hold clkb tail vss npn13G2 Nx=1 selft=0 dtemp=1.5
xmt tail nbias vss vss sg13_hv_nmos w=40u l=1u ng=4 $ 4 units
xr1 vdd qp vss rppd w=2u l=5.6u b=0 $ 750 ohm, 300 mv
xr2 vdd qn vss rppd w=2u l=5.6u b=0
.ends bbpd_master

.subckt bbpd_slave vdd vss dp dn clk clkb qp qn nbias
xqd1 qn dp data vss npn13G2 Nx=1 selft=0 dtemp=0
xqd2 qp dn data vss npn13G2 Nx=1 selft=0 dtemp=0
xqh1 qn qp hold vss npn13G2 Nx=1 selft=0 dtemp=0
xqh2 qp qn hold vss npn13G2 Nx=1 selft=0 dtemp=0
xqk1 data clk tail vss npn13G2 Nx=1 selft=0 dtemp=0.5
xqk2 hold clkb tail vss npn13G2 Nx=1 selft=0 dtemp=0.5
xmt tail nbias vss vss sg13_hv_nmos w=10u l=1u ng=1 $ 1 unit, it has a whole half period to settle
xr1 vdd qp vss rppd w=0.5u l=5.8u b=0 $ 3 kohm, 300 mv
xr2 vdd qn vss rppd w=0.5u l=5.8u b=0
.ends bbpd_slave

.subckt bbpd_conv vdd vddl vss inp inn decision decision_n nbias

* level shift
xqfp vdd inp efp vss npn13G2 Nx=1 selft=0 dtemp=0.5
xqfn vdd inn efn vss npn13G2 Nx=1 selft=0 dtemp=0.5
xrfp efp bp vss rppd w=0.5u l=5.8u b=0 $ 3 kohm, 0.15 v more shift keeps the pair out of saturation
xrfn efn bn vss rppd w=0.5u l=5.8u b=0
xmfp bp nbias vss vss sg13_hv_nmos w=5u l=1u ng=1 $ half unit
xmfn bn nbias vss vss sg13_hv_nmos w=5u l=1u ng=1

* pair into pmos diodes
xq1 c1 bp tail vss npn13G2 Nx=1 selft=0 dtemp=0.5
xq2 c2 bn tail vss npn13G2 Nx=1 selft=0 dtemp=0.5
xmt tail nbias vss vss sg13_hv_nmos w=10u l=1u ng=1 $ 1 unit
xmp1 c1 c1 vdd vdd sg13_hv_pmos w=10u l=0.5u ng=2 $ wide for a low vsg
xmp2 c2 c2 vdd vdd sg13_hv_pmos w=10u l=0.5u ng=2
xmb1 c1 nbias vss vss sg13_hv_nmos w=2u l=1u ng=1 $ bleed keeps the off diode awake
xmb2 c2 nbias vss vss sg13_hv_nmos w=2u l=1u ng=1

* fold to ground
xmp3 f1 c1 vdd vdd sg13_hv_pmos w=5u l=0.5u ng=1 $ half current
xmp4 f2 c2 vdd vdd sg13_hv_pmos w=5u l=0.5u ng=1
xmn3 f1 f1 vss vss sg13_hv_nmos w=2u l=0.5u ng=1
xmn4 f2 f2 vss vss sg13_hv_nmos w=2u l=0.5u ng=1
xmn5 ya f2 vss vss sg13_hv_nmos w=2u l=0.5u ng=1
xmn6 yd f1 vss vss sg13_hv_nmos w=2u l=0.5u ng=1

* current comparison on vddl
xmpd yd yd vddl vddl sg13_lv_pmos w=4u l=0.2u ng=2 $ wide so that yd stays high for xmn6
xmpo ya yd vddl vddl sg13_lv_pmos w=4u l=0.2u ng=2

* outputs
xmi1p yo ya vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xmi1n yo ya vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi2p decision yo vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1
xmi2n decision yo vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmi3p yn yo vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1
xmi3n yn yo vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmi4p decision_n yn vddl vddl sg13_lv_pmos w=12u l=0.13u ng=4 $ drives the proportional switch gates
xmi4n decision_n yn vss vss sg13_lv_nmos w=6u l=0.13u ng=2

xcw1 decision_n vss cparasitic c=20f $ 200 um to the banks
.ends bbpd_conv
