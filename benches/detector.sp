Detector slope, 10 GHz tone from -25 to -10 dBm in 1 dB steps
.include benches/bias_load.inc

* open-circuit amplitude of a 50 ohm source for a given available power
.func volts(dbm) {sqrt(0.4*pow(10, dbm/10))}

* supplies, the detector's own vdd through a meter
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 0.2
vdetector vdd vdd_detector 0
vddl vddl_source 0 {vddl}
rddl vddl_source vddl 0.2

* 15 ns at -25 dBm, then 8 ns per step
vamplitude amplitude 0 pwl(
+ 0 {volts(-25)} 15n {volts(-25)} 15.2n {volts(-24)} 23n {volts(-24)} 23.2n {volts(-23)}
+ 31n {volts(-23)} 31.2n {volts(-22)} 39n {volts(-22)} 39.2n {volts(-21)}
+ 47n {volts(-21)} 47.2n {volts(-20)} 55n {volts(-20)} 55.2n {volts(-19)}
+ 63n {volts(-19)} 63.2n {volts(-18)} 71n {volts(-18)} 71.2n {volts(-17)}
+ 79n {volts(-17)} 79.2n {volts(-16)} 87n {volts(-16)} 87.2n {volts(-15)}
+ 95n {volts(-15)} 95.2n {volts(-14)} 103n {volts(-14)} 103.2n {volts(-13)}
+ 111n {volts(-13)} 111.2n {volts(-12)} 119n {volts(-12)} 119.2n {volts(-11)}
+ 127n {volts(-11)} 127.2n {volts(-10)})
btone tone 0 v=v(amplitude)*sin(2*pi*10e9*time)
rsource tone rf 50
rload rf 0 50

xdut rf vdd_detector vddl vbdet det_p det_n det_hi 0 detector

* tester and logic loads
rtesterp det_p 0 1meg
ctesterp det_p 0 10p
rtestern det_n 0 1meg
ctestern det_n 0 10p
xload load_out det_hi vddl 0 sg13g2_buf_1

* KLU lost the operating point of this deck in some corners and mismatch
* samples (NaN on an HBT thermal node), so the deck names the Sparse solver.
.option method=gear sparse

.control
set num_threads=1
save v(det_p) v(det_n)
tran 4p 135n 0 4p

if time[length(time)-1] lt 134.99n
  echo "transient stopped short"
  quit 1
end

* mean of det_p - det_n over the last 2 ns of each level
let difference = v(det_p) - v(det_n)
let levels = vector(16)
let k = 0
while k < 16
  let stop = 15n + 8n*k
  let start = stop - 2n
  let output = -999
  meas tran output avg difference from=$&start to=$&stop
  if output = -999
    echo "no output at level $&k"
    quit 1
  end
  let levels[k] = output
  let k = k + 1
end

let steps = levels[1,15] - levels[0,14]
let slope_mv_per_db = 1e3*vecmin(steps)
echo "slope_mv_per_db = $&slope_mv_per_db"
.endc
.end
