divider: N = 31 at 3.1 GHz from the divider testbench, self-heating table
.include analog/bias.sp
.include analog/div23_first.sp
.include analog/div23.sp
.include analog/bbpd.sp
.include analog/cml2cmos.sp
.param fclk=3.1g
.include divider_tb.sp

* ratio bits for N = 31
vp0 ps0 0 {vddl}
vp1 ps1 0 {vddl}
vp2 ps2 0 {vddl}
vp3 ps3 0 {vddl}

* quiet reference at the detector, held at its cml levels
xrhp vdd refp 0 rppd w=2u l=5.6u b=0
xrhn vdd refn 0 rppd w=2u l=5.6u b=0
xrhd refn 0 0 rppd w=0.5u l=10.6u b=0

.control
set num_threads=1

* The thermal nodes settle with about 5 ns, so the last two divided periods of 45 ns are read.
tran 6.45p 45n 0 6.45p
let vdiv = v(divp) - v(divn)
let vfirst = v(xdiv.ck2p) - v(xdiv.ck2n)
meas tran t_first when vdiv=0 rise=1 td=24n
meas tran t_last when vdiv=0 rise=3 td=24n
meas tran i_div avg i(vdiv) from=25n to=45n
meas tran div_max max v(divp) from=25n
meas tran div_min min v(divp) from=25n
meas tran first_max max v(xdiv.ck2p) from=25n
meas tran first_min min v(xdiv.ck2p) from=25n
meas tran rise_first_clock avg v(xdiv.xcell1.xqa6.t) from=25n
meas tran rise_first_follower avg v(xdiv.xcell1.xqfp.t) from=25n
meas tran rise_retimer_clock avg v(xdiv.xqt5.t) from=25n
meas tran rise_retimer_output avg v(xdiv.xqo1.t) from=25n
let div_mhz = 2e-6/(t_last - t_first)
let div_ma = -i_div*1e3
let div_swing_mv = (div_max - div_min)*1e3
let first_swing_mv = (first_max - first_min)*1e3
print div_mhz div_ma div_swing_mv first_swing_mv
print rise_first_clock rise_first_follower rise_retimer_clock rise_retimer_output
.endc
.end
