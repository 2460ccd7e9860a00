* transistor ring of the settling bench, codes from the sources vc_<port>
.include analog/dco.sp
.include benches/settle/supplies.sp

* codes through 1k, the logic's output resistance
vc_band0 band0_drive 0 0
vc_band1 band1_drive 0 0
vc_band2 band2_drive 0 0
vc_band3 band3_drive 0 0
vc_band4 band4_drive 0 0
vc_band5 band5_drive 0 0
vc_fine0 fine0_drive 0 0
vc_fine1 fine1_drive 0 0
vc_fine2 fine2_drive 0 0
vc_fine3 fine3_drive 0 0
vc_fine4 fine4_drive 0 0
vc_fine5 fine5_drive 0 0
vc_fine6 fine6_drive 0 0
vc_fine7 fine7_drive 0 0
vc_prop prop_drive 0 0
vc_prop_seg0 prop_seg0_drive 0 0
vc_prop_seg1 prop_seg1_drive 0 0
vc_prop_seg2 prop_seg2_drive 0 0
vc_prop_seg3 prop_seg3_drive 0 0
rc_band0 band0_drive band0 1k
rc_band1 band1_drive band1 1k
rc_band2 band2_drive band2 1k
rc_band3 band3_drive band3 1k
rc_band4 band4_drive band4 1k
rc_band5 band5_drive band5 1k
rc_fine0 fine0_drive fine0 1k
rc_fine1 fine1_drive fine1 1k
rc_fine2 fine2_drive fine2 1k
rc_fine3 fine3_drive fine3 1k
rc_fine4 fine4_drive fine4 1k
rc_fine5 fine5_drive fine5 1k
rc_fine6 fine6_drive fine6 1k
rc_fine7 fine7_drive fine7 1k
rc_prop prop_drive prop 1k
rc_prop_seg0 prop_seg0_drive prop_seg0 1k
rc_prop_seg1 prop_seg1_drive prop_seg1 1k
rc_prop_seg2 prop_seg2_drive prop_seg2 1k
rc_prop_seg3 prop_seg3_drive prop_seg3 1k

xdco vdd vddl 0 nb_dco band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 prop prop_seg0 prop_seg1 prop_seg2 prop_seg3
+ clkp clkn divp divn dco

* next stages, the followers of the output buffer and of the first divider cell
xqload0 vdd clkp follower0 0 npn13G2 Nx=1 selft=0 dtemp=2.5
xqload1 vdd clkn follower1 0 npn13G2 Nx=1 selft=0 dtemp=2.5
xqload2 vdd divp follower2 0 npn13G2 Nx=1 selft=0 dtemp=2.5
xqload3 vdd divn follower3 0 npn13G2 Nx=1 selft=0 dtemp=2.5
xmload0 follower0 nb_dco 0 0 sg13_hv_nmos w=20u l=1u ng=2
xmload1 follower1 nb_dco 0 0 sg13_hv_nmos w=20u l=1u ng=2
xmload2 follower2 nb_dco 0 0 sg13_hv_nmos w=20u l=1u ng=2
xmload3 follower3 nb_dco 0 0 sg13_hv_nmos w=20u l=1u ng=2
xcload0 clkp 0 cparasitic c=10f
xcload1 clkn 0 cparasitic c=10f
xcload2 divp 0 cparasitic c=10f
xcload3 divn 0 cparasitic c=10f

* start-up kick
ikickp xdco.ring1p 0 pulse(0 0.4m 0 10p 10p 40p 1)
ikickn 0 xdco.ring1n pulse(0 0.4m 0 10p 10p 40p 1)
