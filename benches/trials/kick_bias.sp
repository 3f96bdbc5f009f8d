dinsplit bias trial: the supply kick on the bias block with four sections as load
* A trial deck outside CI, 10 s a run. vdd behind its package and the top level's damped
* decoupling (dcn arrays), the sections' lines fed from vdd, one 20 mA kick for 1 ns at
* 20 ns. The bias is benches/trials/bias_trial.inc, a copy of the cell with its
* capacitors as parameters. The AC run gives vbce and a CE base per 100 mV on vdd.
.include spice/dinsplit.spice
.include benches/trials/bias_trial.inc
.param kick=1 dcw=180e-6 drw=20e-6 drl=0.2e-6 cft=4.6e-6 cqw=70.7e-6 rql=1e-6 cc1=57.7e-6 cff=16e-6
.param cvb=1e-6 rvb=1e-3 rinj=1e-3 cinj=1e-6 cbw=1e-6 dcn=2 cpb=1e-6 mw=1e-6 ml=1e-6
.subckt section_load pc pi vcf vcr vbce vss
xforward1 xf bf vss vss npn13G2 Nx=8
xforward2 xf bf vss vss npn13G2 Nx=8
xforwardcascode pi cbf xf vss npn13G2 Nx=4
xreverse1 xr br vss vss npn13G2 Nx=8
xreverse2 xr br vss vss npn13G2 Nx=8
xreversecascode pc cbr xr vss npn13G2 Nx=4
xc1f pc bf cap_cmim w=11.5e-6 l=11.5e-6 m=1
xc1r pi br cap_cmim w=11.5e-6 l=11.5e-6 m=1
xrbf1 vbce mf vss rppd w=1.48e-6 l=0.5e-6 m=1 b=0
xrbf2 mf bf vss rppd w=1e-6 l=1.8e-6 m=1 b=0
xcmf mf vss cap_cmim w=51.6e-6 l=51.6e-6 m=1
xrbr1 vbce mr vss rppd w=1.48e-6 l=0.5e-6 m=1 b=0
xrbr2 mr br vss rppd w=1e-6 l=1.8e-6 m=1 b=0
xcmr mr vss cap_cmim w=51.6e-6 l=51.6e-6 m=1
xrcf vcf cbf vss rppd w=2e-6 l=0.7e-6 m=1 b=0
xcbf cbf dbf cap_cmim w=18.2e-6 l=18.2e-6 m=1
xrdf dbf vss vss rppd w=11.5e-6 l=0.5e-6 m=1 b=0
xrcr vcr cbr vss rppd w=2e-6 l=0.7e-6 m=1 b=0
xcbr cbr dbr cap_cmim w=18.2e-6 l=18.2e-6 m=1
xrdr dbr vss vss rppd w=11.5e-6 l=0.5e-6 m=1 b=0
.ends section_load

vsupply vdd_source 0 dc {vdd} ac 1
rpackage vdd_source vdd_package 0.5
lpackage vdd_package vdd 1n
lpackage_ground vss ground_package 0.5n
rpackage_ground ground_package 0 0.5
xdvdd vdd dvdd cap_cmim w={dcw} l={dcw} m={dcn}
xrvdd dvdd vss vss rppd w={drw} l={drl} b=0 m={dcn}
xbare vdd vss cap_cmim w={cbw} l={cbw}
xmos vss vdd vss vss sg13_hv_nmos w={mw} l={ml} ng=1 m=1
iref vdd iref 100u
ikick vdd vss pwl(0 0 20n 0 20.1n {20m*kick} 21n {20m*kick} 21.1n 0)

xbias iref vdd vbce vcas vbdet vss bias_trial cft={cft} cqw={cqw} rql={rql} cc1={cc1} cff={cff} cvb={cvb} rvb={rvb} rinj={rinj} cinj={cinj} cpb={cpb}

* lines
xfc common vdd vss feed
xtc common vss term
xfp path vdd vss feed
xtp path vss term

* four sections in a divider state
xforward cf vss vcas vcas sg13_hv_pmos w=20u l=0.45u ng=4 m=1
xreverse cr vdd vss vss sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xsection1 common path cf cr vbce vss section_load
xsection2 common path cf cr vbce vss section_load
xsection3 common path cf cr vbce vss section_load
xsection4 common path cf cr vbce vss section_load

.option method=gear rshunt=1e9 klu
.control
set num_threads=1
save v(vbce) v(vss) v(vdd) v(xbias.base) v(xbias.collector) v(xbias.clean) v(xsection1.bf) v(xsection1.mf) v(vcas) v(common)
* supply to vbce and to the CE base, mV per 100 mV of vdd
ac dec 40 10meg 3g
let hv = 100*(v(vbce) - v(vss))/(v(vdd) - v(vss))
let hb = 100*(v(xsection1.bf) - v(vss))/(v(vdd) - v(vss))
let hvm = mag(hv)
let hvp = 180/pi*cph(hv)
let hbm = mag(hb)
let hbp = 180/pi*cph(hb)
meas ac vbce50_mv find hvm at=50meg
meas ac vbce50_deg find hvp at=50meg
meas ac bf50_mv find hbm at=50meg
meas ac bf50_deg find hbp at=50meg
meas ac vbce150_mv find hvm at=150meg
meas ac vbce300_mv find hvm at=300meg
meas ac vbce600_mv find hvm at=600meg
meas ac vbce_peak_mv max hvm from=10meg to=3g
meas ac vbce_peak_hz when hvm=vbce_peak_mv
meas ac vbce100_mv find hvm at=100meg
meas ac vbce200_mv find hvm at=200meg
meas ac vbce1000_mv find hvm at=1g
meas ac bf300_mv find hbm at=300meg
tran 5p 50n 0 5p
let vb = v(vbce) - v(vss)
let sup = v(vdd) - v(vss)
let bf = v(xsection1.bf) - v(vss)
meas tran final find vb at=49.9n
meas tran bf_final find bf at=49.9n
meas tran before find vb at=19.9n
let dev = abs(vb - final)
meas tran vbce_late_v max dev from=20.5n to=49n
meas tran vbce_early_v max dev from=20n to=20.5n
let bdev = abs(bf - bf_final)
meas tran bf_late_v max bdev from=20.5n to=49n
meas tran vdd_least min sup from=20n to=30n
meas tran vdd_most max sup from=20n to=30n
let vbce_late_mv = 1e3*vbce_late_v
echo "vbce_late_mv = $&vbce_late_mv"
let bf_late_mv = 1e3*bf_late_v
echo "bf_late_mv = $&bf_late_mv"
set wr_singlescale
set wr_vecnames
let base = v(xbias.base) - v(vss)
let coll = v(xbias.collector) - v(vss)
let clean = v(xbias.clean) - v(vss)
let line = v(common) - v(vss)
linearize vb sup bf base coll clean line
wrdata kick_bias.dat vb sup bf base coll clean line
.endc
.end
