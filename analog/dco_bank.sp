.subckt dco_bank vddl vss node band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 prop prop_seg0 prop_seg1

* bias for off drains and varactor gates
xrd1 vddl bias_gate vss rhigh w=0.5u l=13u b=0 $ 45k, bias_gate at 0.85 vddl for full inversion at slow and hot
xrd2 bias_gate bias_mid vss rhigh w=0.5u l=31u b=0 $ 105k
xrd3 bias_mid vss vss rhigh w=0.5u l=41u b=0 $ 150k, bias_mid at vddl/2
xcd1 bias_mid vss cap_cmim w=5u l=5u $ keeps the coupled swing off the shared line
xcd2 bias_gate vss cap_cmim w=5u l=5u

* coarse bank
* Off drains sit at vddl/2 through 100k, so the coupled ring swing stays inside
* the 1.32 V limit and the drain junctions stay reverse-biased.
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

* coarse drivers
xmcn0 band0_n band0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small, the band code is static
xmcp0 band0_n band0 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmdn0 coarse_on0 band0_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmdp0 coarse_on0 band0_n vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmcn1 band1_n band1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmcp1 band1_n band1 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmdn1 coarse_on1 band1_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmdp1 coarse_on1 band1_n vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmcn2 band2_n band2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmcp2 band2_n band2 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmdn2 coarse_on2 band2_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmdp2 coarse_on2 band2_n vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmcn3 band3_n band3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmcp3 band3_n band3 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmdn3 coarse_on3 band3_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmdp3 coarse_on3 band3_n vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmcn4 band4_n band4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmcp4 band4_n band4 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmdn4 coarse_on4 band4_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmdp4 coarse_on4 band4_n vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmcn5 band5_n band5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmcp5 band5_n band5 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmdn5 coarse_on5 band5_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmdp5 coarse_on5 band5_n vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1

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

* fine drivers
* The drivers carry the varactor channel current at ring frequency, so their
* on-resistance is scaled with the bit to keep r*c a few ps.
xmfn0 fine_ctl0 fine0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ 50 nm for each varactor finger, 0.15 um at least
xmfp0 fine_ctl0 fine0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 $ twice the nmos for the weaker holes
xmfn1 fine_ctl1 fine1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xmfp1 fine_ctl1 fine1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1
xmfn2 fine_ctl2 fine2 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xmfp2 fine_ctl2 fine2 vddl vddl sg13_lv_pmos w=0.4u l=0.13u ng=1
xmfn3 fine_ctl3 fine3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmfp3 fine_ctl3 fine3 vddl vddl sg13_lv_pmos w=0.8u l=0.13u ng=1
xmfn4 fine_ctl4 fine4 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xmfp4 fine_ctl4 fine4 vddl vddl sg13_lv_pmos w=1.6u l=0.13u ng=1
xmfn5 fine_ctl5 fine5 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xmfp5 fine_ctl5 fine5 vddl vddl sg13_lv_pmos w=3.2u l=0.13u ng=1
xmfn6 fine_ctl6 fine6 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=1
xmfp6 fine_ctl6 fine6 vddl vddl sg13_lv_pmos w=6.4u l=0.13u ng=1
xmfn7 fine_ctl7 fine7 vss vss sg13_lv_nmos w=6.4u l=0.13u ng=1
xmfp7 fine_ctl7 fine7 vddl vddl sg13_lv_pmos w=12.8u l=0.13u ng=1

* proportional capacitor on a second, deeper divider
xcp node prop_gate cap_cmim w=1.14u l=1.14u $ smallest cmim, about 2.1 fF
xcps prop_gate vss cap_cmim w=1.9u l=1.9u $ one unit near 30 ppm at band 0
xrp prop_gate bias_gate vss rhigh w=0.5u l=28u b=0
xmv8 prop_ctl0 prop_gate prop_ctl0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ one unit
xmv9 prop_ctl1 prop_gate prop_ctl1 vss sg13_lv_nmos w=0.3u l=0.13u ng=2 $ two units

* proportional gates
xmgn0a prop_ctl0 prop prop_stack0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ nand, settles well inside a 10 ns reference cycle
xmgn0b prop_stack0 prop_seg0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmgp0a prop_ctl0 prop vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1
xmgp0b prop_ctl0 prop_seg0 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1
xmgn1a prop_ctl1 prop prop_stack1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmgn1b prop_stack1 prop_seg1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmgp1a prop_ctl1 prop vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1
xmgp1b prop_ctl1 prop_seg1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1

* wire loads
xcw1 node vss cparasitic c=6f $ 60 um plate bus
xcw2 fine_gate vss cparasitic c=2f
xcw3 bias_mid vss cparasitic c=4f
xcw4 bias_gate vss cparasitic c=4f
.ends dco_bank
