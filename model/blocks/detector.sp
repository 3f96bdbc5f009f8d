* detector alone on a 50 ohm port, fed from the bias block with its section load
.include benches/bias_load.inc

.func volts(dbm) {sqrt(0.4*pow(10, dbm/10))}

vdd vdd_source 0 {vdd}
rdd vdd_source vdd 0.2
vddl vddl_source 0 {vddl}
rddl vddl_source vddl 0.2

* 10 ns at -30 dBm, up to -3 dBm in 3 dB steps of 4 ns, 8 ns at -30 dBm, a
* step to -6 dBm for 4 ns, 8 ns at -30 dBm, then a ramp from -27 up to -15 dBm
* at 2 ns a dB and back down. The levels rise, because det_p falls slowly into
* the tester's 10 pF. A step to 0 dBm stopped the run with "timestep too
* small" in an idle CE of the bias load, so the table ends at -3 dBm.
vamplitude amplitude 0 pwl(
+ 0 {volts(-30)} 10n {volts(-30)} 10.1n {volts(-27)} 14n {volts(-27)} 14.1n {volts(-24)}
+ 18n {volts(-24)} 18.1n {volts(-21)} 22n {volts(-21)} 22.1n {volts(-18)}
+ 26n {volts(-18)} 26.1n {volts(-15)} 30n {volts(-15)} 30.1n {volts(-12)}
+ 34n {volts(-12)} 34.1n {volts(-9)} 38n {volts(-9)} 38.1n {volts(-6)}
+ 42n {volts(-6)} 42.1n {volts(-3)} 46n {volts(-3)} 46.1n {volts(-30)}
+ 54n {volts(-30)} 54.1n {volts(-6)} 58n {volts(-6)} 58.1n {volts(-30)}
+ 66n {volts(-30)} 66.1n {volts(-27)} 90.1n {volts(-15)} 114.1n {volts(-27)})
btone tone 0 v=v(amplitude)*sin(2*pi*10e9*time)
rsource tone rf 50
rload rf 0 50

xdut rf vdd vddl vbdet det_p det_n det_hi 0 detector

* tester and logic loads
rtesterp det_p 0 1meg
ctesterp det_p 0 10p
rtestern det_n 0 1meg
ctestern det_n 0 10p
xload load_out det_hi vddl 0 sg13g2_buf_1

* Sparse, as in the detector benches, because KLU lost this operating point
.option method=gear sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(det_p) v(det_n) v(det_hi) v(vddl)
tran 5p 114n 0 5p
if time[length(time)-1] lt 113.99n
  echo "transient stopped short"
  quit 1
end

* mean over the last nanosecond of each level
let levels = 10
let k = 0
while k < levels
  let stop = 10n + 4n*k
  let start = stop - 1n
  let high = -999
  let low = -999
  meas tran high avg v(det_p) from=$&start to=$&stop
  meas tran low avg v(det_n) from=$&start to=$&stop
  if high = -999 or low = -999
    echo "no detector output at level $&k"
    quit 1
  end
  let dbm = -30 + 3*k
  echo "detector_level $&dbm $&high $&low"
  let k = k + 1
end

* trip level, the mean of the two ramp crossings
let half = mean(v(vddl))/2
let up = -999
let down = -999
meas tran up when v(det_hi)=$&half rise=1 td=66n
meas tran down when v(det_hi)=$&half fall=1 td=90n
if up = -999 or down = -999
  echo "det_hi does not cross on the ramp"
  quit 1
end
let up_dbm = -27 + (up - 66.1n)/2n
let down_dbm = -15 - (down - 90.1n)/2n
let trip = (up_dbm + down_dbm)/2

* det_hi delay on the step from -30 to -6 dBm
let rise = -999
meas tran rise when v(det_hi)=$&half rise=1 td=54n
if rise = -999 or rise gt 58n
  echo "det_hi does not rise at -6 dBm"
  quit 1
end
let delay = rise - 54.1n
echo "detector_trip $&trip"
echo "detector_delay $&delay"
.endc
