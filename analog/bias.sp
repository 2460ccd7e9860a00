.subckt bias vdd vss en nb_dco nb_div nb_pd nb_buf

* enable level shift
xmen enn en vss vss sg13_hv_nmos w=2u l=0.5u ng=1 $ wins over the pull-up from a 1.14 v input
xmenp enn vss vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1 $ about 1 ua pull-up
xmeninvp enh enn vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 $ drives two switch gates
xmeninvn enh enn vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xcw1 enn vss cparasitic c=20f

* ptat generator
xmp1 b1 pg_ptat vdd vdd sg13_hv_pmos w=4u l=2u ng=1 $ long for mirror accuracy
xmp2 pg_ptat pg_ptat vdd vdd sg13_hv_pmos w=4u l=2u ng=1 $ matched to xmp1
xq1 b1 b1 vss vss npn13G2 Nx=1 selft=0 dtemp=0
xq2 pg_ptat b1 e2 vss npn13G2 Nx=8 selft=0 dtemp=0 $ 1:8 sets the delta vbe
xra e2 vss vss rppd w=1u l=21u b=0 $ 10 ua at 27 c
xcp1 vdd pg_ptat cap_cmim w=15u l=15u $ filters the gate line and slows the start-up edge
xcw2 pg_ptat vss cparasitic c=30f

* vbe generator
xmp3 pg_vbe pg_vbe vdd vdd sg13_hv_pmos w=4u l=2u ng=1 $ same unit as the ptat side
xmp4 c3 pg_vbe vdd vdd sg13_hv_pmos w=4u l=2u ng=1
xm3 pg_vbe c3 b3 vss sg13_hv_nmos w=10u l=1u ng=1 $ wide for headroom under xmp4 at slow and cold
xq3 c3 b3 vss vss npn13G2 Nx=1 selft=0 dtemp=0.5
xrb b3 vss vss rppd w=0.5u l=94u b=0 $ 15 ua, vbe across rppd
xcc c3 vss cap_cmim w=10u l=10u $ loop compensation
xcp2 vdd pg_vbe cap_cmim w=15u l=15u
xcw3 pg_vbe vss cparasitic c=30f

* start-up
xmsp1 kick_ptat enn vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1 $ about 1 ua, below the core current
xmss1 kick_ptat b1 vss vss sg13_hv_nmos w=10u l=1u ng=1 $ takes the kick current once b1 reaches a vbe, and rests in triode where an hbt would saturate
xms1 pg_ptat kick_ptat vss vss sg13_hv_nmos w=0.5u l=20u ng=1 $ weak so that it cannot hold the core in a wrong state
xmsd1 kick_ptat enn vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xck1 kick_ptat vss cap_cmim w=8u l=8u $ slows the kick edge
xmsp2 kick_vbe enn vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1
xmss2 kick_vbe b3 vss vss sg13_hv_nmos w=10u l=1u ng=1
xms2 pg_vbe kick_vbe vss vss sg13_hv_nmos w=0.5u l=20u ng=1
xmsd2 kick_vbe enn vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xck2 kick_vbe vss cap_cmim w=8u l=8u

* power-down
xmoff1 pg_ptat enh vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmoff2 pg_vbe enh vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmoff3 b1 enn vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xmoff4 c3 enn vss vss sg13_hv_nmos w=1u l=0.5u ng=1 $ on the gate of xm3, since holding b3 low leaves xm3 on against xmoff2

* unit outputs
xout_dco vdd vss enn pg_ptat pg_vbe nb_dco bias_out
xout_div vdd vss enn pg_ptat pg_vbe nb_div bias_out
xout_pd vdd vss enn pg_ptat pg_vbe nb_pd bias_out
xout_buf vdd vss enn pg_ptat pg_vbe nb_buf bias_out
.ends bias

.subckt bias_out vdd vss enn pg_ptat pg_vbe nb
xmpa nb pg_ptat vdd vdd sg13_hv_pmos w=16u l=2u ng=4 $ 4 ptat units, 40 ua
xmpb nb pg_vbe vdd vdd sg13_hv_pmos w=16u l=2u ng=4 $ 4 vbe units, 60 ua
xmn nb nb vss vss sg13_hv_nmos w=10u l=1u ng=1 $ the unit device of every tail
xmoff nb enn vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xcd nb vss cap_cmim w=25u l=25u $ about 0.9 pf against tail kickback
xcw nb vss cparasitic c=100f $ line to the blocks
.ends bias_out
