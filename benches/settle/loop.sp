* settling loop, behavioural ring and divider fitted at the corner
* from the bench: ref_delay, release (rst_n), the ring's period polynomial period_c0, period_c1,
* period_c2 (ps) about fine_origin, prop_unit, target_hz, ratio, divider_delay, start_phase,
* comparison (first reference edge at the detector)
.include benches/settle/detector.sp

* A divided edge that reaches the detector within a 12.9 ps trap step can collapse the time
* step. A breakpoint every 5 ps from 60 ps before to 140 ps after each rising and falling
* divided edge restarts the integration there with a short step.
vbreak breakpoints 0 pwl(0 0 {comparison-60p} 0 {comparison-55p} 1 {comparison-50p} 0 {comparison-45p} 1 {comparison-40p} 0
+ {comparison-35p} 1 {comparison-30p} 0 {comparison-25p} 1 {comparison-20p} 0 {comparison-15p} 1 {comparison-10p} 0
+ {comparison-5p} 1 {comparison+0p} 0 {comparison+5p} 1 {comparison+10p} 0 {comparison+15p} 1 {comparison+20p} 0
+ {comparison+25p} 1 {comparison+30p} 0 {comparison+35p} 1 {comparison+40p} 0 {comparison+45p} 1 {comparison+50p} 0
+ {comparison+55p} 1 {comparison+60p} 0 {comparison+65p} 1 {comparison+70p} 0 {comparison+75p} 1 {comparison+80p} 0
+ {comparison+85p} 1 {comparison+90p} 0 {comparison+95p} 1 {comparison+100p} 0 {comparison+105p} 1 {comparison+110p} 0
+ {comparison+115p} 1 {comparison+120p} 0 {comparison+125p} 1 {comparison+130p} 0 {comparison+135p} 1 {comparison+140p} 0
+ {comparison+5n-60p} 1 {comparison+5n-55p} 0 {comparison+5n-50p} 1 {comparison+5n-45p} 0 {comparison+5n-40p} 1 {comparison+5n-35p} 0
+ {comparison+5n-30p} 1 {comparison+5n-25p} 0 {comparison+5n-20p} 1 {comparison+5n-15p} 0 {comparison+5n-10p} 1 {comparison+5n-5p} 0
+ {comparison+5n+0p} 1 {comparison+5n+5p} 0 {comparison+5n+10p} 1 {comparison+5n+15p} 0 {comparison+5n+20p} 1 {comparison+5n+25p} 0
+ {comparison+5n+30p} 1 {comparison+5n+35p} 0 {comparison+5n+40p} 1 {comparison+5n+45p} 0 {comparison+5n+50p} 1 {comparison+5n+55p} 0
+ {comparison+5n+60p} 1 {comparison+5n+65p} 0 {comparison+5n+70p} 1 {comparison+5n+75p} 0 {comparison+5n+80p} 1 {comparison+5n+85p} 0
+ {comparison+5n+90p} 1 {comparison+5n+95p} 0 {comparison+5n+100p} 1 {comparison+5n+105p} 0 {comparison+5n+110p} 1 {comparison+5n+115p} 0
+ {comparison+5n+120p} 1 {comparison+5n+125p} 0 {comparison+5n+130p} 1 {comparison+5n+135p} 0 {comparison+5n+140p} 1 10n 0) r=0
rbreak breakpoints 0 1meg
.option klu

vrst rst_n 0 pwl(0 0 {release} 0 {release + 50p} {vddl})
.include benches/common/logic.sp

* behavioural ring
bfine fine_code 0 v=(v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3) + 16*v(fine4)
+ + 32*v(fine5) + 64*v(fine6) + 128*v(fine7))/{vddl}
bunits prop_units 0 v=(3*{vddl} - v(prop_ctl0) - 2*v(prop_ctl1))/{vddl}
bfineoffset fine_offset 0 v=v(fine_code) - {fine_origin}
bfrequency ring_hz 0 v=1e12*(1 - {prop_unit}*v(prop_units))
+ /({period_c0} + {period_c1}*v(fine_offset) + {period_c2}*v(fine_offset)*v(fine_offset))

* Integrating the whole phase loses picoseconds to the solver's tolerances, so only the
* deviation from target_hz is integrated, in cycles.
bdeviation 0 deviation i=1e-9*(v(ring_hz) - {target_hz})
cdeviation deviation 0 1n
rdeviation deviation 0 1e12
.ic v(deviation)=0
bring ring 0 v=sin(2*pi*({target_hz}*time + v(deviation) + {start_phase}))

* behavioural divider with the fitted delay, a cml output through its load resistors
.param divider_swing=0.3 divider_sharpness={6.283185307179586*20p*target_hz/ratio}
bphase divided_phase 0 v=sin(2*pi*({target_hz}*(time - {divider_delay}) + v(deviation) + {start_phase})/{ratio})
bdivp divp_source 0 v={vdd - divider_swing/2} + {divider_swing/2}*tanh(v(divided_phase)/{divider_sharpness})
bdivn divn_source 0 v={vdd - divider_swing/2} - {divider_swing/2}*tanh(v(divided_phase)/{divider_sharpness})
rdivp divp_source divp 750
rdivn divn_source divn 750
