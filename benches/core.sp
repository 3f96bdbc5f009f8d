dinsplit section at its DC point: effective transconductance and tap capacitance
.include spice/dinsplit.spice

.param forward=1 reverse=0 drive_common=1

vdd vdd 0 {vdd}
iref vdd iref 100u
xbias iref vdd vbce vcas vbdet 0 bias

* cascode bases straight from the rail, as the driver's output stage sets them
bforward vcf 0 v = {forward}*v(vcas)
breverse vcr 0 v = {reverse}*v(vcas)

* Both line taps sit at their DC level behind the feed's drop and carry the test signal.
vcommon tap_c 0 dc {vdd - 0.2} ac {drive_common}
vpath tap_p 0 dc {vdd - 0.2} ac {1 - drive_common}
xsection tap_c tap_p vcf vcr vbce 0 bda_core
vpad pad 0 dc 0 ac 1
xpad pad 0 tap_pad

.control
set num_threads=1
let pad_ff = 0
let tap_in = 0
let tap_out = 0
let tap_off = 0
let gm = 0

* forward: the common tap is the input and the path tap the output
ac lin 1 10e9 10e9
let pad_ff = real(imag(0 - i(vpad))/6.2831853e10)*1e15
let tap_in = real(imag(0 - i(vcommon))/6.2831853e10)*1e15
let gm = mag(i(vpath))*1e3
alterparam drive_common = 0
reset
ac lin 1 10e9 10e9
let tap_out = real(imag(0 - i(vpath))/6.2831853e10)*1e15

* both cascodes off
alterparam forward = 0
reset
ac lin 1 10e9 10e9
let tap_off = real(imag(0 - i(vpath))/6.2831853e10)*1e15

* Line taps in each kind of state: a common tap carries two sections and a
* path tap one section and its pad.
let common_max = 2*max(tap_in, max(tap_out, tap_off))
let spread_dual = max(abs(2*tap_in - tap_out - pad_ff), abs(2*tap_out - tap_in - pad_ff))
let spread_single = max(abs(tap_in + tap_off - tap_out - pad_ff), abs(tap_out + tap_off - tap_in - pad_ff))
let spread_off = abs(tap_in + tap_off - tap_off - pad_ff)
let tap_spread_pct = 100*max(spread_dual, max(spread_single, spread_off))/common_max
let gm_line_ms = gm
let tap_in_ff = tap_in
let tap_out_ff = tap_out
let tap_off_ff = tap_off
let tap_common_max_ff = common_max
let pad_value_ff = pad_ff
print gm_line_ms tap_in_ff tap_out_ff tap_off_ff pad_value_ff tap_common_max_ff tap_spread_pct
.endc
.end
