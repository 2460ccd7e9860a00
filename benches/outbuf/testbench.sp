* output buffer testbench: oscillator at 3.1 GHz, its output tap and the buffer into 50 fF
.include analog/dco.sp

* The buffer is driven by the oscillator itself, banks, taps and all, at the codes that
* put it nearest 3.1 GHz at the corner, so the tap carries the ring's own swing, edges
* and mismatch.

* gmin stepping, as in the oscillator testbench
.options noopiter

* rails
vdd_dco vdd_dco 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vdd_buf vdd_buf 0 {vdd}
vdd_load vdd_load 0 {vdd}
vvddl vddl 0 {vddl}

* bias
xbias vdd_bias 0 vddl nb_dco nb_div nb_pd nb_buf bias

xdco vdd_dco vddl 0 nb_dco band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 prop prop_seg0 prop_seg1 prop_seg2 prop_seg3
+ clkp clkn divp divn dco

* buffer, with the top level's wires on its inputs
xcwire_clkp clkp 0 cparasitic c=10f
xcwire_clkn clkn 0 cparasitic c=10f
xout vdd_buf 0 clkp clkn outp outn nb_buf outbuf

* 50 fF each side
xcload_outp outp 0 cparasitic c=50f
xcload_outn outn 0 cparasitic c=50f

* divider tap loads: followers of the first 2/3 cell and of the retimer, with the wires
xcwire_divp divp 0 cparasitic c=12f
xqload_divp0 vdd_load divp divp_follower0 0 npn13G2 Nx=1 selft=0 dtemp=2.5
xmload_divp0 divp_follower0 nb_dco 0 0 sg13_hv_nmos w=20u l=1u ng=2
xcload_divp0 divp_follower0 0 cparasitic c=4f
xqload_divp1 vdd_load divp divp_follower1 0 npn13G2 Nx=1 selft=0 dtemp=2.5
xmload_divp1 divp_follower1 nb_dco 0 0 sg13_hv_nmos w=20u l=1u ng=2
xcload_divp1 divp_follower1 0 cparasitic c=4f
xcwire_divn divn 0 cparasitic c=12f
xqload_divn0 vdd_load divn divn_follower0 0 npn13G2 Nx=1 selft=0 dtemp=2.5
xmload_divn0 divn_follower0 nb_dco 0 0 sg13_hv_nmos w=20u l=1u ng=2
xcload_divn0 divn_follower0 0 cparasitic c=4f
xqload_divn1 vdd_load divn divn_follower1 0 npn13G2 Nx=1 selft=0 dtemp=2.5
xmload_divn1 divn_follower1 nb_dco 0 0 sg13_hv_nmos w=20u l=1u ng=2
xcload_divn1 divn_follower1 0 cparasitic c=4f

* start-up kick
* An .ic on the ring defeats the bias cell's operating point, so a 40 ps differential
* current pulse starts the ring instead.
ikickp xdco.ring1p 0 pulse(0 0.4m 0 10p 10p 40p 1)
ikickn 0 xdco.ring1n pulse(0 0.4m 0 10p 10p 40p 1)
