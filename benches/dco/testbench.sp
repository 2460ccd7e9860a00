* oscillator testbench: rails, bias, codes, oscillator and next stages
.include analog/dco.sp

* rails, all up from the operating point
vdd_dco vdd_dco 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vdd_load vdd_load 0 {vdd}
vvddl vddl 0 {vddl}

* bias
xbias vdd_bias 0 vddl nbias nb_div nb_pd nb_buf bias

* codes through 1k, the logic's output resistance
vc_band0 band0_drive 0 dc 0
rc_band0 band0_drive band0 1k
vc_band1 band1_drive 0 dc 0
rc_band1 band1_drive band1 1k
vc_band2 band2_drive 0 dc 0
rc_band2 band2_drive band2 1k
vc_band3 band3_drive 0 dc 0
rc_band3 band3_drive band3 1k
vc_band4 band4_drive 0 dc 0
rc_band4 band4_drive band4 1k
vc_band5 band5_drive 0 dc 0
rc_band5 band5_drive band5 1k
vc_fine0 fine0_drive 0 dc 0
rc_fine0 fine0_drive fine0 1k
vc_fine1 fine1_drive 0 dc 0
rc_fine1 fine1_drive fine1 1k
vc_fine2 fine2_drive 0 dc 0
rc_fine2 fine2_drive fine2 1k
vc_fine3 fine3_drive 0 dc 0
rc_fine3 fine3_drive fine3 1k
vc_fine4 fine4_drive 0 dc 0
rc_fine4 fine4_drive fine4 1k
vc_fine5 fine5_drive 0 dc 0
rc_fine5 fine5_drive fine5 1k
vc_fine6 fine6_drive 0 dc 0
rc_fine6 fine6_drive fine6 1k
vc_fine7 fine7_drive 0 dc 0
rc_fine7 fine7_drive fine7 1k
vc_prop prop_drive 0 dc 0
rc_prop prop_drive prop 1k
vc_prop_seg0 prop_seg0_drive 0 dc 0
rc_prop_seg0 prop_seg0_drive prop_seg0 1k
vc_prop_seg1 prop_seg1_drive 0 dc 0
vc_prop_seg2 prop_seg2_drive 0 dc 0
vc_prop_seg3 prop_seg3_drive 0 dc 0
rc_prop_seg1 prop_seg1_drive prop_seg1 1k
rc_prop_seg2 prop_seg2_drive prop_seg2 1k
rc_prop_seg3 prop_seg3_drive prop_seg3 1k

xdco vdd_dco vddl 0 nbias band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 prop prop_seg0 prop_seg1 prop_seg2 prop_seg3
+ clkp clkn divp divn dco

* next stages
* outbuf's input follower on clk, and on div the followers of the first 2/3 cell
* and of the divider's retimer, with the top level's wires
xcwire_clkp clkp 0 cparasitic c=10f
xqload_clkp0 vdd_load clkp clkp_follower0 0 npn13G2 Nx=1 selft=0 dtemp=2.5
xmload_clkp0 clkp_follower0 nbias 0 0 sg13_hv_nmos w=20u l=1u ng=2
xcload_clkp0 clkp_follower0 0 cparasitic c=4f
xcwire_clkn clkn 0 cparasitic c=10f
xqload_clkn0 vdd_load clkn clkn_follower0 0 npn13G2 Nx=1 selft=0 dtemp=2.5
xmload_clkn0 clkn_follower0 nbias 0 0 sg13_hv_nmos w=20u l=1u ng=2
xcload_clkn0 clkn_follower0 0 cparasitic c=4f
xcwire_divp divp 0 cparasitic c=10f
xqload_divp0 vdd_load divp divp_follower0 0 npn13G2 Nx=1 selft=0 dtemp=2.5
xmload_divp0 divp_follower0 nbias 0 0 sg13_hv_nmos w=20u l=1u ng=2
xcload_divp0 divp_follower0 0 cparasitic c=4f
xqload_divp1 vdd_load divp divp_follower1 0 npn13G2 Nx=1 selft=0 dtemp=2.5
xmload_divp1 divp_follower1 nbias 0 0 sg13_hv_nmos w=20u l=1u ng=2
xcload_divp1 divp_follower1 0 cparasitic c=4f
xcwire_divn divn 0 cparasitic c=10f
xqload_divn0 vdd_load divn divn_follower0 0 npn13G2 Nx=1 selft=0 dtemp=2.5
xmload_divn0 divn_follower0 nbias 0 0 sg13_hv_nmos w=20u l=1u ng=2
xcload_divn0 divn_follower0 0 cparasitic c=4f
xqload_divn1 vdd_load divn divn_follower1 0 npn13G2 Nx=1 selft=0 dtemp=2.5
xmload_divn1 divn_follower1 nbias 0 0 sg13_hv_nmos w=20u l=1u ng=2
xcload_divn1 divn_follower1 0 cparasitic c=4f
