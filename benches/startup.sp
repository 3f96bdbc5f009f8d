Dinsplit bias: start-up with the sections in DIV_DUAL, both power-up orders
.include spice/dinsplit.spice

* One copy for each power-up order. The drivers see forward as soon as vddl
* is up, so the sections draw their current while the bias is still starting.

* vdd and iref first, vddl at 3 to 4 ns, as in the function bench
vsupply_a supply_a 0 pwl(0 0 0.5n 0 1.5n {vdd})
rsupply_a supply_a vdd_a 0.2
vlogic_a logic_a 0 pwl(0 0 3n 0 4n {vddl})
rlogic_a logic_a vddl_a 0.2
iref_a vdd_a iref_a pwl(0 0 0.5n 0 1.5n 100u)
xbias_a iref_a vdd_a vbce_a vcas_a vbdet_a 0 bias
xdriver_a1 vddl_a 0 vddl_a vdd_a vcas_a cf_a1 cr_a1 0 cas_driver
xdriver_a2 vddl_a 0 vddl_a vdd_a vcas_a cf_a2 cr_a2 0 cas_driver
vsection_a vdd_a path_a 0
xcore_a1 vdd_a path_a cf_a1 cr_a1 vbce_a ground_a1 bda_core
rground_a1 ground_a1 0 {core_ground}
xcore_a2 vdd_a vdd_a cf_a1 cr_a1 vbce_a ground_a2 bda_core
rground_a2 ground_a2 0 {core_ground}
xcore_a3 vdd_a vdd_a cf_a2 cr_a2 vbce_a ground_a3 bda_core
rground_a3 ground_a3 0 {core_ground}
xcore_a4 vdd_a vdd_a cf_a2 cr_a2 vbce_a ground_a4 bda_core
rground_a4 ground_a4 0 {core_ground}

* vddl first, vdd and iref at 3 to 4 ns, as in the switching bench
vsupply_b supply_b 0 pwl(0 0 3n 0 4n {vdd})
rsupply_b supply_b vdd_b 0.2
vlogic_b logic_b 0 pwl(0 0 0.5n 0 1.5n {vddl})
rlogic_b logic_b vddl_b 0.2
iref_b vdd_b iref_b pwl(0 0 3n 0 4n 100u)
xbias_b iref_b vdd_b vbce_b vcas_b vbdet_b 0 bias
xdriver_b1 vddl_b 0 vddl_b vdd_b vcas_b cf_b1 cr_b1 0 cas_driver
xdriver_b2 vddl_b 0 vddl_b vdd_b vcas_b cf_b2 cr_b2 0 cas_driver
vsection_b vdd_b path_b 0
xcore_b1 vdd_b path_b cf_b1 cr_b1 vbce_b ground_b1 bda_core
rground_b1 ground_b1 0 {core_ground}
xcore_b2 vdd_b vdd_b cf_b1 cr_b1 vbce_b ground_b2 bda_core
rground_b2 ground_b2 0 {core_ground}
xcore_b3 vdd_b vdd_b cf_b2 cr_b2 vbce_b ground_b3 bda_core
rground_b3 ground_b3 0 {core_ground}
xcore_b4 vdd_b vdd_b cf_b2 cr_b2 vbce_b ground_b4 bda_core
rground_b4 ground_b4 0 {core_ground}

.option method=gear
.control
set num_threads=1
save v(vcas_a) v(vbce_a) i(vsection_a) v(vcas_b) v(vbce_b) i(vsection_b)
tran 10p 200n 0 50p

let stop_time = time[length(time) - 1]
if stop_time < 199.99n
  echo "transient stopped at $&stop_time"
  quit 1
end

* The last point stands for the final value; the bias has settled long
* before 200 ns. Each ready time is the last moment a signal lies outside
* its band, counted from the moment vdd is up.
let ready_worst = 0
let vcas_worst = 0
let vbce_worst = 0
let copy = 0
while copy < 2
  if copy = 0
    let up = 1.5n
    let section = i(vsection_a)
    let vcas = v(vcas_a)
    let vbce = v(vbce_a)
  else
    let up = 4n
    let section = i(vsection_b)
    let vcas = v(vcas_b)
    let vbce = v(vbce_b)
  end
  let last = length(time) - 1
  let section_error = abs(section/section[last] - 1)
  let vcas_error = abs(vcas/vcas[last] - 1)
  let vbce_error = abs(vbce/vbce[last] - 1)
  let section_last_s = -1
  let vcas_last_s = -1
  let vbce_last_s = -1
  meas tran section_last_s when section_error=0.02 cross=last
  meas tran vcas_last_s when vcas_error=0.01 cross=last
  meas tran vbce_last_s when vbce_error=0.01 cross=last
  if section_last_s < 0 | vcas_last_s < 0 | vbce_last_s < 0
    echo "copy $&copy: a signal never crosses its band"
    quit 1
  end
  let section_ns = (section_last_s - up)*1e9
  let vcas_ns = (vcas_last_s - up)*1e9
  let vbce_ns = (vbce_last_s - up)*1e9
  let final_ma = 1e3*section[last]
  echo "copy $&copy: section $&final_ma mA, within 2 % after $&section_ns ns, vcas within 1 % after $&vcas_ns ns, vbce after $&vbce_ns ns"
  let ready_worst = max(ready_worst, section_ns)
  let vcas_worst = max(vcas_worst, vcas_ns)
  let vbce_worst = max(vbce_worst, vbce_ns)
  let copy = copy + 1
end
let ready_ns = ready_worst
let vcas_ready_ns = vcas_worst
let vbce_ready_ns = vbce_worst
echo "ready_ns = $&ready_ns"
echo "vcas_ready_ns = $&vcas_ready_ns"
echo "vbce_ready_ns = $&vbce_ready_ns"
.endc

.end
