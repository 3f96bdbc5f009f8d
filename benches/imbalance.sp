dinsplit path imbalance in DIV_DUAL and CMB_DUAL, one mismatch sample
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

* The operating point is fragile in some mismatch samples: Newton starts with NaN on an
* HBT thermal node and gmin stepping then finds a singular internal base. With Sparse,
* sample 27 found no operating point, and with KLU alone samples 14 and 20. KLU with a
* stricter pivot and a 100 Mohm shunt on every node converges in all 30 samples and moves
* the figures by under 0.001 dB.
.option klu pivrel=1e-2 rshunt=1e8

.control
set num_threads=1
let amplitude = 0
let phase = 0

let vl = @vddl[dc]
compose dual values 1 4
let j = 0
let k = 0
let x = 0
let ratio = 0

* OFF first
op

* DIV_DUAL (state 1), then CMB_DUAL (state 4) from the state table. The
* ratio of the two paths stays near 1, so the arctangent never wraps.
while j < 2
  let k = dual[j]
  let x = fav[k]*vl
  alter vfa dc = $&x
  let x = rav[k]*vl
  alter vra dc = $&x
  let x = fbv[k]*vl
  alter vfb dc = $&x
  let x = rbv[k]*vl
  alter vrb dc = $&x
  let x = sav[k]*vl
  alter vsa dc = $&x
  let x = sbv[k]*vl
  alter vsb dc = $&x
  sp lin 29 2e9 16e9
  if fav[k] > 0
    let ratio = s_2_1/s_3_1
  else
    let ratio = s_1_2/s_1_3
  end
  let amplitude = max(amplitude, vecmax(abs(db(ratio))))
  let phase = max(phase, vecmax(abs(atan(imag(ratio)/real(ratio))))*180/3.14159265)
  let j = j + 1
end

let amplitude_db = amplitude
let phase_deg = phase
print amplitude_db phase_deg
.endc
.end
