* co-simulated logic, for inclusion by a loop testbench
* The bench links the cosim build it needs to pll_cosim.so in its run folder, drives rst_n, and
* sets mask_<pin> to each ratio and code bit's reset value (0 or 1).
* The bridges stand for kit standard cells at 1.2 v; XSPICE defaults to 1 ns of delay and edge.

.model to_logic adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=20p fall_delay=20p
.model from_logic dac_bridge out_low=0 out_high={vddl} t_rise=80p t_fall=80p
.model logic d_cosim simulation="./pll_cosim.so" delay=100p

* pll_cosim takes {ref, div, decision, rst_n, reg_we, reg_addr[3:0], reg_wdata[7:0]}
* and gives {lock, alarm_freq, alarm_ref, bias_en, p[3:0], prop_seg[3:0], band[5:0], fine[7:0], reg_rdata[7:0]}
vlogic_zero logic_zero 0 0
abridge_in [ref_in div_clk decision rst_n logic_zero] [d_ref d_div d_decision d_rst_n d_zero] to_logic
alogic [d_ref d_div d_decision d_rst_n d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero]
+ [d_lock d_alarm_freq d_alarm_ref d_bias_en d_p3 d_p2 d_p1 d_p0 d_prop_seg3 d_prop_seg2 d_prop_seg1 d_prop_seg0
+ d_band5 d_band4 d_band3 d_band2 d_band1 d_band0 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1 d_rdata0] logic
abridge_out [d_lock d_prop_seg3 d_prop_seg2 d_prop_seg1 d_prop_seg0] [lock prop_seg3 prop_seg2 prop_seg1 prop_seg0] from_logic

* The build sends the ratio and codes as their difference from the reset values (pll_cosim's
* CODES_FROM_RESET), since d_cosim holds its outputs at zero through the operating point. A bit
* whose reset value is 1 takes a bridge with its levels swapped.
.model to_p3 dac_bridge out_low={vddl*mask_p3} out_high={vddl*(1-mask_p3)} t_rise=80p t_fall=80p
.model to_p2 dac_bridge out_low={vddl*mask_p2} out_high={vddl*(1-mask_p2)} t_rise=80p t_fall=80p
.model to_p1 dac_bridge out_low={vddl*mask_p1} out_high={vddl*(1-mask_p1)} t_rise=80p t_fall=80p
.model to_p0 dac_bridge out_low={vddl*mask_p0} out_high={vddl*(1-mask_p0)} t_rise=80p t_fall=80p
.model to_band5 dac_bridge out_low={vddl*mask_band5} out_high={vddl*(1-mask_band5)} t_rise=80p t_fall=80p
.model to_band4 dac_bridge out_low={vddl*mask_band4} out_high={vddl*(1-mask_band4)} t_rise=80p t_fall=80p
.model to_band3 dac_bridge out_low={vddl*mask_band3} out_high={vddl*(1-mask_band3)} t_rise=80p t_fall=80p
.model to_band2 dac_bridge out_low={vddl*mask_band2} out_high={vddl*(1-mask_band2)} t_rise=80p t_fall=80p
.model to_band1 dac_bridge out_low={vddl*mask_band1} out_high={vddl*(1-mask_band1)} t_rise=80p t_fall=80p
.model to_band0 dac_bridge out_low={vddl*mask_band0} out_high={vddl*(1-mask_band0)} t_rise=80p t_fall=80p
.model to_fine7 dac_bridge out_low={vddl*mask_fine7} out_high={vddl*(1-mask_fine7)} t_rise=80p t_fall=80p
.model to_fine6 dac_bridge out_low={vddl*mask_fine6} out_high={vddl*(1-mask_fine6)} t_rise=80p t_fall=80p
.model to_fine5 dac_bridge out_low={vddl*mask_fine5} out_high={vddl*(1-mask_fine5)} t_rise=80p t_fall=80p
.model to_fine4 dac_bridge out_low={vddl*mask_fine4} out_high={vddl*(1-mask_fine4)} t_rise=80p t_fall=80p
.model to_fine3 dac_bridge out_low={vddl*mask_fine3} out_high={vddl*(1-mask_fine3)} t_rise=80p t_fall=80p
.model to_fine2 dac_bridge out_low={vddl*mask_fine2} out_high={vddl*(1-mask_fine2)} t_rise=80p t_fall=80p
.model to_fine1 dac_bridge out_low={vddl*mask_fine1} out_high={vddl*(1-mask_fine1)} t_rise=80p t_fall=80p
.model to_fine0 dac_bridge out_low={vddl*mask_fine0} out_high={vddl*(1-mask_fine0)} t_rise=80p t_fall=80p
abridge_p3 [d_p3] [p3] to_p3
abridge_p2 [d_p2] [p2] to_p2
abridge_p1 [d_p1] [p1] to_p1
abridge_p0 [d_p0] [p0] to_p0
abridge_band5 [d_band5] [band5] to_band5
abridge_band4 [d_band4] [band4] to_band4
abridge_band3 [d_band3] [band3] to_band3
abridge_band2 [d_band2] [band2] to_band2
abridge_band1 [d_band1] [band1] to_band1
abridge_band0 [d_band0] [band0] to_band0
abridge_fine7 [d_fine7] [fine7] to_fine7
abridge_fine6 [d_fine6] [fine6] to_fine6
abridge_fine5 [d_fine5] [fine5] to_fine5
abridge_fine4 [d_fine4] [fine4] to_fine4
abridge_fine3 [d_fine3] [fine3] to_fine3
abridge_fine2 [d_fine2] [fine2] to_fine2
abridge_fine1 [d_fine1] [fine1] to_fine1
abridge_fine0 [d_fine0] [fine0] to_fine0

* XSPICE cuts trtol to 1 when event devices are present, which costs time and gained no
* accuracy in the loop runs
.option xtrtol=7
