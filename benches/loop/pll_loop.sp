* whole transistor loop at n = 31 with the co-simulated logic
* from the bench: ref_delay (reference source), release (rst_n), window (breakpoints)
.include analog/pll.sp

vvdd vdd 0 {vdd}
vvddosc vdd_osc 0 {vdd}
vvddl vddl 0 {vddl}

* reference, 1.2 v cmos with 150 ps edges through 50 ohm
vrefsrc refsrc 0 pulse(0 {vddl} {ref_delay} 150p 150p 4.85n 10n)
rref refsrc ref_in 50

* bias enabled, as after the start-up sequence
xpll vdd vdd_osc vddl 0 ref_in vddl band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 prop_seg0 prop_seg1 p0 p1 p2 p3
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
* a 1 gohm shunt on every node (2.5 na at most) keeps the psp noise and rhigh inner
* nodes from a singular matrix while gmin steps
.option rshunt=1e9 gmin=1e-10

* Newton failed now and then at a divided edge in the detector, at every step size, and the
* run stopped. A breakpoint every 5 ps from 60 ps before to 140 ps after each reference edge at
* the detector, and about the divided clock's falling edge 0.65 ns later, restarts the
* integration there with a short step. window is the reference's arrival modulo 10 ns.
vbreak breakpoints 0 pwl(0 0 {window-60p} 0 {window-55p} 1 {window-50p} 0 {window-45p} 1
+ {window-40p} 0 {window-35p} 1 {window-30p} 0 {window-25p} 1 {window-20p} 0 {window-15p} 1
+ {window-10p} 0 {window-5p} 1 {window+0p} 0 {window+5p} 1 {window+10p} 0 {window+15p} 1
+ {window+20p} 0 {window+25p} 1 {window+30p} 0 {window+35p} 1 {window+40p} 0 {window+45p} 1
+ {window+50p} 0 {window+55p} 1 {window+60p} 0 {window+65p} 1 {window+70p} 0 {window+75p} 1
+ {window+80p} 0 {window+85p} 1 {window+90p} 0 {window+95p} 1 {window+100p} 0 {window+105p} 1
+ {window+110p} 0 {window+115p} 1 {window+120p} 0 {window+125p} 1 {window+130p} 0 {window+135p} 1
+ {window+140p} 0 {window+540p} 1 {window+545p} 0 {window+550p} 1 {window+555p} 0 {window+560p} 1
+ {window+565p} 0 {window+570p} 1 {window+575p} 0 {window+580p} 1 {window+585p} 0 {window+590p} 1
+ {window+595p} 0 {window+600p} 1 {window+605p} 0 {window+610p} 1 {window+615p} 0 {window+620p} 1
+ {window+625p} 0 {window+630p} 1 {window+635p} 0 {window+640p} 1 {window+645p} 0 {window+650p} 1
+ {window+655p} 0 {window+660p} 1 {window+665p} 0 {window+670p} 1 {window+675p} 0 {window+680p} 1
+ {window+685p} 0 {window+690p} 1 {window+695p} 0 {window+700p} 1 {window+705p} 0 {window+710p} 1
+ {window+715p} 0 {window+720p} 1 {window+725p} 0 {window+730p} 1 {window+735p} 0 {window+740p} 1
+ {window+745p} 0 {window+750p} 1 {window+755p} 0 {window+760p} 1 {window+765p} 0 {window+770p} 1
+ {window+775p} 0 {window+780p} 1 {window+785p} 0 {window+790p} 1 {window+795p} 0 {window+800p} 1 10n 0) r=0
rbreak breakpoints 0 1meg

vrst rst_n 0 pwl(0 0 {release} 0 {release + 50p} {vddl})
.include benches/common/logic.sp
