.subckt dco_bank vddl vss node coarse_on0 coarse_on1 coarse_on2 coarse_on3 coarse_on4 coarse_on5
+ fine_ctl0 fine_ctl1 fine_ctl2 fine_ctl3 fine_ctl4 fine_ctl5 fine_ctl6 fine_ctl7 prop_ctl0 prop_ctl1
+ prop_ctl2 prop_ctl3
* the code drivers are shared by the six banks (dco_drivers)

* bias for off drains and varactor gates
xrd1 vddl bias_gate vss rhigh w=0.5u l=13u b=0 $ 45k, bias_gate at 0.85 vddl for full inversion at slow and hot
xrd2 bias_gate bias_mid vss rhigh w=0.5u l=31u b=0 $ 105k
xrd3 bias_mid vss vss rhigh w=0.5u l=41u b=0 $ 150k, bias_mid at vddl/2 with every bit off
xcd1 bias_mid vss cap_cmim w=5u l=5u $ keeps the coupled swing off the shared line
xcd2 bias_gate vss cap_cmim w=5u l=5u

* coarse bank
* Off drains sit on bias_mid through 100k, so the coupled ring swing stays inside
* the 1.32 V limit. Each on bit pulls bias_mid down through its resistor (0.12 V at
* band 31), which leaves the off junctions near zero bias.
* Each cmim is sized so that on minus off is 8.3 fF times the bit weight. The off
* state leaves the junction and the bias resistor's own 2 to 3 fF in series, which
* would otherwise make the upper bits heavy and open a gap at band 31 to 32.
xcc0 node coarse_drain0 cap_cmim w=2.57u l=2.57u $ 10.3 fF
xms0 coarse_drain0 coarse_on0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 1 um a 9 fF step, ron*c near 6 ps
xrs0 coarse_drain0 bias_mid vss rhigh w=0.5u l=28u b=0 $ 100k
xcc1 node coarse_drain1 cap_cmim w=3.51u l=3.51u
xms1 coarse_drain1 coarse_on1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xrs1 coarse_drain1 bias_mid vss rhigh w=0.5u l=28u b=0
xcc2 node coarse_drain2 cap_cmim w=4.9u l=4.9u
xms2 coarse_drain2 coarse_on2 vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xrs2 coarse_drain2 bias_mid vss rhigh w=0.5u l=28u b=0
xcc3 node coarse_drain3 cap_cmim w=6.87u l=6.87u
xms3 coarse_drain3 coarse_on3 vss vss sg13_lv_nmos w=8u l=0.13u ng=8
xrs3 coarse_drain3 bias_mid vss rhigh w=0.5u l=28u b=0
xcc4 node coarse_drain4 cap_cmim w=9.69u l=9.69u
xms4 coarse_drain4 coarse_on4 vss vss sg13_lv_nmos w=16u l=0.13u ng=16
xrs4 coarse_drain4 bias_mid vss rhigh w=0.5u l=28u b=0
xcc5 node coarse_drain5 cap_cmim w=13.66u l=13.66u
xms5 coarse_drain5 coarse_on5 vss vss sg13_lv_nmos w=32u l=0.13u ng=32
xrs5 coarse_drain5 bias_mid vss rhigh w=0.5u l=28u b=0

* fine dac on an attenuating node
xcf node fine_gate cap_cmim w=8.7u l=8.7u $ 115 fF sets the span near 1.5 coarse steps
xrf fine_gate bias_gate vss rhigh w=0.5u l=28u b=0 $ 100k, far above the node impedance
xmv0 fine_ctl0 fine_gate fine_ctl0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ inversion against depletion, about 0.12 fF a finger
xmv1 fine_ctl1 fine_gate fine_ctl1 vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xmv2 fine_ctl2 fine_gate fine_ctl2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xmv3 fine_ctl3 fine_gate fine_ctl3 vss sg13_lv_nmos w=1.2u l=0.13u ng=8
xmv4 fine_ctl4 fine_gate fine_ctl4 vss sg13_lv_nmos w=2.4u l=0.13u ng=16
xmv5 fine_ctl5 fine_gate fine_ctl5 vss sg13_lv_nmos w=4.8u l=0.13u ng=32
xmv6 fine_ctl6 fine_gate fine_ctl6 vss sg13_lv_nmos w=9.6u l=0.13u ng=64
xmv7 fine_ctl7 fine_gate fine_ctl7 vss sg13_lv_nmos w=19.2u l=0.13u ng=128

* proportional capacitor on a second divider
* One 0.15 um finger is a unit. Four binary segments of 1, 2, 4 and 8 units let the
* logic set the step within 1.25 times of its aim from 4 units up at every band.
xcp node prop_gate cap_cmim w=1.14u l=1.14u $ smallest cmim, about 2.1 fF
xcps prop_gate vss cap_cmim w=1.27u l=1.27u $ 2.6 fF, about half the former unit at the node
xrp prop_gate bias_gate vss rhigh w=0.5u l=28u b=0
xmv8 prop_ctl0 prop_gate prop_ctl0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ one unit, smallest finger
xmv9 prop_ctl1 prop_gate prop_ctl1 vss sg13_lv_nmos w=0.3u l=0.13u ng=2 $ two units
xmv10 prop_ctl2 prop_gate prop_ctl2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 $ four units
xmv11 prop_ctl3 prop_gate prop_ctl3 vss sg13_lv_nmos w=1.2u l=0.13u ng=8 $ eight units

* wire loads
xcw1 node vss cparasitic c=6f $ 60 um plate bus
xcw2 fine_gate vss cparasitic c=2f
xcw3 bias_mid vss cparasitic c=4f
xcw4 bias_gate vss cparasitic c=4f
.ends dco_bank
