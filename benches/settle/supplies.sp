* supplies and bias cell of the settling bench
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
xbias vdd 0 vddl nb_dco nb_div nb_pd nb_buf bias
