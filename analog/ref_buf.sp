.subckt ref_buf vdd vddl vss ref_in refp refn nbias

* input inverters
xmap sa ref_in vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1
xman sa ref_in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmbp sb sa vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1
xmbn sb sa vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* level shift to vdd
* The pair gates need vdd levels, since from 1.14 V the pair leaves the tail under
* 0.25 V. Only the falling edge of x is fast, and both pair gates are taken from it.
xmna x sb vss vss sg13_hv_nmos w=12u l=0.45u ng=2 $ overpowers xmpa
xmnb y sa vss vss sg13_hv_nmos w=12u l=0.45u ng=2
xmpa x y vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1 $ weak
xmpb y x vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1
xcy y vss cap_cmim w=3u l=3u $ holds y near ground while x falls and xmnb is already off

* gate drive
xmap2 xa x vdd vdd sg13_hv_pmos w=16u l=0.45u ng=2 $ its rising edge switches the pair
xman2 xa x vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xmgp gn xa vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2
xmgn gn xa vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xmtp xa vss gp vdd sg13_hv_pmos w=8u l=0.45u ng=2 $ pass gate matches the inverter delay
xmtn xa vdd gp vss sg13_hv_nmos w=4u l=0.45u ng=1

* pair
xm1 refn gp tail vss sg13_hv_nmos w=10u l=0.45u ng=2
xm2 refp gn tail vss sg13_hv_nmos w=10u l=0.45u ng=2
xmt tail nbias vss vss sg13_hv_nmos w=40u l=1u ng=4 $ 4 units
xr1 vdd refp vss rppd w=2u l=5.6u b=0 $ 750 ohm, 300 mv
xr2 vdd refn vss rppd w=2u l=5.6u b=0

xcw1 x vss cparasitic c=2f
xcw2 refp vss cparasitic c=10f $ 100 um to the detector
xcw3 refn vss cparasitic c=10f
.ends ref_buf
