* settling loop, behavioural ring and divider fitted at the corner
* from the bench: ref_delay, release (rst_n), the ring's period polynomial period_c0, period_c1,
* period_c2 (ps) about fine_origin, prop_unit, target_hz, ratio, divider_delay, start_phase
.include benches/settle/detector.sp

.option klu

* Newton fails now and then at a divided edge against the behavioural divided clock, whatever the
* tolerances, unless trtol 1 has the truncation control cut the step before the edge.
.option trtol=1

vrst rst_n 0 pwl(0 0 {release} 0 {release + 50p} {vddl})
.include benches/common/logic.sp

* behavioural ring
bfine fine_code 0 v=(v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3) + 16*v(fine4)
+ + 32*v(fine5) + 64*v(fine6) + 128*v(fine7))/{vddl}
bunits prop_units 0 v=(15*{vddl} - v(prop_ctl0) - 2*v(prop_ctl1) - 4*v(prop_ctl2) - 8*v(prop_ctl3))/{vddl}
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
