.subckt outbuf vdd vss inp inn outp outn nbias

* followers
xqfp vdd inp bp vss npn13G2 Nx=1 selft=0 dtemp=3.5
xqfn vdd inn bn vss npn13G2 Nx=1 selft=0 dtemp=3.5
xmfp bp nbias vss vss sg13_hv_nmos w=30u l=1u ng=3 $ 3 units drive the pair at 3.1 ghz
xmfn bn nbias vss vss sg13_hv_nmos w=30u l=1u ng=3

* output pair
xq1 outn bp tail vss npn13G2 Nx=2 selft=0 dtemp=9.5 $ 1.9 mA is near peak ft of two emitters
xq2 outp bn tail vss npn13G2 Nx=2 selft=0 dtemp=9.5
xmt tail nbias vss vss sg13_hv_nmos w=190u l=1u ng=19 $ 19 units
xr1 vdd outn vss rppd w=4u l=3u b=0 $ 200 ohm, 380 mv single-ended
xr2 vdd outp vss rppd w=4u l=3u b=0

xcw1 bp vss cparasitic c=3f
xcw2 bn vss cparasitic c=3f
xcw3 outp vss cparasitic c=10f $ 100 um to the pads side
xcw4 outn vss cparasitic c=10f
xcw5 nbias vss cparasitic c=5f
.ends outbuf
