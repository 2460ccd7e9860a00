ring: oscillator at 3.1 GHz with its taps and the output buffer, self-heating table
.include analog/bias.sp
.include analog/dco_cell.sp
.include analog/dco_bank.sp
.include analog/dco_drivers.sp
.include analog/outbuf.sp
.include analog/dco.sp
.include fixture.sp
.include codes.sp

.control
set num_threads=1
op
print all

* The thermal nodes settle with about 5 ns, so the run is 40 ns and the last 8 ns are read.
tran 6.45p 40n 0 6.45p
let vclk = v(clkp) - v(clkn)
let vout = v(outp) - v(outn)
meas tran t_first when vclk=0 rise=1 td=32n
meas tran t_last when vclk=0 rise=21 td=32n
meas tran out_rise when vout=0 rise=1 td=32n
meas tran out_fall when vout=0 fall=1 td=$&out_rise
meas tran out_next when vout=0 rise=1 td=$&out_fall
meas tran ring_max max v(xdco.ring1p) from=32n
meas tran ring_min min v(xdco.ring1p) from=32n
meas tran tap_max max v(clkp) from=32n
meas tran tap_min min v(clkp) from=32n
meas tran out_max max v(outp) from=32n
meas tran out_min min v(outp) from=32n
meas tran i_dco avg i(vdd_dco) from=32n
meas tran i_buf avg i(vdd_buf) from=32n
meas tran i_bias avg i(vdd_bias) from=32n
meas tran rise_ring avg v(xdco.xcell1.xq1.t) from=32n
meas tran rise_tap avg v(xdco.xqo1.t) from=32n
meas tran rise_out_follower avg v(xout.xqfp.t) from=32n
meas tran rise_out_pair avg v(xout.xq1.t) from=32n
let ring_ghz = 20e-9/(t_last - t_first)
let duty_pct = 100*(out_fall - out_rise)/(out_next - out_rise)
let ring_swing_mv = (ring_max - ring_min)*1e3
let tap_swing_mv = (tap_max - tap_min)*1e3
let out_swing_mv = (out_max - out_min)*1e3
let dco_ma = -i_dco*1e3
let buf_ma = -i_buf*1e3
let bias_ma = -i_bias*1e3
print ring_ghz duty_pct ring_swing_mv tap_swing_mv out_swing_mv dco_ma buf_ma bias_ma
print rise_ring rise_tap rise_out_follower rise_out_pair
.endc
.end
