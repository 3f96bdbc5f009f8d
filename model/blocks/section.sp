* section at its DC point, from its own bias block and cascode driver
.param forward=1 reverse=0 drive_common=1

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
iref vdd iref 100u
xbias iref vdd vbce vcas vbdet 0 bias
vforward fwd 0 {forward*vddl}
vreverse rev 0 {reverse*vddl}
xdriver fwd rev vddl vdd vcas vcf vcr 0 cas_driver

* Both taps sit at the line's DC level behind the feed and carry the test signal.
vcommon tap_c 0 dc {vdd - 0.2} ac {drive_common}
vpath tap_p 0 dc {vdd - 0.2} ac {1 - drive_common}
xsection tap_c tap_p vcf vcr vbce ground bda_core
rground ground 0 {core_ground}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* Each state: tap admittances and transadmittances, current into the tap
* from its line and current pushed into the other tap
* The loop's vectors go in the constant plot, ahead of any analysis.
compose forward_on values 1 0 0
compose reverse_on values 0 1 0
let k = 0

* active cascode current in the forward state
op
let current = -i(vpath)
echo "section_current $&current"

foreach state forward reverse off
  let x = forward_on[k]
  alterparam forward = $&x
  let x = reverse_on[k]
  alterparam reverse = $&x
  alterparam drive_common = 1
  reset
  ac lin 15 2e9 16e9
  let ycc = -i(vcommon)
  let ypc = i(vpath)
  set common_plot = $curplot
  alterparam drive_common = 0
  reset
  ac lin 15 2e9 16e9
  let ypp = -i(vpath)
  let ycp = i(vcommon)
  let ycc = {$common_plot}.ycc
  let ypc = {$common_plot}.ypc
  wrdata section_{$state}.data real(ycc) imag(ycc) real(ypp) imag(ypp) real(ypc) imag(ypc) real(ycp) imag(ycp)
  let k = k + 1
end
.endc
