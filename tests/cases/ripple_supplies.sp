* supplies of a loop testbench
vvdd vdd 0 {vdd}
vvddosc vdd_osc 0 {vdd}
vvddl vddl 0 {vddl}
