.subckt div23_first vdd vss ckp ckn modinn rst outp outn modoutp modoutn vref nbias

* clock followers
xqfp vdd ckp ckh vss npn13G2 Nx=1 selft=0 dtemp=2.5 $ drives four clock bases
xqfn vdd ckn ckl vss npn13G2 Nx=1 selft=0 dtemp=2.5
xmfp ckh nbias vss vss sg13_hv_nmos w=20u l=1u ng=2 $ 0.2 ma, falling edge into four bases in under 40 ps
xmfn ckl nbias vss vss sg13_hv_nmos w=20u l=1u ng=2

* latch a, open while ck is low, d = not q and not s
xra1 vdd a vss rppd w=5u l=12u b=0 $ 300 mv at 0.5 ma, same l in every latch so swings track
xra2 vdd ab vss rppd w=5u l=12u b=0
xqa1 a outp ear vss npn13G2 Nx=1 selft=0 dtemp=1 $ minimum emitter, far below peak-ft current
xqa2 a s ear vss npn13G2 Nx=1 selft=0 dtemp=1
xqa3 ab vref ear vss npn13G2 Nx=1 selft=0 dtemp=1
xqa4 ab a eah vss npn13G2 Nx=1 selft=0 dtemp=1
xqa5 a ab eah vss npn13G2 Nx=1 selft=0 dtemp=1
xqa6 ear ckl eat vss npn13G2 Nx=1 selft=0 dtemp=2
xqa7 eah ckh eat vss npn13G2 Nx=1 selft=0 dtemp=2
xma eat nbias vss vss sg13_hv_nmos w=50u l=1u ng=5 $ loop latch, 0.5 ma

* latch b, open while ck is high, the cell output
xrb1 vdd outp vss rppd w=5u l=12u b=0
xrb2 vdd outn vss rppd w=5u l=12u b=0
xqb1 outn a ebr vss npn13G2 Nx=1 selft=0 dtemp=1
xqb2 outp ab ebr vss npn13G2 Nx=1 selft=0 dtemp=1
xqb3 outn outp ebh vss npn13G2 Nx=1 selft=0 dtemp=1
xqb4 outp outn ebh vss npn13G2 Nx=1 selft=0 dtemp=1
xqb5 ebr ckh ebt vss npn13G2 Nx=1 selft=0 dtemp=2
xqb6 ebh ckl ebt vss npn13G2 Nx=1 selft=0 dtemp=2
xmb ebt nbias vss vss sg13_hv_nmos w=50u l=1u ng=5 $ loop latch, 0.5 ma

* latch m, open while ck is low, d = modin and q
xrm1 vdd modoutp vss rppd w=3u l=12u b=0 $ 300 mv at 0.3 ma
xrm2 vdd modoutn vss rppd w=3u l=12u b=0
xqm1 modoutp modinn emr vss npn13G2 Nx=1 selft=0 dtemp=0.5
xqm2 modoutp outn emr vss npn13G2 Nx=1 selft=0 dtemp=0.5
xqm3 modoutn vref emr vss npn13G2 Nx=1 selft=0 dtemp=0.5
xqm4 modoutn modoutp emh vss npn13G2 Nx=1 selft=0 dtemp=0.5
xqm5 modoutp modoutn emh vss npn13G2 Nx=1 selft=0 dtemp=0.5
xqm6 emr ckl emt vss npn13G2 Nx=1 selft=0 dtemp=1.5
xqm7 emh ckh emt vss npn13G2 Nx=1 selft=0 dtemp=1.5
xmm emt nbias vss vss sg13_hv_nmos w=30u l=1u ng=3 $ end-of-cycle latch, has a full period to settle

* latch s, open while ck is high, d = m
* the reset device shares the clock level and takes the whole tail while rst sits near vdd, so p = 0 holds s low
xrs1 vdd s vss rppd w=3u l=12u b=0
xrs2 vdd sb vss rppd w=3u l=12u b=0
xqs1 sb modoutp esr vss npn13G2 Nx=1 selft=0 dtemp=0.5
xqs2 s modoutn esr vss npn13G2 Nx=1 selft=0 dtemp=0.5
xqs3 sb s esh vss npn13G2 Nx=1 selft=0 dtemp=0.5
xqs4 s sb esh vss npn13G2 Nx=1 selft=0 dtemp=0.5
xqs5 esr ckh est vss npn13G2 Nx=1 selft=0 dtemp=1
xqs6 esh ckl est vss npn13G2 Nx=1 selft=0 dtemp=1
xqs7 s rst est vss npn13G2 Nx=1 selft=0 dtemp=0
xms est nbias vss vss sg13_hv_nmos w=30u l=1u ng=3 $ end-of-cycle latch

.ends div23_first
