.subckt dco_cell vdd vss inp inn outp outn nbias

* switching pair
xq1 outn inp tail vss npn13G2 Nx=1 selft=0 dtemp=6 $ one emitter keeps the base load on the previous node small
xq2 outp inn tail vss npn13G2 Nx=1 selft=0 dtemp=6

* loads
xr1 vdd outn vss rppd w=4u l=5.9u b=0 $ 400 ohm, the ring settles near 270 mV
xr2 vdd outp vss rppd w=4u l=5.9u b=0

* tail
xm1 tail nbias vss vss sg13_hv_nmos w=120u l=1u ng=12 $ 12 units, 1.2 mA

xcw1 tail vss cparasitic c=4f $ 40 um to the tail
.ends dco_cell
