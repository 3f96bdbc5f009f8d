dinsplit drivers: cascode-base and switch-gate edges into their real loads
.include spice/dinsplit.spice

* supplies, vddl first
vground vss 0 0
vsupply vdd_source vss pwl(0 0 3n 0 4n {vdd})
rsupply vdd_source vdd 0.2
vlogic vddl_source vss pwl(0 0 0.5n 0 1.5n {vddl})
rlogic vddl_source vddl 0.2
iref vdd iref pwl(0 0 3n 0 4n 100u)

xbias iref vdd vbce vcas vbdet vss bias

* Edges 20 ns apart from 120 ns, once the bias has settled: off to forward, forward to
* reverse, reverse to forward, forward to off, off to reverse, reverse to off. The switch
* driver follows fwd.
vfwd fwd_source vss pwl(0 0 119.975n 0 120.025n {vddl} 139.975n {vddl} 140.025n 0 159.975n 0 160.025n {vddl}
+ 179.975n {vddl} 180.025n 0)
vrev rev_source vss pwl(0 0 139.975n 0 140.025n {vddl} 159.975n {vddl} 160.025n 0 199.975n 0 200.025n {vddl}
+ 219.975n {vddl} 220.025n 0)
rfwd fwd_source fwd_in 50
rrev rev_source rev_in 50
xbuf_fwd fwd fwd_in vddl vss sg13g2_buf_2
xbuf_rev rev rev_in vddl vss sg13g2_buf_2

xcas fwd rev vddl vdd vcas vcf vcr vss cas_driver
xsw fwd vddl vdd swg swbg vss sw_driver

* two sections on each output, lines held at vdd through the line impedance
xsection_1 pc1 pi1 vcf vcr vbce vss bda_core
xsection_2 pc2 pi2 vcf vcr vbce vss bda_core
rline_c1 pc1 vdd 25
rline_i1 pi1 vdd 25
rline_c2 pc2 vdd 25
rline_i2 pi2 vdd 25

* switch pair between 50 ohm port and line
xswitch port line swg swbg vss sw_pair
rport port vss 50
rline line vss 50

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(xsection_2.cbf) v(xsection_2.cbr) v(swg) v(swbg) v(vcas) v(vdd) v(pi2) v(pc2)
tran 5p 240n 0 20p

let stop_time = time[length(time) - 1]
if stop_time lt 239.99n
  echo "transient stopped at $&stop_time"
  quit 1
end

* Each rising edge is judged against the level 5 ns later, before vcas, which sags by the
* charge that the bases take, has recovered, and each falling edge against the level
* before it. A failed meas keeps its old value, so every time starts negative.
foreach name f_up r_up f_down f_up_2 r_down f_down_2 r_up_2 r_down_2 sw_up sw_down swb_up swb_down
  let $name = -1
end
meas tran level_f_up find v(xsection_2.cbf) at=125n
meas tran level_r_up find v(xsection_2.cbr) at=145n
meas tran level_f_down find v(xsection_2.cbf) at=139.9n
meas tran level_f_up_2 find v(xsection_2.cbf) at=165n
meas tran level_r_down find v(xsection_2.cbr) at=159.9n
meas tran level_f_down_2 find v(xsection_2.cbf) at=179.9n
meas tran level_r_up_2 find v(xsection_2.cbr) at=205n
meas tran level_r_down_2 find v(xsection_2.cbr) at=219.9n
meas tran level_sw find v(swg) at=125n
meas tran level_swb find v(swbg) at=145n
let up_f = 0.9 * level_f_up
let up_r = 0.9 * level_r_up
let down_f = 0.1 * level_f_down
let up_f_2 = 0.9 * level_f_up_2
let down_r = 0.1 * level_r_down
let down_f_2 = 0.1 * level_f_down_2
let up_r_2 = 0.9 * level_r_up_2
let down_r_2 = 0.1 * level_r_down_2
let up_sw = 0.9 * level_sw
let down_sw = 0.1 * level_sw
let up_swb = 0.9 * level_swb
let down_swb = 0.1 * level_swb
meas tran f_up when v(xsection_2.cbf)=up_f rise=1 from=120n to=139n
meas tran r_up when v(xsection_2.cbr)=up_r rise=1 from=140n to=159n
meas tran f_down when v(xsection_2.cbf)=down_f fall=1 from=140n to=159n
meas tran f_up_2 when v(xsection_2.cbf)=up_f_2 rise=1 from=160n to=179n
meas tran r_down when v(xsection_2.cbr)=down_r fall=1 from=160n to=179n
meas tran f_down_2 when v(xsection_2.cbf)=down_f_2 fall=1 from=180n to=199n
meas tran r_up_2 when v(xsection_2.cbr)=up_r_2 rise=1 from=200n to=219n
meas tran r_down_2 when v(xsection_2.cbr)=down_r_2 fall=1 from=220n to=239n
meas tran sw_up when v(swg)=up_sw rise=1 from=120n to=139n
meas tran sw_down when v(swg)=down_sw fall=1 from=140n to=159n
meas tran swb_down when v(swbg)=down_swb fall=1 from=120n to=139n
meas tran swb_up when v(swbg)=up_swb rise=1 from=140n to=159n

* delays from the nominal edges, in ns
let f_up = (f_up - 120n) * 1e9
let r_up = (r_up - 140n) * 1e9
let f_down = (f_down - 140n) * 1e9
let f_up_2 = (f_up_2 - 160n) * 1e9
let r_down = (r_down - 160n) * 1e9
let f_down_2 = (f_down_2 - 180n) * 1e9
let r_up_2 = (r_up_2 - 200n) * 1e9
let r_down_2 = (r_down_2 - 220n) * 1e9
let sw_up = (sw_up - 120n) * 1e9
let sw_down = (sw_down - 140n) * 1e9
let swb_down = (swb_down - 120n) * 1e9
let swb_up = (swb_up - 140n) * 1e9

let base_worst = 0
foreach name f_up r_up f_down f_up_2 r_down f_down_2 r_up_2 r_down_2
  let value = $name
  if value lt 0
    echo "no edge for $name"
    quit 1
  end
  echo "edge $name: $&value ns"
  if value gt base_worst
    let base_worst = value
  end
end
let switch_worst = 0
foreach name sw_up sw_down swb_up swb_down
  let value = $name
  if value lt 0
    echo "no edge for $name"
    quit 1
  end
  echo "edge $name: $&value ns"
  if value gt switch_worst
    let switch_worst = value
  end
end
meas tran vcas_before find v(vcas) at=119.9n
meas tran vcas_least min v(vcas) from=120n to=139n
let vcas_sag_v = vcas_before - vcas_least

* Recovery of vcas: after each edge, the last moment within that state at which vcas lies
* more than 5 mV from its level before the first edge, counted from the edge. A state that
* ends outside the band gives its full 19.9 ns.
let vcas_recovery_ns = 0
foreach edge 120 140 160 180 200 220
  let start = $edge * 1n
  let outside = (abs(v(vcas) - vcas_before) gt 5m) * (time ge start) * (time lt start + 19.9n)
  let last_outside = vecmax(outside * time)
  let recovery = 0
  if last_outside gt 0
    let recovery = (last_outside - start) * 1e9
  end
  let lowest = vecmin(v(vcas) + 10 * (1 - (time ge start) * (time lt start + 19.9n)))
  let fall_mv = (vcas_before - lowest) * 1e3
  echo "vcas after the edge at $edge ns: $&fall_mv mV below its level, back within 5 mV after $&recovery ns"
  if recovery gt vcas_recovery_ns
    let vcas_recovery_ns = recovery
  end
end

* Overlap of the two directions of section 2: the time over all edges during which both
* cascodes carry more than 5 % of the active current, read from the line resistors. The
* power-up before 119 ns is left out.
let forward_current = (v(vdd) - v(pi2)) / 25
let reverse_current = (v(vdd) - v(pc2)) / 25
let forward_active = -1
let reverse_active = -1
meas tran forward_active avg forward_current from=130n to=139n
meas tran reverse_active avg reverse_current from=150n to=159n
if forward_active lt 1m
  echo "no active forward current"
  quit 1
end
if reverse_active lt 1m
  echo "no active reverse current"
  quit 1
end
let threshold_f = 0.05 * forward_active
let threshold_r = 0.05 * reverse_active
let both_on = (time gt 119n) * (forward_current gt threshold_f) * (reverse_current gt threshold_r)
let both_on_time = integ(both_on)
let overlap_ns = both_on_time[length(both_on_time) - 1] * 1e9

* Dead time of the two direction changes: from the old direction's current falling
* through 5 % to the new one's rising through 5 %, the margin by which the two
* directions never conduct together.
let forward_off = -1
let reverse_on = -1
let reverse_off = -1
let forward_on = -1
meas tran forward_off when forward_current=$&threshold_f fall=1 from=140n to=159n
meas tran reverse_on when reverse_current=$&threshold_r rise=1 from=140n to=159n
meas tran reverse_off when reverse_current=$&threshold_r fall=1 from=160n to=179n
meas tran forward_on when forward_current=$&threshold_f rise=1 from=160n to=179n
foreach name forward_off reverse_on reverse_off forward_on
  let value = $name
  if value lt 0
    echo "no 5 % crossing for $name"
    quit 1
  end
end
let dead_time_ns = (reverse_on - forward_off) * 1e9
let dead_time_back = (forward_on - reverse_off) * 1e9
if dead_time_back lt dead_time_ns
  let dead_time_ns = dead_time_back
end

let base_delay_ns = base_worst
let switch_delay_ns = switch_worst
print base_delay_ns switch_delay_ns vcas_sag_v vcas_recovery_ns overlap_ns dead_time_ns
.endc
.end
