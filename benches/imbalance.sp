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

.control
set num_threads=1
let amplitude = 0
let phase = 0

let vl = @vddl[dc]

* OFF first
op

* DIV_DUAL
alter vfa dc = $&vl
alter vfb dc = $&vl
alter vsa dc = $&vl
alter vsb dc = $&vl
sp lin 29 2e9 16e9
let ratio = s_2_1/s_3_1
let amplitude = vecmax(abs(db(ratio)))
let phase = vecmax(abs(atan(imag(ratio)/real(ratio))))*180/3.14159265

* CMB_DUAL; the ratio stays near 1, so the arctangent never wraps
alter vfa dc = 0
alter vfb dc = 0
alter vra dc = $&vl
alter vrb dc = $&vl
sp lin 29 2e9 16e9
let ratio = s_1_2/s_1_3
let amplitude = max(amplitude, vecmax(abs(db(ratio))))
let phase = max(phase, vecmax(abs(atan(imag(ratio)/real(ratio))))*180/3.14159265)

let amplitude_db = amplitude
let phase_deg = phase
print amplitude_db phase_deg
.endc
.end
