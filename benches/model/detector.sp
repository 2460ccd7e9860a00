* reference buffer and detector of the model's block measurements, clocked by the divider at n = 16
* from the bench: fclk (divider input), tref (reference period), ref_delay (first reference edge
* at its source), and the bias cell's operating point
.include benches/divider/divider_tb.sp
.param tedge=150p

* ratio 16 from the logic
vp0 ps0 0 0
vp1 ps1 0 0
vp2 ps2 0 0
vp3 ps3 0 0

* reference, 1.2 v cmos through 50 ohm
vref src 0 pulse(0 {vddl} {ref_delay} {tedge} {tedge} {tref/2-tedge} {tref})
rref src ref_in 50
xref vdd vddl 0 ref_in refp refn nb_pd ref_buf

* logic input on decision, proportional gates on decision_n
xlp lo decision vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xln lo decision 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xpp po decision_n vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xpn po decision_n 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp decision_n 0 cparasitic c=30f
