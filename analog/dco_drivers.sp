.subckt dco_drivers vddl vss band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 prop prop_seg0 prop_seg1 prop_seg2 prop_seg3
+ coarse_on0 coarse_on1 coarse_on2 coarse_on3 coarse_on4 coarse_on5
+ fine_ctl0 fine_ctl1 fine_ctl2 fine_ctl3 fine_ctl4 fine_ctl5 fine_ctl6 fine_ctl7 prop_ctl0 prop_ctl1
+ prop_ctl2 prop_ctl3

* One set of drivers serves the six banks. Each line reaches the same bit on all six
* ring nodes, whose ring currents sum to nearly zero, so it carries only the residue.

* coarse drivers
xmcn0 band0_n band0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small, the band code is static
xmcp0 band0_n band0 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmdn0 coarse_on0 band0_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ six switch gates, settles in 2 ns
xmdp0 coarse_on0 band0_n vddl vddl sg13_lv_pmos w=1.2u l=0.13u ng=1
xmcn1 band1_n band1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmcp1 band1_n band1 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmdn1 coarse_on1 band1_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmdp1 coarse_on1 band1_n vddl vddl sg13_lv_pmos w=1.2u l=0.13u ng=1
xmcn2 band2_n band2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmcp2 band2_n band2 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmdn2 coarse_on2 band2_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmdp2 coarse_on2 band2_n vddl vddl sg13_lv_pmos w=1.2u l=0.13u ng=1
xmcn3 band3_n band3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmcp3 band3_n band3 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmdn3 coarse_on3 band3_n vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ gates grow with the switch
xmdp3 coarse_on3 band3_n vddl vddl sg13_lv_pmos w=2.4u l=0.13u ng=1
xmcn4 band4_n band4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmcp4 band4_n band4 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmdn4 coarse_on4 band4_n vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2
xmdp4 coarse_on4 band4_n vddl vddl sg13_lv_pmos w=4.8u l=0.13u ng=4
xmcn5 band5_n band5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmcp5 band5_n band5 vddl vddl sg13_lv_pmos w=1.2u l=0.13u ng=1
xmdn5 coarse_on5 band5_n vss vss sg13_lv_nmos w=4.8u l=0.13u ng=4
xmdp5 coarse_on5 band5_n vddl vddl sg13_lv_pmos w=9.6u l=0.13u ng=8

* fine drivers
* twice one bank's driver, for the residue of six varactors
xmfn0 fine_ctl0 fine0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmfp0 fine_ctl0 fine0 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the nmos for the weaker holes
xmfn1 fine_ctl1 fine1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmfp1 fine_ctl1 fine1 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmfn2 fine_ctl2 fine2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmfp2 fine_ctl2 fine2 vddl vddl sg13_lv_pmos w=0.8u l=0.13u ng=1
xmfn3 fine_ctl3 fine3 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xmfp3 fine_ctl3 fine3 vddl vddl sg13_lv_pmos w=1.6u l=0.13u ng=1
xmfn4 fine_ctl4 fine4 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xmfp4 fine_ctl4 fine4 vddl vddl sg13_lv_pmos w=3.2u l=0.13u ng=2
xmfn5 fine_ctl5 fine5 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2
xmfp5 fine_ctl5 fine5 vddl vddl sg13_lv_pmos w=6.4u l=0.13u ng=4
xmfn6 fine_ctl6 fine6 vss vss sg13_lv_nmos w=6.4u l=0.13u ng=4
xmfp6 fine_ctl6 fine6 vddl vddl sg13_lv_pmos w=12.8u l=0.13u ng=8
xmfn7 fine_ctl7 fine7 vss vss sg13_lv_nmos w=12.8u l=0.13u ng=8
xmfp7 fine_ctl7 fine7 vddl vddl sg13_lv_pmos w=25.6u l=0.13u ng=16

* proportional gates
xmgn0a prop_ctl0 prop prop_stack0 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ nand, settles well inside a 10 ns reference cycle
xmgn0b prop_stack0 prop_seg0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmgp0a prop_ctl0 prop vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmgp0b prop_ctl0 prop_seg0 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmgn1a prop_ctl1 prop prop_stack1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmgn1b prop_stack1 prop_seg1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmgp1a prop_ctl1 prop vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmgp1b prop_ctl1 prop_seg1 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmgn2a prop_ctl2 prop prop_stack2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmgn2b prop_stack2 prop_seg2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmgp2a prop_ctl2 prop vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmgp2b prop_ctl2 prop_seg2 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmgn3a prop_ctl3 prop prop_stack3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmgn3b prop_stack3 prop_seg3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmgp3a prop_ctl3 prop vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmgp3b prop_ctl3 prop_seg3 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1

* wire loads
* each line runs past the six banks, about 300 um at 0.1 fF/um
xcw1 coarse_on0 vss cparasitic c=30f
xcw2 coarse_on1 vss cparasitic c=30f
xcw3 coarse_on2 vss cparasitic c=30f
xcw4 coarse_on3 vss cparasitic c=30f
xcw5 coarse_on4 vss cparasitic c=30f
xcw6 coarse_on5 vss cparasitic c=30f
xcw7 fine_ctl0 vss cparasitic c=30f
xcw8 fine_ctl1 vss cparasitic c=30f
xcw9 fine_ctl2 vss cparasitic c=30f
xcw10 fine_ctl3 vss cparasitic c=30f
xcw11 fine_ctl4 vss cparasitic c=30f
xcw12 fine_ctl5 vss cparasitic c=30f
xcw13 fine_ctl6 vss cparasitic c=30f
xcw14 fine_ctl7 vss cparasitic c=30f
xcw15 prop_ctl0 vss cparasitic c=30f
xcw16 prop_ctl1 vss cparasitic c=30f
xcw17 prop_ctl2 vss cparasitic c=30f
xcw18 prop_ctl3 vss cparasitic c=30f
.ends dco_drivers
