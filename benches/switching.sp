dinsplit mode switching with the supply kick, 10 GHz at -20 dBm
.include spice/dinsplit.spice

* Supplies and ground behind their packages, vddl up before vdd and iref.
* The other power-up order runs in the function bench.
vsupply vdd_source 0 pwl(0 0 3n 0 4n {vdd})
rpackage vdd_source vdd_package 0.5
lpackage vdd_package vdd 1n
vlogic vddl_source 0 pwl(0 0 0.5n 0 1.5n {vddl})
rpackage_logic vddl_source vddl_package 0.5
lpackage_logic vddl_package vddl 1n
lpackage_ground vss ground_package 0.5n
rpackage_ground ground_package 0 0.5
iref vdd iref pwl(0 0 3n 0 4n 100u)

* Control edges. The first waits for the bias after power-up. Every state is held
* for hold except the short OFF before the twelfth change, which is not measured. The
* script takes each final amplitude at the end of its hold and fails a state held for
* less, so the run ends 1 ns after the last window.
.param first=60n hold=30n short={min(15n, hold)} kick=20m
.param edge_1={first} edge_2={edge_1+hold} edge_3={edge_2+hold} edge_4={edge_3+hold} edge_5={edge_4+hold}
.param edge_6={edge_5+hold} edge_7={edge_6+hold} edge_8={edge_7+hold} edge_9={edge_8+hold} edge_10={edge_9+hold}
.param edge_11={edge_10+hold} edge_12={edge_11+short} edge_13={edge_12+hold} edge_14={edge_13+hold}
.param edge_15={edge_14+hold} edge_16={edge_15+hold}
.param stop={edge_16+hold+1n}

* The beam controller's logic on the same pads draws 20 mA for 1 ns from each supply
* at every control edge, returning through the ground package.
ikick vdd vss pwl(0 0 {edge_1} 0 {edge_1+0.1n} {kick} {edge_1+1n} {kick} {edge_1+1.1n} 0 {edge_2} 0
+ {edge_2+0.1n} {kick} {edge_2+1n} {kick} {edge_2+1.1n} 0 {edge_3} 0 {edge_3+0.1n} {kick}
+ {edge_3+1n} {kick} {edge_3+1.1n} 0 {edge_4} 0 {edge_4+0.1n} {kick} {edge_4+1n} {kick}
+ {edge_4+1.1n} 0 {edge_5} 0 {edge_5+0.1n} {kick} {edge_5+1n} {kick} {edge_5+1.1n} 0 {edge_6} 0
+ {edge_6+0.1n} {kick} {edge_6+1n} {kick} {edge_6+1.1n} 0 {edge_7} 0 {edge_7+0.1n} {kick}
+ {edge_7+1n} {kick} {edge_7+1.1n} 0 {edge_8} 0 {edge_8+0.1n} {kick} {edge_8+1n} {kick}
+ {edge_8+1.1n} 0 {edge_9} 0 {edge_9+0.1n} {kick} {edge_9+1n} {kick} {edge_9+1.1n} 0 {edge_10} 0
+ {edge_10+0.1n} {kick} {edge_10+1n} {kick} {edge_10+1.1n} 0 {edge_11} 0 {edge_11+0.1n} {kick}
+ {edge_11+1n} {kick} {edge_11+1.1n} 0 {edge_12} 0 {edge_12+0.1n} {kick} {edge_12+1n} {kick}
+ {edge_12+1.1n} 0 {edge_13} 0 {edge_13+0.1n} {kick} {edge_13+1n} {kick} {edge_13+1.1n} 0 {edge_14}
+ 0 {edge_14+0.1n} {kick} {edge_14+1n} {kick} {edge_14+1.1n} 0 {edge_15} 0 {edge_15+0.1n} {kick}
+ {edge_15+1n} {kick} {edge_15+1.1n} 0 {edge_16} 0 {edge_16+0.1n} {kick} {edge_16+1n} {kick}
+ {edge_16+1.1n} 0)
ikick_logic vddl vss pwl(0 0 {edge_1} 0 {edge_1+0.1n} {kick} {edge_1+1n} {kick} {edge_1+1.1n} 0
+ {edge_2} 0 {edge_2+0.1n} {kick} {edge_2+1n} {kick} {edge_2+1.1n} 0 {edge_3} 0 {edge_3+0.1n} {kick}
+ {edge_3+1n} {kick} {edge_3+1.1n} 0 {edge_4} 0 {edge_4+0.1n} {kick} {edge_4+1n} {kick}
+ {edge_4+1.1n} 0 {edge_5} 0 {edge_5+0.1n} {kick} {edge_5+1n} {kick} {edge_5+1.1n} 0 {edge_6} 0
+ {edge_6+0.1n} {kick} {edge_6+1n} {kick} {edge_6+1.1n} 0 {edge_7} 0 {edge_7+0.1n} {kick}
+ {edge_7+1n} {kick} {edge_7+1.1n} 0 {edge_8} 0 {edge_8+0.1n} {kick} {edge_8+1n} {kick}
+ {edge_8+1.1n} 0 {edge_9} 0 {edge_9+0.1n} {kick} {edge_9+1n} {kick} {edge_9+1.1n} 0 {edge_10} 0
+ {edge_10+0.1n} {kick} {edge_10+1n} {kick} {edge_10+1.1n} 0 {edge_11} 0 {edge_11+0.1n} {kick}
+ {edge_11+1n} {kick} {edge_11+1.1n} 0 {edge_12} 0 {edge_12+0.1n} {kick} {edge_12+1n} {kick}
+ {edge_12+1.1n} 0 {edge_13} 0 {edge_13+0.1n} {kick} {edge_13+1n} {kick} {edge_13+1.1n} 0 {edge_14}
+ 0 {edge_14+0.1n} {kick} {edge_14+1n} {kick} {edge_14+1.1n} 0 {edge_15} 0 {edge_15+0.1n} {kick}
+ {edge_15+1n} {kick} {edge_15+1.1n} 0 {edge_16} 0 {edge_16+0.1n} {kick} {edge_16+1n} {kick}
+ {edge_16+1.1n} 0)

* Controls: OFF, DIV_DUAL, CMB_DUAL, CMB_P2, CMB_DUAL, DIV_DUAL, DIV_P2, DIV_P3, DIV_P2,
* CMB_P2, CMB_P3, OFF, CMB_P3, CMB_P2, DIV_P3, DIV_P2, CMB_P3. The last three changes cross
* from one path's combiner to the other path's divider and back.
vfa fa_source vss pwl(0 0 {edge_1-25p} 0 {edge_1+25p} {vddl} {edge_2-25p} {vddl} {edge_2+25p} 0
+ {edge_5-25p} 0 {edge_5+25p} {vddl} {edge_7-25p} {vddl} {edge_7+25p} 0 {edge_8-25p} 0 {edge_8+25p}
+ {vddl} {edge_9-25p} {vddl} {edge_9+25p} 0 {edge_15-25p} 0 {edge_15+25p} {vddl} {edge_16-25p}
+ {vddl} {edge_16+25p} 0)
vra ra_source vss pwl(0 0 {edge_2-25p} 0 {edge_2+25p} {vddl} {edge_5-25p} {vddl} {edge_5+25p} 0
+ {edge_9-25p} 0 {edge_9+25p} {vddl} {edge_10-25p} {vddl} {edge_10+25p} 0 {edge_13-25p} 0
+ {edge_13+25p} {vddl} {edge_14-25p} {vddl} {edge_14+25p} 0)
vfb fb_source vss pwl(0 0 {edge_1-25p} 0 {edge_1+25p} {vddl} {edge_2-25p} {vddl} {edge_2+25p} 0
+ {edge_5-25p} 0 {edge_5+25p} {vddl} {edge_6-25p} {vddl} {edge_6+25p} 0 {edge_7-25p} 0 {edge_7+25p}
+ {vddl} {edge_8-25p} {vddl} {edge_8+25p} 0 {edge_14-25p} 0 {edge_14+25p} {vddl} {edge_15-25p}
+ {vddl} {edge_15+25p} 0)
vrb rb_source vss pwl(0 0 {edge_2-25p} 0 {edge_2+25p} {vddl} {edge_3-25p} {vddl} {edge_3+25p} 0
+ {edge_4-25p} 0 {edge_4+25p} {vddl} {edge_5-25p} {vddl} {edge_5+25p} 0 {edge_10-25p} 0
+ {edge_10+25p} {vddl} {edge_11-25p} {vddl} {edge_11+25p} 0 {edge_12-25p} 0 {edge_12+25p} {vddl}
+ {edge_13-25p} {vddl} {edge_13+25p} 0 {edge_16-25p} 0 {edge_16+25p} {vddl})
vsa sa_source vss pwl(0 0 {edge_1-25p} 0 {edge_1+25p} {vddl} {edge_7-25p} {vddl} {edge_7+25p} 0
+ {edge_8-25p} 0 {edge_8+25p} {vddl} {edge_10-25p} {vddl} {edge_10+25p} 0 {edge_13-25p} 0
+ {edge_13+25p} {vddl} {edge_14-25p} {vddl} {edge_14+25p} 0 {edge_15-25p} 0 {edge_15+25p} {vddl}
+ {edge_16-25p} {vddl} {edge_16+25p} 0)
vsb sb_source vss pwl(0 0 {edge_1-25p} 0 {edge_1+25p} {vddl} {edge_3-25p} {vddl} {edge_3+25p} 0
+ {edge_4-25p} 0 {edge_4+25p} {vddl} {edge_6-25p} {vddl} {edge_6+25p} 0 {edge_7-25p} 0 {edge_7+25p}
+ {vddl} {edge_8-25p} {vddl} {edge_8+25p} 0 {edge_10-25p} 0 {edge_10+25p} {vddl} {edge_11-25p}
+ {vddl} {edge_11+25p} 0 {edge_12-25p} 0 {edge_12+25p} {vddl} {edge_13-25p} {vddl} {edge_13+25p} 0
+ {edge_14-25p} 0 {edge_14+25p} {vddl} {edge_15-25p} {vddl} {edge_15+25p} 0 {edge_16-25p} 0
+ {edge_16+25p} {vddl})
rfa fa_source fa_in 50
rra ra_source ra_in 50
rfb fb_source fb_in 50
rrb rb_source rb_in 50
rsa sa_source sa_in 50
rsb sb_source sb_in 50
xbuf_fa fwd_a fa_in vddl vss sg13g2_buf_2
xbuf_ra rev_a ra_in vddl vss sg13g2_buf_2
xbuf_fb fwd_b fb_in vddl vss sg13g2_buf_2
xbuf_rb rev_b rb_in vddl vss sg13g2_buf_2
xbuf_sa sw_a sa_in vddl vss sg13g2_buf_2
xbuf_sb sw_b sb_in vddl vss sg13g2_buf_2

* The tone is at P1 in the divider states and at both P2 and P3 in the combiner
* states, so every path that turns on carries signal. 63.2 mV open-circuit behind
* 50 ohm is -20 dBm available. Ports are referenced to the on-chip vss.
btone_1 tone_1 vss v = 0.0632*sin(6.2831853e10*time)*((time < {edge_2}) + (time >= {edge_5})*(time < {edge_9}) + (time >= {edge_14})*(time < {edge_16}))
btone_2 tone_2 vss v = 0.0632*sin(6.2831853e10*time)*((time >= {edge_2})*(time < {edge_5}) + (time >= {edge_9})*(time < {edge_14}) + (time >= {edge_16}))
btone_3 tone_3 vss v = 0.0632*sin(6.2831853e10*time)*((time >= {edge_2})*(time < {edge_5}) + (time >= {edge_9})*(time < {edge_14}) + (time >= {edge_16}))
rsource_1 tone_1 p1 50
rsource_2 tone_2 p2 50
rsource_3 tone_3 p3 50

xdut p1 p2 p3 vdd vddl vss iref fwd_a rev_a fwd_b rev_b sw_a sw_b det_p det_n det_hi dinsplit

* A 1 Gohm shunt on every node, because the earlier edge timing stopped with "timestep
* too small" at a saturated idle CE at ff_cold without it. It draws nanoamperes. Gear
* stays here, because the trapezoidal rule ran no faster and moved one settling time.
.option method=gear rshunt=1e9 klu
.csparam stop={stop}
.csparam hold={hold}
.tran 5p {stop} 0 5p
.control
set num_threads=1
save v(p1) v(p2) v(p3) v(vss) v(vdd) v(vddl) v(xdut.vbce) v(fa_source) v(ra_source) v(fb_source) v(rb_source) v(sa_source) v(sb_source)
echo "hold = $&hold" > switching.timing
run

* A run that stops short prints no figure.
let stop_time = time[length(time) - 1]
if stop_time lt stop - 10p
  echo "transient stopped at $&stop_time"
  quit 1
end
let port_1 = v(p1) - v(vss)
let port_2 = v(p2) - v(vss)
let port_3 = v(p3) - v(vss)
let fa = v(fa_source) - v(vss)
let ra = v(ra_source) - v(vss)
let fb = v(fb_source) - v(vss)
let rb = v(rb_source) - v(vss)
let sa = v(sa_source) - v(vss)
let sb = v(sb_source) - v(vss)
let supply = v(vdd) - v(vss)
let logic_supply = v(vddl) - v(vss)
let bias = v(xdut.vbce) - v(vss)
set wr_singlescale
set wr_vecnames
wrdata switching.dat port_1 port_2 port_3 fa ra fb rb sa sb supply logic_supply bias
.endc
.end
