* whole transistor loop at n = 31 with the co-simulated logic
* from the bench: ref_delay (reference source), release (rst_n)
.include analog/pll.sp

vvdd vdd 0 {vdd}
vvddosc vdd_osc 0 {vdd}
vvddl vddl 0 {vddl}

* reference, 1.2 v cmos with 150 ps edges through 50 ohm
vrefsrc refsrc 0 pulse(0 {vddl} {ref_delay} 150p 150p 4.85n 10n)
rref refsrc ref_in 50

* bias enabled, as after the start-up sequence
xpll vdd vdd_osc vddl 0 ref_in vddl band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 prop_seg0 prop_seg1 prop_seg2 prop_seg3 p0 p1 p2 p3
+ decision div_clk clk_outp clk_outn pll

* 50 ff each side
xcload1 clk_outp 0 cap_cmim w=5.72u l=5.72u
xcload2 clk_outn 0 cap_cmim w=5.72u l=5.72u

* start
* With the divider's clock balanced at the ring's dc point, newton stalls between the
* latches' stable states. The operating point is found with the clock held at one level,
* as a tap at rest would sit, and the hold lets go at t = 0; the kick starts the ring.
iclockhold xpll.ckp 0 pwl(0 0.3m 10p 0)
ikickp xpll.xdco.ring1p 0 pulse(0 0.4m 0.1n 10p 10p 40p 1)
ikickn 0 xpll.xdco.ring1n pulse(0 0.4m 0.1n 10p 10p 40p 1)
.nodeset v(xpll.nb_dco)=1 v(xpll.nb_div)=1 v(xpll.nb_pd)=1 v(xpll.nb_buf)=1
* At -40 c the bias core went to nan under every method from the bias lines' nodeset alone.
* Its inner nodes are seeded near their typical values, which ngspice reached at every corner.
.nodeset v(xpll.xbias.b1)=0.72 v(xpll.xbias.b3)=0.72 v(xpll.xbias.c3)=1.7 v(xpll.xbias.e2)=0.055
+ v(xpll.xbias.pg_ptat)=1.25 v(xpll.xbias.pg_vbe)=1.1
* A 10 gohm shunt on every node (0.25 na at most) keeps the psp noise and rhigh inner nodes
* from a singular matrix while gmin steps. With gmin raised to 1e-10 or the shunt at 1 gohm,
* gmin and source stepping failed at ff or ss and only ngspice's transient fallback, or nothing,
* found the operating point.
.option rshunt=1e10

vrst rst_n 0 pwl(0 0 {release} 0 {release + 50p} {vddl})
.include benches/common/logic.sp
