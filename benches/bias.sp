Dinsplit bias: beta-helper and vcas loop gains with the sections as load
.include spice/dinsplit.spice

* supplies
vsup supply 0 {vdd}
rsup supply vdd 0.2
vsupload supplyload 0 {vdd}
rsupload supplyload vddload 0.2
vgnd vss 0 0
iref vdd iref 100u

xbias iref vdd vbce vcas vbdet vss bias

* The real load: four sections in a divider state. Each has its forward pair
* active and its reverse CE idle and saturated, as in DIV_DUAL.
xforward cf vss vcas vcas sg13_hv_pmos w=20u l=0.45u ng=4 m=1
xreverse cr vdd vss vss sg13_hv_nmos w=10u l=0.45u ng=2 m=1
vsection vddload path1 0
* each with its emitter and ground metal, as in the top level
xcore1 vddload path1 cf cr vbce ground1 bda_core
rground1 ground1 vss {core_ground}
xcore2 vddload vddload cf cr vbce ground2 bda_core
rground2 ground2 vss {core_ground}
xcore3 vddload vddload cf cr vbce ground3 bda_core
rground3 ground3 vss {core_ground}
xcore4 vddload vddload cf cr vbce ground4 bda_core
rground4 ground4 vss {core_ground}

* detector sinks
vdetector detectorsupply 0 {vddl}
rdetector detectorsupply detector 0.2
vcopy detector dc1 0
xqd1 dc1 vbdet de1 vss npn13G2 Nx=1
xrd1 de1 vss vss rppd w=1e-6 l=3.6e-6 b=0 m=1
xqd2 detector vbdet de2 vss npn13G2 Nx=1
xrd2 de2 vss vss rppd w=1e-6 l=3.6e-6 b=0 m=1
xqd3 detector vbdet de3 vss npn13G2 Nx=1
xrd3 de3 vss vss rppd w=1e-6 l=3.6e-6 b=0 m=1
xqd4 detector vbdet de4 vss npn13G2 Nx=1
xrd4 de4 vss vss rppd w=1e-6 l=3.6e-6 b=0 m=1
xqd5 detector vbdet de5 vss npn13G2 Nx=1
xrd5 de5 vss vss rppd w=1e-6 l=3.6e-6 b=0 m=1
xqd6 detector vbdet de6 vss npn13G2 Nx=1
xrd6 de6 vss vss rppd w=1e-6 l=3.6e-6 b=0 m=1
xqd7 detector vbdet de7 vss npn13G2 Nx=1
xrd7 de7 vss vss rppd w=1e-6 l=3.6e-6 b=0 m=1
xqd8 detector vbdet de8 vss npn13G2 Nx=1
xrd8 de8 vss vss rppd w=1e-6 l=3.6e-6 b=0 m=1
xqd9 detector vbdet de9 vss npn13G2 Nx=1
xrd9 de9 vss vss rppd w=1e-6 l=3.6e-6 b=0 m=1
xqd10 detector vbdet de10 vss npn13G2 Nx=1
xrd10 de10 vss vss rppd w=1e-6 l=3.6e-6 b=0 m=1

* loop probes
* Tian's method (Tian et al., "Striving for small-signal stability", IEEE
* Circuits and Devices Magazine, 2001) needs a series source in the loop, and
* the cell has none. We inject its Norton equivalent across a resistor in the
* loop instead (RLS for the helper, RC for vcas). A replica of that resistor
* converts the test voltage into the current, so it must keep the cell's w and l.
vtesthelper testhelper 0 dc 0 ac 0
xreplicahelper testhelper replicahelper vss rppd w=0.5e-6 l=4.6e-6 b=0 m=1
vreplicahelper replicahelper 0 0
fhelper xbias.collector xbias.follower vreplicahelper 1
ihelper 0 xbias.follower dc 0 ac 0
vtestvcas testvcas 0 dc 0 ac 0
xreplicavcas testvcas replicavcas vss rppd w=0.5e-6 l=39.1e-6 b=0 m=1
vreplicavcas replicavcas 0 0
fvcas vcas xbias.sense vreplicavcas 1
ivcas 0 xbias.sense dc 0 ac 0

* Safe-operating-area warnings. Only the load's off reverse cascodes should
* warn, at vdd with their bases held low through 100 ohm (BVcer, not BVceo).
.option warn=1 maxwarns=1000

.control
set num_threads=1

* operating point
op
let section_ma = 1e3*i(vsection)
let vcas_v = v(vcas)
let vbce_v = v(vbce)
let vbdet_ua = 1e6*i(vcopy)
let current_ma = -1e3*i(vsup)
echo "section_ma = $&section_ma"
echo "vcas_v = $&vcas_v"
echo "vbce_v = $&vbce_v"
echo "vbdet_ua = $&vbdet_ua"
echo "current_ma = $&current_ma"

* loop gains
* Each loop is cut at the probe into a two-port, side x at the sensing node
* and side y at the resistor's far end. The voltage run and the current run
* give its y parameters, and the loop gain is (y12 + y21)/(y11 + y22).
set failed = 0

* helper loop
alter vtesthelper acmag=1
ac dec 20 1k 20g
let admittance = i(vreplicahelper)
let forward = v(xbias.collector) - v(xbias.follower) + 1
let sensed = v(xbias.follower)
set voltagerun = $curplot
alter vtesthelper acmag=0
alter ihelper acmag=1
ac dec 20 1k 20g
alter ihelper acmag=0
let admittance = {$voltagerun}.admittance
let iv = {$voltagerun}.forward*admittance
let vy = {$voltagerun}.sensed - 1
let vi = v(xbias.follower)
let ii = 1 + (v(xbias.collector) - v(xbias.follower))*admittance
let y11 = iv - vy*ii/vi
let y12 = ii/vi - y11
let y21 = -iv - vy*(1 - ii)/vi
let y22 = (1 - ii)/vi - y21
let gain = (y12 + y21)/(y11 + y22)
let gaindb = db(gain)
let phase = 180/pi*cph(gain)
let crossfirst = -1
let crosslast = -1
let phasefirst = 1000
let phaselast = 1000
meas ac crossfirst when gaindb=0 fall=1
meas ac crosslast when gaindb=0 fall=last
meas ac phasefirst find phase at=crossfirst
meas ac phaselast find phase at=crosslast
let margin = 180 + phasefirst
if phaselast < phasefirst
  let margin = 180 + phaselast
end
let crossover = crossfirst/1e6
if real(gain[0]) < 1 | crossfirst < 0 | crosslast < 0 | phasefirst > 999 | phaselast > 999
  echo "helper loop: no unity crossing, or positive feedback at low frequency"
  set failed = 1
  set marginhelper = 0
else
  echo "phase_margin_helper_deg = $&margin"
  echo "crossover_helper_mhz = $&crossover"
  set marginhelper = $&margin
end

* vcas loop
alter vtestvcas acmag=1
ac dec 20 1k 20g
let admittance = i(vreplicavcas)
let forward = v(vcas) - v(xbias.sense) + 1
let sensed = v(xbias.sense)
set voltagerun = $curplot
alter vtestvcas acmag=0
alter ivcas acmag=1
ac dec 20 1k 20g
alter ivcas acmag=0
let admittance = {$voltagerun}.admittance
let iv = {$voltagerun}.forward*admittance
let vy = {$voltagerun}.sensed - 1
let vi = v(xbias.sense)
let ii = 1 + (v(vcas) - v(xbias.sense))*admittance
let y11 = iv - vy*ii/vi
let y12 = ii/vi - y11
let y21 = -iv - vy*(1 - ii)/vi
let y22 = (1 - ii)/vi - y21
let gain = (y12 + y21)/(y11 + y22)
let gaindb = db(gain)
let phase = 180/pi*cph(gain)
let crossfirst = -1
let crosslast = -1
let phasefirst = 1000
let phaselast = 1000
meas ac crossfirst when gaindb=0 fall=1
meas ac crosslast when gaindb=0 fall=last
meas ac phasefirst find phase at=crossfirst
meas ac phaselast find phase at=crosslast
let margin = 180 + phasefirst
if phaselast < phasefirst
  let margin = 180 + phaselast
end
let crossover = crossfirst/1e6
if real(gain[0]) < 1 | crossfirst < 0 | crosslast < 0 | phasefirst > 999 | phaselast > 999
  echo "vcas loop: no unity crossing, or positive feedback at low frequency"
  set failed = 1
  set marginvcas = 0
else
  echo "phase_margin_vcas_deg = $&margin"
  echo "crossover_vcas_mhz = $&crossover"
  set marginvcas = $&margin
end

if $failed = 0
  if $marginhelper < $marginvcas
    echo "phase_margin_deg = $marginhelper"
  else
    echo "phase_margin_deg = $marginvcas"
  end
end
.endc

.end
