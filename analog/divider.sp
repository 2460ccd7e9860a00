.subckt divider vdd vddl vss ckp ckn p0 p1 p2 p3 divp divn nbias

* 2/3 chain
xcell1 vdd vss ckp ckn mod2n rst0 ck2p ck2n mod1p mod1n vref nbias div23_first
xcell2 vdd vss ck2p ck2n mod3n rst1 ck3p ck3n mod2p mod2n vref nbias div23 toggle=3 swallow=2 follow=1 $ 0.6 of the first cell
xcell3 vdd vss ck3p ck3n mod4n rst2 ck4p ck4n mod3p mod3n vref nbias div23 toggle=2 swallow=1 follow=1 $ 0.4
xcell4 vdd vss ck4p ck4n vlow rst3 ck5p ck5n mod4p mod4n vref nbias div23 toggle=1 swallow=1 follow=1 $ 0.3, modin held at 1
xcw1 ck2p vss cparasitic c=3f
xcw2 ck2n vss cparasitic c=3f
xcw3 ck3p vss cparasitic c=3f
xcw4 ck3n vss cparasitic c=3f
xcw5 ck4p vss cparasitic c=3f
xcw6 ck4n vss cparasitic c=3f
xcw7 mod2n vss cparasitic c=4f
xcw8 mod3n vss cparasitic c=3f
xcw9 mod4n vss cparasitic c=3f
xcw10 mod2p vss cparasitic c=5f

* and-gate reference, half a latch swing below vdd, and a logic low for the last modin
xrr1 vdd vref vss rppd w=2u l=12u b=0 $ half the unit latch load
xrr2 vref vlow vss rppd w=2u l=12u b=0
xmr vlow nbias vss vss sg13_hv_nmos w=10u l=1u ng=1 $ one unit
xcr vref vdd cap_cmim w=10u l=10u $ holds vref to vdd against the kicks of the reference bases
xcw11 vref vss cparasitic c=8f

* p-bit converters, a low p lifts rst to vdd and holds the cell's swallow latch reset
xrp0 vdd rst0 vss rhigh w=0.5u l=18u b=0 $ 60 kohm, 40 ua while p is high
xrp1 vdd rst1 vss rhigh w=0.5u l=18u b=0
xrp2 vdd rst2 vss rhigh w=0.5u l=18u b=0
xrp3 vdd rst3 vss rhigh w=0.5u l=18u b=0
xmp0 rst0 p0 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 $ pulls rst under 0.2 v from a 1.14 v gate
xmp1 rst1 p1 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xmp2 rst2 p2 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xmp3 rst3 p3 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xcw12 rst0 vss cparasitic c=3f
xcw13 rst1 vss cparasitic c=3f
xcw14 rst2 vss cparasitic c=3f
xcw15 rst3 vss cparasitic c=3f

* retiming clock followers
xqfp vdd ckp rckh vss npn13G2 Nx=1 selft=0 dtemp=1
xqfn vdd ckn rckl vss npn13G2 Nx=1 selft=0 dtemp=1
xmfp rckh nbias vss vss sg13_hv_nmos w=10u l=1u ng=1 $ two clock bases only
xmfn rckl nbias vss vss sg13_hv_nmos w=10u l=1u ng=1
xcw16 ckp vss cparasitic c=3f
xcw17 ckn vss cparasitic c=3f

* retiming master, open while ck is low, samples the second cell's modout
xrt1 vdd r vss rppd w=3u l=12u b=0 $ 300 mv at 0.3 ma
xrt2 vdd rb vss rppd w=3u l=12u b=0
xqt1 rb mod2p etr vss npn13G2 Nx=1 selft=0 dtemp=0.5
xqt2 r mod2n etr vss npn13G2 Nx=1 selft=0 dtemp=0.5
xqt3 rb r eth vss npn13G2 Nx=1 selft=0 dtemp=0.5
xqt4 r rb eth vss npn13G2 Nx=1 selft=0 dtemp=0.5
xqt5 etr rckl ett vss npn13G2 Nx=1 selft=0 dtemp=1
xqt6 eth rckh ett vss npn13G2 Nx=1 selft=0 dtemp=1
xmt ett nbias vss vss sg13_hv_nmos w=30u l=1u ng=3 $ 0.3 ma

* retiming slave, open while ck is high, drives the detector
xro1 vdd divp vss rppd w=4u l=12u b=0 $ 300 mv at 0.4 ma
xro2 vdd divn vss rppd w=4u l=12u b=0
xqo1 divn r eor vss npn13G2 Nx=1 selft=0 dtemp=1
xqo2 divp rb eor vss npn13G2 Nx=1 selft=0 dtemp=1
xqo3 divn divp eoh vss npn13G2 Nx=1 selft=0 dtemp=1
xqo4 divp divn eoh vss npn13G2 Nx=1 selft=0 dtemp=1
xqo5 eor rckh eot vss npn13G2 Nx=1 selft=0 dtemp=1.5
xqo6 eoh rckl eot vss npn13G2 Nx=1 selft=0 dtemp=1.5
xmo eot nbias vss vss sg13_hv_nmos w=40u l=1u ng=4 $ 0.4 ma for the wire to the detector
xcw18 divp vss cparasitic c=3f
xcw19 divn vss cparasitic c=3f
.ends divider
