Detector trip point, det_hi against the -16 and -26 dBm window edges
.include benches/bias_load.inc

* open-circuit amplitude of a 50 ohm source for a given available power
.func volts(dbm) {sqrt(0.4*pow(10, dbm/10))}

* supplies, the detector's own vdd through a meter
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 0.2
vdetector vdd vdd_detector 0
vddl vddl_source 0 {vddl}
rddl vddl_source vddl 0.2

* Steps: -26, -16, -26, -10 and -40 dBm at 0, 10, 20, 30 and 38 ns. Then a
* ramp from -28 up to -14 dBm (46 to 74 ns), back down (74 to 102 ns) and a
* hold at -28 dBm.
vamplitude amplitude 0 pwl(
+ 0 {volts(-26)} 10n {volts(-26)} 10.2n {volts(-16)} 20n {volts(-16)} 20.2n {volts(-26)}
+ 30n {volts(-26)} 30.2n {volts(-10)} 38n {volts(-10)} 38.2n {volts(-40)}
+ 46n {volts(-40)} 46.2n {volts(-28)} 48n {volts(-27)} 50n {volts(-26)} 52n {volts(-25)}
+ 54n {volts(-24)} 56n {volts(-23)} 58n {volts(-22)} 60n {volts(-21)} 62n {volts(-20)}
+ 64n {volts(-19)} 66n {volts(-18)} 68n {volts(-17)} 70n {volts(-16)} 72n {volts(-15)}
+ 74n {volts(-14)} 76n {volts(-15)} 78n {volts(-16)} 80n {volts(-17)} 82n {volts(-18)}
+ 84n {volts(-19)} 86n {volts(-20)} 88n {volts(-21)} 90n {volts(-22)} 92n {volts(-23)}
+ 94n {volts(-24)} 96n {volts(-25)} 98n {volts(-26)} 100n {volts(-27)} 102n {volts(-28)})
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
* KLU ran no faster here, because the devices take most of the time.
.option method=gear sparse

.control
set num_threads=1
save v(det_hi) v(vddl) v(xdut.peak_tap) v(xdut.ref) i(vdetector)
+ v(vdd_detector) v(det_p) v(det_n) v(xdut.pc) v(xdut.pc1) v(xdut.pe) v(xdut.peak)
+ v(xdut.sd_collector) v(xdut.sd) v(xdut.sr_collector) v(xdut.sr) v(xdut.sub_n) v(xdut.sa)
+ v(xdut.sub_p) v(xdut.sb) v(xdut.tail) v(xdut.st) v(xdut.op_collector) v(xdut.op)
+ v(xdut.on_collector) v(xdut.on) v(xdut.ca) v(xdut.cb) v(xdut.ct) v(xdut.cte)
tran 5p 104n 0 5p

if time[length(time)-1] lt 103.99n
  echo "transient stopped short"
  quit 1
end

let half = mean(v(vddl))/2
let input = v(xdut.peak_tap) - v(xdut.ref)

* Decisions 7 ns after each step, as the sequencer samples at 10 ns.
* The two large steps count, since -10 dBm must read high and -40 dBm low.
compose sample_ns values 7 17 27 37 45
compose expected values 0 1 0 1 0
let trip_errors = 0
let k = 0
while k < 5
  let at = sample_ns[k]*1n
  let level = -999
  meas tran level find v(det_hi) at=$&at
  if level = -999
    echo "no det_hi at $&at"
    quit 1
  end
  let decision = level gt half
  if decision ne expected[k]
    let trip_errors = trip_errors + 1
  end
  let k = k + 1
end

* settling after each step
compose step_ns values 10 20 30 38
compose edge values 1 0 1 0
let settle = 0
let settled = 1
let k = 0
while k < 4
  let start = step_ns[k]*1n
  let crossing = -999
  if edge[k] = 1
    meas tran crossing when v(det_hi)=$&half rise=1 td=$&start
  else
    meas tran crossing when v(det_hi)=$&half fall=1 td=$&start
  end
  if crossing = -999
    let settled = 0
  else
    let settle = max(settle, crossing - start)
  end
  let k = k + 1
end
if settled
  let settle_ns = 1e9*settle
  echo "settle_ns = $&settle_ns"
end

* The ramp passes -16 dBm on its way up and -26 dBm on its way down, so a
* comparator that never trips on it (or never releases) is a wrong decision
* too, and the margins are only measured where both crossings exist.
let up = -999
let down = -999
meas tran up when v(det_hi)=$&half rise=1 td=46n
meas tran down when v(det_hi)=$&half fall=1 td=74n
let crossings = 1
if up = -999
  echo "det_hi never rises on the ramp to -14 dBm"
  let trip_errors = trip_errors + 1
  let crossings = 0
end
if down = -999
  echo "det_hi never falls on the ramp back to -28 dBm"
  let trip_errors = trip_errors + 1
  let crossings = 0
end
echo "trip_errors = $&trip_errors"

* trip level, the mean of the two ramp crossings in dBm
if crossings
  let up_dbm = -27 + (up - 48n)/2n
  let down_dbm = -14 - (down - 74n)/2n
  let trip_dbm = (up_dbm + down_dbm)/2
  echo "trip_dbm = $&trip_dbm"
end

* Margins at the comparator input (peak_tap - ref) against its own trip
* point, the mean of the two ramp crossings so that its delay cancels.
if crossings
  let high_input = -999
  let low_input = -999
  let up_input = -999
  let down_input = -999
  meas tran high_input avg input from=18n to=20n
  meas tran low_input avg input from=28n to=30n
  let from = up - 0.5n
  let to = up + 0.5n
  meas tran up_input avg input from=$&from to=$&to
  let from = down - 0.5n
  let to = down + 0.5n
  meas tran down_input avg input from=$&from to=$&to
  if high_input = -999 or low_input = -999 or up_input = -999 or down_input = -999
    echo "no comparator input at the window edges"
    quit 1
  end
  let trip_point = (up_input + down_input)/2
  let margin_high_mv = 1e3*(high_input - trip_point)
  let margin_low_mv = 1e3*(trip_point - low_input)
  echo "margin_high_mv = $&margin_high_mv"
  echo "margin_low_mv = $&margin_low_mv"
end

* supply current with the tone at -40 dBm
let idle = -999
meas tran idle avg i(vdetector) from=42n to=46n
if idle = -999
  echo "no detector supply current"
  quit 1
end
let detector_ma = 1e3*idle
echo "detector_ma = $&detector_ma"

* Worst Vce of the detector's HBTs over the whole run, -10 dBm included.
* ngspice prints only the first few safe-operating-area warnings of a run,
* and the bias block's load takes them, so the deck checks the limit itself.
let vce = vector(16)
let vce[0] = vecmax(v(xdut.pc1) - v(xdut.pe))
let vce[1] = vecmax(v(xdut.pc) - v(xdut.pc1))
let vce[2] = vecmax(v(vdd_detector) - v(xdut.peak))
let vce[3] = vecmax(v(xdut.sd_collector) - v(xdut.sd))
let vce[4] = vecmax(v(vdd_detector) - v(xdut.ref))
let vce[5] = vecmax(v(xdut.sr_collector) - v(xdut.sr))
let vce[6] = vecmax(v(xdut.sub_n) - v(xdut.sa))
let vce[7] = vecmax(v(xdut.sub_p) - v(xdut.sb))
let vce[8] = vecmax(v(xdut.tail) - v(xdut.st))
let vce[9] = vecmax(v(vdd_detector) - v(det_p))
let vce[10] = vecmax(v(xdut.op_collector) - v(xdut.op))
let vce[11] = vecmax(v(xdut.on_collector) - v(det_n))
let vce[12] = vecmax(v(det_n) - v(xdut.on))
let vce[13] = vecmax(v(xdut.ca) - v(xdut.ct))
let vce[14] = vecmax(v(xdut.cb) - v(xdut.ct))
let vce[15] = vecmax(v(xdut.ct) - v(xdut.cte))
let vce_max_v = vecmax(vce)
echo "vce_max_v = $&vce_max_v"
.endc
.end
