* breakpoints about the divided clock's edges at the detector, for inclusion by a loop testbench
* The bench sets bp_rise and bp_fall, the rising and falling divided edges' arrival modulo the
* 10 ns reference period. Newton fails now and then at those edges, at every step size. A
* breakpoint every 5 ps from 60 ps before to 140 ps after the rising edge, and to 200 ps after
* the falling edge, restarts the integration there with a short step.
vbreak breakpoints 0 pwl(0 0 {bp_rise-60p} 0 {bp_rise-55p} 1 {bp_rise-50p} 0 {bp_rise-45p} 1
+ {bp_rise-40p} 0 {bp_rise-35p} 1 {bp_rise-30p} 0 {bp_rise-25p} 1 {bp_rise-20p} 0 {bp_rise-15p} 1
+ {bp_rise-10p} 0 {bp_rise-5p} 1 {bp_rise+0p} 0 {bp_rise+5p} 1 {bp_rise+10p} 0 {bp_rise+15p} 1
+ {bp_rise+20p} 0 {bp_rise+25p} 1 {bp_rise+30p} 0 {bp_rise+35p} 1 {bp_rise+40p} 0 {bp_rise+45p} 1
+ {bp_rise+50p} 0 {bp_rise+55p} 1 {bp_rise+60p} 0 {bp_rise+65p} 1 {bp_rise+70p} 0 {bp_rise+75p} 1
+ {bp_rise+80p} 0 {bp_rise+85p} 1 {bp_rise+90p} 0 {bp_rise+95p} 1 {bp_rise+100p} 0 {bp_rise+105p} 1
+ {bp_rise+110p} 0 {bp_rise+115p} 1 {bp_rise+120p} 0 {bp_rise+125p} 1 {bp_rise+130p} 0
+ {bp_rise+135p} 1 {bp_rise+140p} 0 {bp_fall-60p} 1 {bp_fall-55p} 0 {bp_fall-50p} 1 {bp_fall-45p} 0
+ {bp_fall-40p} 1 {bp_fall-35p} 0 {bp_fall-30p} 1 {bp_fall-25p} 0 {bp_fall-20p} 1 {bp_fall-15p} 0
+ {bp_fall-10p} 1 {bp_fall-5p} 0 {bp_fall+0p} 1 {bp_fall+5p} 0 {bp_fall+10p} 1 {bp_fall+15p} 0
+ {bp_fall+20p} 1 {bp_fall+25p} 0 {bp_fall+30p} 1 {bp_fall+35p} 0 {bp_fall+40p} 1 {bp_fall+45p} 0
+ {bp_fall+50p} 1 {bp_fall+55p} 0 {bp_fall+60p} 1 {bp_fall+65p} 0 {bp_fall+70p} 1 {bp_fall+75p} 0
+ {bp_fall+80p} 1 {bp_fall+85p} 0 {bp_fall+90p} 1 {bp_fall+95p} 0 {bp_fall+100p} 1 {bp_fall+105p} 0
+ {bp_fall+110p} 1 {bp_fall+115p} 0 {bp_fall+120p} 1 {bp_fall+125p} 0 {bp_fall+130p} 1
+ {bp_fall+135p} 0 {bp_fall+140p} 1 {bp_fall+145p} 0 {bp_fall+150p} 1 {bp_fall+155p} 0
+ {bp_fall+160p} 1 {bp_fall+165p} 0 {bp_fall+170p} 1 {bp_fall+175p} 0 {bp_fall+180p} 1
+ {bp_fall+185p} 0 {bp_fall+190p} 1 {bp_fall+195p} 0 {bp_fall+200p} 1 10n 0) r=0
rbreak breakpoints 0 1meg
