dinsplit line feed impedance from 2 to 16 GHz and its DC drop at 16 mA
.include spice/dinsplit.spice

vdd vdd 0 {vdd}
iline line 0 dc 16m ac 1
xfeed line vdd 0 feed

.control
set num_threads=1
op
let drop_v = v(vdd) - v(line)
print drop_v
ac lin 57 2e9 16e9
let impedance_min_ohm = vecmin(mag(v(line)))
print impedance_min_ohm
.endc
.end
