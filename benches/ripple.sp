dinsplit supply ripple sidebands from gain and phase across vdd +-20 mV at 10 GHz
.include spice/dinsplit.spice
.include benches/states.inc

* supplies and reference
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
iref vdd iref 100u

* ports
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 0 portnum 2 z0 50
v3 p3 0 dc 0 ac 0 portnum 3 z0 50

xdut p1 p2 p3 vdd vddl 0 iref fwd_a rev_a fwd_b rev_b sw_a sw_b det_p det_n det_hi dinsplit

.control
set num_threads=1
let worst = 0
let low = 0
let lowph = 0
let m = 0
let beta = 0

* m is half the relative amplitude change across +-20 mV and beta half
* the phase change in radians; each sideband is sqrt(m^2 + beta^2)/2.
let vl = @vddl[dc]
let nominal = @vdd[dc]
let state = 0
* OFF first
op
while state < 2
  if state = 0
    alter vfa dc = $&vl
    alter vfb dc = $&vl
  else
    alter vfa dc = 0
    alter vfb dc = 0
    alter vra dc = $&vl
    alter vrb dc = $&vl
  end
  alter vsa dc = $&vl
  alter vsb dc = $&vl
  let supply = nominal - 0.02
  alter vdd dc = $&supply
  sp lin 1 10e9 10e9
  if state = 0
    let low = mag(s_2_1)
    let lowph = ph(s_2_1)
  else
    let low = mag(s_1_2)
    let lowph = ph(s_1_2)
  end
  let supply = nominal + 0.02
  alter vdd dc = $&supply
  sp lin 1 10e9 10e9
  if state = 0
    let m = (mag(s_2_1) - low)/(mag(s_2_1) + low)
    let beta = ph(s_2_1) - lowph
  else
    let m = (mag(s_1_2) - low)/(mag(s_1_2) + low)
    let beta = ph(s_1_2) - lowph
  end
  let beta = (beta - 6.2831853*floor((beta + 3.14159265)/6.2831853))/2
  echo "state $&state: m $&m beta $&beta"
  let worst = max(worst, sqrt(m^2 + beta^2)/2)
  let state = state + 1
end

let sideband_dbc = 20*log10(worst)
print sideband_dbc
.endc
.end
