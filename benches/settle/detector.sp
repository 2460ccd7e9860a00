* transistor reference buffer, detector and divided-clock converter of the settling bench
* from the bench: ref_delay (first reference edge at its source)
.include benches/settle/supplies.sp
.include benches/settle/start.sp

* reference, 1.2 v cmos with 150 ps edges through 50 ohm
vrefsrc refsrc 0 pulse(0 {vddl} {ref_delay} 150p 150p 4.85n 10n)
rref refsrc ref_in 50

xref vdd vddl 0 ref_in refp refn nb_pd ref_buf
xpd vdd vddl 0 refp refn divp divn decision decision_n nb_pd bbpd
xc2c vdd vddl 0 divp divn div_clk nb_pd cml2cmos

* wire loads as at the top level
xw1 refp 0 cparasitic c=8f
xw2 refn 0 cparasitic c=8f
xw3 divp 0 cparasitic c=12f
xw4 divn 0 cparasitic c=12f
xw9 decision_n 0 cparasitic c=15f
xw10 decision 0 cparasitic c=10f
xw11 div_clk 0 cparasitic c=10f

* the code drivers' proportional nand gates on decision_n
xmgn0a prop_ctl0 decision_n prop_stack0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xmgn0b prop_stack0 prop_seg0 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xmgp0a prop_ctl0 decision_n vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmgp0b prop_ctl0 prop_seg0 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmgn1a prop_ctl1 decision_n prop_stack1 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xmgn1b prop_stack1 prop_seg1 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xmgp1a prop_ctl1 decision_n vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmgp1b prop_ctl1 prop_seg1 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmgn2a prop_ctl2 decision_n prop_stack2 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xmgn2b prop_stack2 prop_seg2 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xmgp2a prop_ctl2 decision_n vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmgp2b prop_ctl2 prop_seg2 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmgn3a prop_ctl3 decision_n prop_stack3 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xmgn3b prop_stack3 prop_seg3 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xmgp3a prop_ctl3 decision_n vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xmgp3b prop_ctl3 prop_seg3 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
xw15 prop_ctl0 0 cparasitic c=30f
xw16 prop_ctl1 0 cparasitic c=30f
xw17 prop_ctl2 0 cparasitic c=30f
xw18 prop_ctl3 0 cparasitic c=30f
