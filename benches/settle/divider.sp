* transistor divider of the settling bench at ratio 31, clocked at tap_hz
.include analog/divider.sp
.include benches/settle/supplies.sp
.include benches/settle/start.sp

* divider tap of the dco as a thevenin source, 300 mv across 760 ohm, flat-topped by its
* odd harmonics (0.2 and 0.04 of the fundamental)
.param tap_swing=0.3 tap_flat=0.84
.param tap_peak={tap_swing/2/tap_flat}
vtap tap_mid 0 {vdd - tap_swing/2}
vh1p swp1 tap_mid sin(0 {tap_peak} {tap_hz} 0 0 90)
vh3p swp3 swp1 sin(0 {0.2*tap_peak} {3*tap_hz} 0 0 270)
vh5p swp swp3 sin(0 {0.04*tap_peak} {5*tap_hz} 0 0 450)
vh1n swn1 tap_mid sin(0 {-tap_peak} {tap_hz} 0 0 90)
vh3n swn3 swn1 sin(0 {-0.2*tap_peak} {3*tap_hz} 0 0 270)
vh5n swn swn3 sin(0 {-0.04*tap_peak} {5*tap_hz} 0 0 450)
rtapp swp ckp 760
rtapn swn ckn 760
xwckp ckp 0 cparasitic c=10f
xwckn ckn 0 cparasitic c=10f

* ratio 31 from the logic through 2k
vp0 ps0 0 {vddl}
vp1 ps1 0 {vddl}
vp2 ps2 0 {vddl}
vp3 ps3 0 {vddl}
rp0 ps0 p0 2k
rp1 ps1 p1 2k
rp2 ps2 p2 2k
rp3 ps3 p3 2k

xdiv vdd vddl 0 ckp ckn p0 p1 p2 p3 divp divn nb_div divider

* the detector's clock followers and the wire to it
xqlp vdd divp followp 0 npn13G2 Nx=1 selft=0 dtemp=1
xqln vdd divn follown 0 npn13G2 Nx=1 selft=0 dtemp=1
xmlp followp nb_pd 0 0 sg13_hv_nmos w=10u l=1u ng=1
xmln follown nb_pd 0 0 sg13_hv_nmos w=10u l=1u ng=1
xw3 divp 0 cparasitic c=12f
xw4 divn 0 cparasitic c=12f
