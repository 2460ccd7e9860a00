.subckt dco vdd vddl vss nbias band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 prop prop_seg0 prop_seg1 prop_seg2 prop_seg3
+ clkp clkn divp divn

* ring, inverted once at the first cell
xcell1 vdd vss ring3n ring3p ring1p ring1n nbias dco_cell
xcell2 vdd vss ring1p ring1n ring2p ring2n nbias dco_cell
xcell3 vdd vss ring2p ring2n ring3p ring3n nbias dco_cell

* code drivers, one set for the six banks
xdrv vddl vss band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 prop prop_seg0 prop_seg1 prop_seg2 prop_seg3
+ coarse_on0 coarse_on1 coarse_on2 coarse_on3 coarse_on4 coarse_on5
+ fine_ctl0 fine_ctl1 fine_ctl2 fine_ctl3 fine_ctl4 fine_ctl5 fine_ctl6 fine_ctl7 prop_ctl0 prop_ctl1 prop_ctl2 prop_ctl3 dco_drivers

* banks
xbank1p vddl vss ring1p coarse_on0 coarse_on1 coarse_on2 coarse_on3 coarse_on4 coarse_on5
+ fine_ctl0 fine_ctl1 fine_ctl2 fine_ctl3 fine_ctl4 fine_ctl5 fine_ctl6 fine_ctl7 prop_ctl0 prop_ctl1 prop_ctl2 prop_ctl3 dco_bank
xbank1n vddl vss ring1n coarse_on0 coarse_on1 coarse_on2 coarse_on3 coarse_on4 coarse_on5
+ fine_ctl0 fine_ctl1 fine_ctl2 fine_ctl3 fine_ctl4 fine_ctl5 fine_ctl6 fine_ctl7 prop_ctl0 prop_ctl1 prop_ctl2 prop_ctl3 dco_bank
xbank2p vddl vss ring2p coarse_on0 coarse_on1 coarse_on2 coarse_on3 coarse_on4 coarse_on5
+ fine_ctl0 fine_ctl1 fine_ctl2 fine_ctl3 fine_ctl4 fine_ctl5 fine_ctl6 fine_ctl7 prop_ctl0 prop_ctl1 prop_ctl2 prop_ctl3 dco_bank
xbank2n vddl vss ring2n coarse_on0 coarse_on1 coarse_on2 coarse_on3 coarse_on4 coarse_on5
+ fine_ctl0 fine_ctl1 fine_ctl2 fine_ctl3 fine_ctl4 fine_ctl5 fine_ctl6 fine_ctl7 prop_ctl0 prop_ctl1 prop_ctl2 prop_ctl3 dco_bank
xbank3p vddl vss ring3p coarse_on0 coarse_on1 coarse_on2 coarse_on3 coarse_on4 coarse_on5
+ fine_ctl0 fine_ctl1 fine_ctl2 fine_ctl3 fine_ctl4 fine_ctl5 fine_ctl6 fine_ctl7 prop_ctl0 prop_ctl1 prop_ctl2 prop_ctl3 dco_bank
xbank3n vddl vss ring3n coarse_on0 coarse_on1 coarse_on2 coarse_on3 coarse_on4 coarse_on5
+ fine_ctl0 fine_ctl1 fine_ctl2 fine_ctl3 fine_ctl4 fine_ctl5 fine_ctl6 fine_ctl7 prop_ctl0 prop_ctl1 prop_ctl2 prop_ctl3 dco_bank

* fixed load
xcf1 ring1p vss cap_cmim w=8.19u l=8.19u $ 102 fF puts band 0 near 4.3 GHz with 400 ohm loads
xcf2 ring1n vss cap_cmim w=8.19u l=8.19u
xcf3 ring2p vss cap_cmim w=8.19u l=8.19u
xcf4 ring2n vss cap_cmim w=8.19u l=8.19u
xcf5 ring3p vss cap_cmim w=8.19u l=8.19u
xcf6 ring3n vss cap_cmim w=8.19u l=8.19u

* output tap
xqo1 clkn ring1p tap_out vss npn13G2 Nx=1 selft=0 dtemp=2
xqo2 clkp ring1n tap_out vss npn13G2 Nx=1 selft=0 dtemp=2
xro1 vdd clkn vss rppd w=2u l=5.6u b=0 $ 750 ohm for 300 mV at 0.4 mA
xro2 vdd clkp vss rppd w=2u l=5.6u b=0
xmo tap_out nbias vss vss sg13_hv_nmos w=40u l=1u ng=4 $ 4 units

* divider tap
xqd1 divn ring2p tap_div vss npn13G2 Nx=1 selft=0 dtemp=2
xqd2 divp ring2n tap_div vss npn13G2 Nx=1 selft=0 dtemp=2
xrd1 vdd divn vss rppd w=2u l=5.6u b=0
xrd2 vdd divp vss rppd w=2u l=5.6u b=0
xmd tap_div nbias vss vss sg13_hv_nmos w=40u l=1u ng=4

* dummy tap
* The third ring pair carries a copy of the taps, so all six nodes see the same
* base and Miller load and the ring phases stay evenly spaced.
xqu1 dummyn ring3p tap_dummy vss npn13G2 Nx=1 selft=0 dtemp=2
xqu2 dummyp ring3n tap_dummy vss npn13G2 Nx=1 selft=0 dtemp=2
xru1 vdd dummyn vss rppd w=2u l=5.6u b=0
xru2 vdd dummyp vss rppd w=2u l=5.6u b=0
xmu tap_dummy nbias vss vss sg13_hv_nmos w=40u l=1u ng=4

* wire loads
xcw1 ring1p vss cparasitic c=12f $ 120 um across cell, bank and tap
xcw2 ring1n vss cparasitic c=12f
xcw3 ring2p vss cparasitic c=12f
xcw4 ring2n vss cparasitic c=12f
xcw5 ring3p vss cparasitic c=12f
xcw6 ring3n vss cparasitic c=12f
xcw7 clkp vss cparasitic c=5f
xcw8 clkn vss cparasitic c=5f
xcw9 divp vss cparasitic c=5f
xcw10 divn vss cparasitic c=5f
xcw11 dummyp vss cparasitic c=5f
xcw12 dummyn vss cparasitic c=5f
xcw13 nbias vss cparasitic c=10f
.ends dco
