outbuf: swing and duty cycle at 3.1 GHz into 50 fF
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../analog/bias.sp
.include ../../analog/outbuf.sp
.param vdd=2.5 vddl=1.2
.param freq=3.1g
.option method=trap rshunt=1e9

vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vddl vddl 0 {vddl}
xbias vdd 0 vddl nb_dco nb_div nb_pd nb_buf bias

* ring node pair, about 300 mV single-ended
* Start a quarter period in. A balanced pair at time zero made the operating
* point fail at fast and cold under mismatch.
vrp rp 0 sin({vdd-0.2} 0.15 {freq} 0 0 90)
vrn rn 0 sin({vdd-0.2} 0.15 {freq} 0 0 270)
rrp rp gp 50
rrn rn gn 50

* output tap of the ring, as in the oscillator
xqtp clkn gp ttail 0 npn13G2 Nx=1 selft=0 dtemp=2
xqtn clkp gn ttail 0 npn13G2 Nx=1 selft=0 dtemp=2
xrtp vdd clkn 0 rppd w=2u l=5.6u b=0
xrtn vdd clkp 0 rppd w=2u l=5.6u b=0
xmtt ttail nb_dco 0 0 sg13_hv_nmos w=40u l=1u ng=4
xcwp clkp 0 cparasitic c=5f
xcwn clkn 0 cparasitic c=5f

xdut vdd_dut 0 clkp clkn outp outn nb_buf outbuf

* load
xclp outp 0 cparasitic c=50f
xcln outn 0 cparasitic c=50f

.control
set num_threads=1
tran 1p 6n
let vdiff = v(outp) - v(outn)
meas tran t_r1 when vdiff=0 rise=10
meas tran t_f1 when vdiff=0 fall=10
meas tran t_r2 when vdiff=0 rise=15
meas tran outp_max max v(outp) from=3n to=6n
meas tran outp_min min v(outp) from=3n to=6n
meas tran outn_max max v(outn) from=3n to=6n
meas tran outn_min min v(outn) from=3n to=6n
meas tran i_dut avg i(vdut) from=3n to=6n
let period = (t_r2 - t_r1)/5
let high = (t_f1 - t_r1) - period*floor((t_f1 - t_r1)/period)
let period_ps = period*1e12
let high_ps = high*1e12
let duty_pct = 100*high_ps/period_ps
let swing_p_mv = (outp_max - outp_min)*1e3
let swing_n_mv = (outn_max - outn_min)*1e3
let current_ma = -i_dut*1e3
print period_ps duty_pct swing_p_mv swing_n_mv current_ma
.endc
.end
