bda_core alone at its DC point: forward transconductance from line to line at 10 GHz
* The bias block is not part of this cell's configuration, so a slow servo
* sets vbce for 4 mA in the active cascode at every corner. Its 1 s filter
* leaves vbce at AC ground from well below the test frequency.

vdd vdd 0 {vdd}
bservo servo 0 v = 0.85 + 2000*(4m + i(vpath))
rservo servo vbce 1k
cservo vbce 0 1m
vcf vcf 0 {vdd - 0.4}
vcr vcr 0 0

* Both line taps sit at the DC level behind the feed and carry the test signal.
vcommon tap_c 0 dc {vdd - 0.2} ac 1
vpath tap_p 0 dc {vdd - 0.2} ac 0
xsection tap_c tap_p vcf vcr vbce 0 bda_core

.control
set num_threads=1
let gm_line_ms = 0
let ce_current_ma = 0
ac lin 1 10e9 10e9
let gm_line_ms = mag(i(vpath))*1e3
op
let ce_current_ma = -i(vpath)*1e3
print gm_line_ms ce_current_ma
.endc
.end
