* one ring cell held at a bias point of the cycle, for the noise current into its outp node
* The bench alters every source to the node voltages of cell 1 at one phase of the cycle. outp
* is held through vhold, and hsense turns the current in it into volts (1 ohm, no noise).

vdd vdd 0 {vdd}
vinp inp 0 dc {vdd-0.15} ac 1
vinn inn 0 dc {vdd-0.15}
vnbias nbias 0 dc 0.7
voutp outp 0 dc {vdd-0.15}
voutn outn 0 dc {vdd-0.15}
hsense sense 0 voutp 1

xc vdd 0 inp inn outp outn nbias dco_cell
