bda_core alone: line current of a direction as its cascode base steps on
* We start forward, so the operating point sets vbce for 4 mA and the servo's
* 1 s filter holds it. The reverse direction has been idle since then.

.param cascode={vdd - 0.3} edge=0.2n
* forward, OFF, forward, reverse
.param off_at=1n forward_at=11n reverse_at=21n stop=31n

vdd vdd 0 {vdd}
bservo servo 0 v = 0.85 + 2000*(4m - i(vline_p))
rservo servo hold 1k
cservo hold 0 1m
vbias hold vbce 0

* lines at DC behind the feed
rfeed_c vdd line_c 25
rfeed_p vdd line_p 25
vline_c line_c tap_c 0
vline_p line_p tap_p 0

vcf vcf 0 pwl(0 {cascode} {off_at} {cascode} {off_at + edge} 0 {forward_at} 0 {forward_at + edge} {cascode}
+ {reverse_at} {cascode} {reverse_at + edge} 0)
vcr vcr 0 pwl(0 0 {reverse_at} 0 {reverse_at + edge} {cascode})

xsection tap_c tap_p vcf vcr vbce 0 bda_core

.option method=gear
.tran 2p {stop} 0 2p
.control
set num_threads=1
save i(vline_c) i(vline_p) i(vdd) i(vbias)
run
let stop_time = vecmax(time)
if stop_time lt 30.99n
  echo "transient stopped at $&stop_time"
  quit 1
end

* step times
let t_forward = 11n
let t_reverse = 21n

* settled values over the last nanosecond before the next step
let forward_final = 0
let reverse_final = 0
let forward_peak = 0
let reverse_peak = 0
meas tran forward_final avg i(vline_p) from=20n to=21n
meas tran reverse_final avg i(vline_c) from=30n to=31n
meas tran forward_peak max i(vline_p) from=11n to=21n
meas tran reverse_peak max i(vline_c) from=21n to=31n
meas tran idle_supply avg i(vdd) from=10n to=11n
meas tran idle_base avg i(vbias) from=10n to=11n
meas tran idle_line avg i(vline_c) from=20n to=21n
if forward_final lt 1e-3 or reverse_final lt 1e-3 or forward_peak lt 1e-3 or reverse_peak lt 1e-3
  echo "no current in the active cascode"
  quit 1
end

* last sample out of the 3 % band in each step's window
let forward_out = (abs(i(vline_p) - forward_final) gt 0.03*forward_final) * (time ge t_forward) * (time lt t_reverse)
let reverse_out = (abs(i(vline_c) - reverse_final) gt 0.03*reverse_final) * (time ge t_reverse)
let forward_settle = vecmax(forward_out*time) - t_forward
let reverse_settle = vecmax(reverse_out*time) - t_reverse

* the same above the band only, which leaves out the slow thermal droop
let forward_high = (i(vline_p) gt 1.03*forward_final) * (time ge t_forward) * (time lt t_reverse)
let reverse_high = (i(vline_c) gt 1.03*reverse_final) * (time ge t_reverse)
let forward_high_settle = vecmax(forward_high*time) - t_forward
let reverse_high_settle = vecmax(reverse_high*time) - t_reverse

* deepest point under the final value from 1 ns after each step
let forward_late = (time ge t_forward + 1n) * (time lt t_reverse)
let reverse_late = time ge t_reverse + 1n
let forward_droop = vecmax(forward_late*(forward_final - i(vline_p)))/forward_final
let reverse_droop = vecmax(reverse_late*(reverse_final - i(vline_c)))/reverse_final
if forward_settle gt 9e-9 or reverse_settle gt 9e-9
  echo "current not settled within its step"
  quit 1
end

let overshoot_forward_pct = 100*(forward_peak/forward_final - 1)
let overshoot_reverse_pct = 100*(reverse_peak/reverse_final - 1)
let overshoot_pct = max(overshoot_forward_pct, overshoot_reverse_pct)
let settle_ns = max(forward_settle, reverse_settle)*1e9
let settle_forward_ns = forward_settle*1e9
let settle_high_ns = max(forward_high_settle, reverse_high_settle)*1e9
let droop_pct = 100*max(forward_droop, reverse_droop)
let settle_reverse_ns = reverse_settle*1e9
let active_ma = forward_final*1e3
let idle_ua = (idle_base - idle_supply)*1e6/2
let idle_line_ua = idle_line*1e6
print overshoot_pct settle_ns settle_high_ns droop_pct overshoot_forward_pct overshoot_reverse_pct settle_forward_ns settle_reverse_ns
print active_ma idle_ua idle_line_ua
.endc
.end
