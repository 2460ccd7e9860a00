bbpd: delay, offset and resolution of the sampler with ref_buf in front
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../analog/bias.sp
.include ../../analog/ref_buf.sp
.include ../../analog/bbpd.sp
.param vdd=2.5 vddl=1.2
.param tref=20n tdiv=10n tdel=1.2n tedge=150p
.option method=trap rshunt=1e9

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vdut vdd_dut 0 {vdd}
vdutl vddl_dut 0 {vddl}
xbias vdd 0 vddl nb_dco nb_div nb_pd nb_buf bias

* reference through 50 ohm and ref_buf
vref src 0 pulse(0 {vddl} 2n {tedge} {tedge} {5n-tedge} {tref})
rref src ref_in 50
xrefbuf vdd vddl 0 ref_in refp refn nb_pd ref_buf

* divided clock from a cml stage standing in for the divider
vdp sdp 0 pulse({vdd-0.4} {vdd} {2n+tdel} 40p 40p {5n-40p} {tdiv})
vdn sdn 0 pulse({vdd} {vdd-0.4} {2n+tdel} 40p 40p {5n-40p} {tdiv})
rdp sdp gdp 50
rdn sdn gdn 50
xqdp divn gdp dtail 0 npn13G2 Nx=1 selft=0 dtemp=1
xqdn divp gdn dtail 0 npn13G2 Nx=1 selft=0 dtemp=1
xrdp vdd divp 0 rppd w=1u l=5.8u b=0
xrdn vdd divn 0 rppd w=1u l=5.8u b=0
xmdt dtail nb_div 0 0 sg13_hv_nmos w=20u l=1u ng=2
xcdp divp 0 cparasitic c=10f
xcdn divn 0 cparasitic c=10f

xdut vdd_dut vddl_dut 0 refp refn divp divn decision decision_n nb_pd bbpd

* loads: logic input, and the proportional switch gates
xlp lo decision vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xln lo decision 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xcl decision 0 cparasitic c=5f
xpp po decision_n vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xpn po decision_n 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp decision_n 0 cparasitic c=50f

.control
set num_threads=1

* toggling run: a reference edge every other divided edge
tran 5p 44n
let vref = v(refp) - v(refn)
let vdiv = v(divp) - v(divn)
meas tran vl find v(vddl) at=1n
let half = 0.5*vl
meas tran t_ref when vref=0 rise=2
meas tran t_div when vdiv=0 rise=3
meas tran t_div_next when vdiv=0 rise=4
meas tran t_dec_r when v(decision)=$&half rise=1 td=22n
meas tran t_dec_f when v(decision)=$&half fall=1 td=32n
meas tran t_decn_f when v(decision_n)=$&half fall=1 td=22n
meas tran i_vdd avg i(vdut) from=22n to=42n
meas tran i_vddl avg i(vdutl) from=22n to=42n
let clk_to_decision_rise_ps = (t_dec_r - t_div)*1e12
let clk_to_decision_fall_ps = (t_dec_f - t_div_next)*1e12
let clk_to_decision_n_ps = (t_decn_f - t_div)*1e12
let early_ps = (t_ref - t_div)*1e12
let vdd_ma = -i_vdd*1e3
let vddl_ua = -i_vddl*1e6
print early_ps clk_to_decision_rise_ps clk_to_decision_fall_ps clk_to_decision_n_ps vdd_ma vddl_ua

* sweep: the divided clock slides 2 ps a cycle past the reference
* The stand-in divider stage adds about 35 ps, so the sweep starts near 25 ps early.
let start = t_ref - 22n - 35p - 25p
alterparam tref = 10n
alterparam tdiv = 10.002n
alterparam tdel = $&start
reset
tran 5p 262n
let vref = v(refp) - v(refn)
let vdiv = v(divp) - v(divn)
let rail = v(vddl)
let late = vector(25)
let level = vector(25)
let resolved = vector(25)
let k = 0
while k < 25
  let n = k + 1
  meas tran tr when vref=0 rise=$&n
  meas tran td when vdiv=0 rise=$&n
  let tsample = td + 4.4n
  let tnext = td + 10n - 10p
  meas tran dk find v(decision) at=$&tsample
  meas tran dn find v(decision) at=$&tnext
  let late[k] = (td - tr)*1e12
  let level[k] = dk/rail[0]
  let resolved[k] = abs(dn/rail[0] - 0.5) gt 0.4
  let k = k + 1
end
let flips = 0
let offset_ps = 0
let k = 1
while k < 25
  if (level[k] gt 0.5) & (level[k-1] lt 0.5)
    let flips = flips + 1
    let offset_ps = -0.5*(late[k] + late[k-1])
  end
  let k = k + 1
end
let unresolved = 25 - 25*mean(resolved)
print flips offset_ps unresolved
.endc
.end
