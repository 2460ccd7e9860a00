.subckt div23 vdd vss ckp ckn modinn rst outp outn modoutp modoutn vref nbias toggle=3 swallow=2 follow=1

* clock followers
xqfp vdd ckp ckh vss npn13G2 Nx=1 selft=0 dtemp={follow*1}
xqfn vdd ckn ckl vss npn13G2 Nx=1 selft=0 dtemp={follow*1}
xmfp ckh nbias vss vss sg13_hv_nmos w={follow*10u} l=1u ng={follow} $ the clock runs at half the rate of the cell before
xmfn ckl nbias vss vss sg13_hv_nmos w={follow*10u} l=1u ng={follow}
xcwfp ckh vss cparasitic c=4f
xcwfn ckl vss cparasitic c=4f

* latch a, open while ck is low, d = not q and not s
xra1 vdd a vss rppd w={toggle*1u} l=12u b=0 $ width follows the tail, so every latch swings 300 mv
xra2 vdd ab vss rppd w={toggle*1u} l=12u b=0
xqa1 a outp ear vss npn13G2 Nx=1 selft=0 dtemp={toggle*0.2} $ minimum emitter, far below peak-ft current
xqa2 a s ear vss npn13G2 Nx=1 selft=0 dtemp={toggle*0.2}
xqa3 ab vref ear vss npn13G2 Nx=1 selft=0 dtemp={toggle*0.2}
xqa4 ab a eah vss npn13G2 Nx=1 selft=0 dtemp={toggle*0.2}
xqa5 a ab eah vss npn13G2 Nx=1 selft=0 dtemp={toggle*0.2}
xqa6 ear ckl eat vss npn13G2 Nx=1 selft=0 dtemp={toggle*0.5}
xqa7 eah ckh eat vss npn13G2 Nx=1 selft=0 dtemp={toggle*0.5}
xma eat nbias vss vss sg13_hv_nmos w={toggle*10u} l=1u ng={toggle} $ loop latch
xcwa1 a vss cparasitic c=2f
xcwa2 ab vss cparasitic c=2f

* latch b, open while ck is high, the cell output
xrb1 vdd outp vss rppd w={toggle*1u} l=12u b=0
xrb2 vdd outn vss rppd w={toggle*1u} l=12u b=0
xqb1 outn a ebr vss npn13G2 Nx=1 selft=0 dtemp={toggle*0.2}
xqb2 outp ab ebr vss npn13G2 Nx=1 selft=0 dtemp={toggle*0.2}
xqb3 outn outp ebh vss npn13G2 Nx=1 selft=0 dtemp={toggle*0.2}
xqb4 outp outn ebh vss npn13G2 Nx=1 selft=0 dtemp={toggle*0.2}
xqb5 ebr ckh ebt vss npn13G2 Nx=1 selft=0 dtemp={toggle*0.5}
xqb6 ebh ckl ebt vss npn13G2 Nx=1 selft=0 dtemp={toggle*0.5}
xmb ebt nbias vss vss sg13_hv_nmos w={toggle*10u} l=1u ng={toggle} $ loop latch
xcwb1 outp vss cparasitic c=3f
xcwb2 outn vss cparasitic c=3f

* latch m, open while ck is low, d = modin and q
xrm1 vdd modoutp vss rppd w={swallow*1u} l=12u b=0
xrm2 vdd modoutn vss rppd w={swallow*1u} l=12u b=0
xqm1 modoutp modinn emr vss npn13G2 Nx=1 selft=0 dtemp={swallow*0.15}
xqm2 modoutp outn emr vss npn13G2 Nx=1 selft=0 dtemp={swallow*0.15}
xqm3 modoutn vref emr vss npn13G2 Nx=1 selft=0 dtemp={swallow*0.15}
xqm4 modoutn modoutp emh vss npn13G2 Nx=1 selft=0 dtemp={swallow*0.15}
xqm5 modoutp modoutn emh vss npn13G2 Nx=1 selft=0 dtemp={swallow*0.15}
xqm6 emr ckl emt vss npn13G2 Nx=1 selft=0 dtemp={swallow*0.5}
xqm7 emh ckh emt vss npn13G2 Nx=1 selft=0 dtemp={swallow*0.5}
xmm emt nbias vss vss sg13_hv_nmos w={swallow*10u} l=1u ng={swallow} $ end-of-cycle latch, has a full period to settle
xcwm1 modoutp vss cparasitic c=2f
xcwm2 modoutn vss cparasitic c=2f

* latch s, open while ck is high, d = m
* the reset device shares the clock level and takes the whole tail while rst sits near vdd, so p = 0 holds s low
xrs1 vdd s vss rppd w={swallow*1u} l=12u b=0
xrs2 vdd sb vss rppd w={swallow*1u} l=12u b=0
xqs1 sb modoutp esr vss npn13G2 Nx=1 selft=0 dtemp={swallow*0.15}
xqs2 s modoutn esr vss npn13G2 Nx=1 selft=0 dtemp={swallow*0.15}
xqs3 sb s esh vss npn13G2 Nx=1 selft=0 dtemp={swallow*0.15}
xqs4 s sb esh vss npn13G2 Nx=1 selft=0 dtemp={swallow*0.15}
xqs5 esr ckh est vss npn13G2 Nx=1 selft=0 dtemp={swallow*0.5}
xqs6 esh ckl est vss npn13G2 Nx=1 selft=0 dtemp={swallow*0.5}
xqs7 s rst est vss npn13G2 Nx=1 selft=0 dtemp=0
xms est nbias vss vss sg13_hv_nmos w={swallow*10u} l=1u ng={swallow} $ end-of-cycle latch
xcws1 s vss cparasitic c=2f

.ends div23
