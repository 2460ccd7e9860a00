stage: a small deck in the form of the periphery decks
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include ../../analog/bias.sp
.include ../../analog/ref_buf.sp
.param vdd=2.5 vddl=1.2
.param tedge=150p width={2*tedge} vddl_edge=40p
.option method=trap rshunt=1e9

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
xbias vdd 0 vddl nb_dco nb_div nb_pd nb_buf bias

.control
set num_threads=1
tran 1p 4n
meas tran i_vdd avg i(vdd) from=1n to=4n
let vdd_ma = -i_vdd*1e3
let swing_mv = 300
print vdd_ma swing_mv
print swing_mv
.endc
.end
