* first 2/3 cell alone: fed like the ring's divider tap, loaded by the second cell's input
* The cell (div23_first) comes from the netlist that signoff gives, never from analog/. Each
* half below holds one ratio: x2 divides by 2 (p low, rst at vdd) and x3 by 3 (p high, rst low,
* modin active every cycle). The halves share only the ideal tap source and the supplies; each
* has its own bias cell, vref network, converter and load, so neither loads or kicks the other.
* from the bench: fclk (input clock) and the bias cells' operating point as .ic lines
.include analog/div23.sp
.include analog/bias.sp

.param swing=0.3 flat=0.84

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* tap, as in benches/divider/divider_tb.sp
* The dco's divider tap (760 ohm rppd loads, 300 mv swing) is fed as its first three odd
* harmonics, flat at the top and 29 ps from 20 to 80 % at 3.4 ghz. A sum of sines sets no
* breakpoints. It starts at the top of a cycle, where a tap at rest would sit.
vtap tap_mid 0 {vdd - swing/2}
vh1p swp1 tap_mid sin(0 {swing/2/flat} {fclk} 0 0 90)
vh3p swp3 swp1 sin(0 {0.2*swing/2/flat} {3*fclk} 0 0 270)
vh5p swp swp3 sin(0 {0.04*swing/2/flat} {5*fclk} 0 0 450)
vh1n swn1 tap_mid sin(0 {-swing/2/flat} {fclk} 0 0 90)
vh3n swn3 swn1 sin(0 {-0.2*swing/2/flat} {3*fclk} 0 0 270)
vh5n swn swn3 sin(0 {-0.04*swing/2/flat} {5*fclk} 0 0 450)

* p bits from 1.2 v logic: 0 for p = 0 (divide by 2), vddl for p = 1 (divide by 3)
x2 vdd vddl swp swn 0 first_cell_half
x3 vdd vddl swp swn vddl first_cell_half

.subckt first_cell_half vdd vddl swp swn ps

* bias: the real bias cell's divider line, started from its own operating point
xbias vdd 0 vddl nb_dco nb_div nb_pd nb_buf bias

* tap resistors and the wire loads of the tap nets (top level 10f, divider 3f). The retiming
* followers that share the tap in the divider are not the cell and are left out.
rtapp swp ckp 760
rtapn swn ckn 760
xwckp ckp 0 cparasitic c=10f
xwckn ckn 0 cparasitic c=10f
xcw16 ckp 0 cparasitic c=3f
xcw17 ckn 0 cparasitic c=3f

* the cell under test, modin held active (modinn low) as the chain's last cell holds it
xdut vdd 0 ckp ckn vlow rst0 ck2p ck2n mod1p mod1n vref nb_div div23_first

* its load: the second cell's input, as in analog/divider.sp, dividing by 2 (rst1 high)
xload vdd 0 ck2p ck2n vlow rst1 ck3p ck3n mod2p mod2n vref nb_div div23 toggle=3 swallow=2 follow=1
xcw1 ck2p 0 cparasitic c=3f
xcw2 ck2n 0 cparasitic c=3f
xcw3 ck3p 0 cparasitic c=3f
xcw4 ck3n 0 cparasitic c=3f
xcw7 mod2n 0 cparasitic c=4f
xcw10 mod2p 0 cparasitic c=5f

* the chain's and-gate reference and logic low, as in analog/divider.sp
xrr1 vdd vref 0 rppd w=2u l=12u b=0
xrr2 vref vlow 0 rppd w=2u l=12u b=0
xmr vlow nb_div 0 0 sg13_hv_nmos w=10u l=1u ng=1
xcr vref vdd cap_cmim w=10u l=10u
xcw11 vref 0 cparasitic c=8f

* the chain's p-bit converters for the two cells, as in analog/divider.sp
rp0 ps p0 2k
xrp0 vdd rst0 0 rhigh w=0.5u l=18u b=0
xmp0 rst0 p0 0 0 sg13_hv_nmos w=4u l=0.45u ng=1
xcw12 rst0 0 cparasitic c=3f
xrp1 vdd rst1 0 rhigh w=0.5u l=18u b=0
xmp1 rst1 0 0 0 sg13_hv_nmos w=4u l=0.45u ng=1
xcw13 rst1 0 cparasitic c=3f
.ends first_cell_half

* power-up state, held through the operating point and let go at t = 0
* Only ports of the cell under test are held (its output and its modout, high, as the divider
* bench holds them), since an extracted cell may not have the schematic's inner nets. The load
* cell is always the schematic, so its latches are held as in the divider bench.
.ic v(x2.ck2p)={vdd} v(x2.mod1n)={vdd} v(x2.xload.a)={vdd} v(x2.ck3p)={vdd} v(x2.mod2n)={vdd} v(x2.xload.sb)={vdd}
.ic v(x3.ck2p)={vdd} v(x3.mod1n)={vdd} v(x3.xload.a)={vdd} v(x3.ck3p)={vdd} v(x3.mod2n)={vdd} v(x3.xload.sb)={vdd}
