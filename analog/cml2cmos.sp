.subckt cml2cmos vdd vddl vss inp inn out nbias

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
xmi1p yo ya vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xmi1n yo ya vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi2p out yo vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1
xmi2n out yo vss vss sg13_lv_nmos w=2u l=0.13u ng=1

xcw1 nbias vss cparasitic c=5f
.ends cml2cmos
