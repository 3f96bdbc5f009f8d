dinsplit switching probe: the first three changes of the switching bench with the inner nodes saved
* A trial deck outside CI (benches/trials.toml). kick=0 drops the logic's supply
* kick; move_b=0 holds path B's controls at CMB_DUAL through the third edge, so
* CMB_DUAL to CMB_P2 changes nothing but the kick. kick_rail=0 or kick_logic=0
* drops the kick on vdd or on vddl alone. Changes: OFF to DIV_DUAL,
* DIV_DUAL to CMB_DUAL, CMB_DUAL to CMB_P2, each held 30 ns.
.include spice/dinsplit.spice
.param kick=1 move_b=1 kick_rail=1 kick_logic=1

vsupply vdd_source 0 pwl(0 0 3n 0 4n {vdd})
rpackage vdd_source vdd_package 0.5
lpackage vdd_package vdd 1n
vlogic vddl_source 0 pwl(0 0 0.5n 0 1.5n {vddl})
rpackage_logic vddl_source vddl_package 0.5
lpackage_logic vddl_package vddl 1n
lpackage_ground vss ground_package 0.5n
rpackage_ground ground_package 0 0.5
iref vdd iref pwl(0 0 3n 0 4n 100u)

.param edge_1=60n edge_2=90n edge_3=120n stop=151n
.param kick_a={20m*kick} kick_v={kick_a*kick_rail} kick_l={kick_a*kick_logic}
ikick vdd vss pwl(0 0 {edge_1} 0 {edge_1+0.1n} {kick_v} {edge_1+1n} {kick_v} {edge_1+1.1n} 0 {edge_2} 0
+ {edge_2+0.1n} {kick_v} {edge_2+1n} {kick_v} {edge_2+1.1n} 0 {edge_3} 0 {edge_3+0.1n} {kick_v}
+ {edge_3+1n} {kick_v} {edge_3+1.1n} 0)
ikick_logic vddl vss pwl(0 0 {edge_1} 0 {edge_1+0.1n} {kick_l} {edge_1+1n} {kick_l} {edge_1+1.1n} 0
+ {edge_2} 0 {edge_2+0.1n} {kick_l} {edge_2+1n} {kick_l} {edge_2+1.1n} 0 {edge_3} 0 {edge_3+0.1n}
+ {kick_l} {edge_3+1n} {kick_l} {edge_3+1.1n} 0)

* OFF, DIV_DUAL, CMB_DUAL, CMB_P2 (or CMB_DUAL held)
.param rb_last={vddl*(1-move_b)}
vfa fa_source vss pwl(0 0 {edge_1-25p} 0 {edge_1+25p} {vddl} {edge_2-25p} {vddl} {edge_2+25p} 0)
vra ra_source vss pwl(0 0 {edge_2-25p} 0 {edge_2+25p} {vddl})
vfb fb_source vss pwl(0 0 {edge_1-25p} 0 {edge_1+25p} {vddl} {edge_2-25p} {vddl} {edge_2+25p} 0)
vrb rb_source vss pwl(0 0 {edge_2-25p} 0 {edge_2+25p} {vddl} {edge_3-25p} {vddl} {edge_3+25p} {rb_last})
vsa sa_source vss pwl(0 0 {edge_1-25p} 0 {edge_1+25p} {vddl})
vsb sb_source vss pwl(0 0 {edge_1-25p} 0 {edge_1+25p} {vddl} {edge_3-25p} {vddl} {edge_3+25p} {rb_last})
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

btone_1 tone_1 vss v = 0.0632*sin(6.2831853e10*time)*(time < {edge_2})
btone_2 tone_2 vss v = 0.0632*sin(6.2831853e10*time)*(time >= {edge_2})
btone_3 tone_3 vss v = 0.0632*sin(6.2831853e10*time)*(time >= {edge_2})
rsource_1 tone_1 p1 50
rsource_2 tone_2 p2 50
rsource_3 tone_3 p3 50

xdut p1 p2 p3 vdd vddl vss iref fwd_a rev_a fwd_b rev_b sw_a sw_b det_p det_n det_hi dinsplit

.option method=gear rshunt=1e9 klu
.tran 5p {stop} 0 5p
.control
set num_threads=1
save v(p1) v(p2) v(p3) v(vss) v(vdd) v(vddl) v(xdut.vcf_a) v(xdut.vcr_a) v(xdut.vcf_b) v(xdut.vcr_b)
+ v(xdut.vcas) v(xdut.vbce) v(xdut.swg_a) v(xdut.swg_b) v(xdut.xcore_a1.bf) v(xdut.xcore_a1.br)
+ v(xdut.xcore_b1.br) v(xdut.xcore_a1.xf) v(xdut.xcore_b1.xr) v(xdut.xcore_a1.cbf) v(xdut.xcore_b1.cbr)
+ v(xdut.xcore_a1.mf) v(xdut.xcore_b1.mr) v(xdut.c3) v(xdut.a3) v(xdut.b3)
+ v(xdut.xbias.base) v(xdut.xbias.collector) v(xdut.xbias.clean) v(xdut.xbias.follower) v(xdut.xbias.ptat) v(xdut.xbias.pbias) v(xdut.xbias.cascode) v(xdut.c1) v(xdut.a1)
run
let stop_time = time[length(time) - 1]
if stop_time lt 150.99n
  echo "transient stopped at $&stop_time"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata probe.dat v(p1) v(p2) v(p3) v(vss) v(vdd) v(vddl) v(xdut.vcf_a) v(xdut.vcr_a) v(xdut.vcf_b)
+ v(xdut.vcr_b) v(xdut.vcas) v(xdut.vbce) v(xdut.swg_a) v(xdut.swg_b) v(xdut.xcore_a1.bf)
+ v(xdut.xcore_a1.br) v(xdut.xcore_b1.br) v(xdut.xcore_a1.xf) v(xdut.xcore_b1.xr) v(xdut.xcore_a1.cbf)
+ v(xdut.xcore_b1.cbr) v(xdut.xcore_a1.mf) v(xdut.xcore_b1.mr) v(xdut.c3) v(xdut.a3) v(xdut.b3)
+ v(xdut.xbias.base) v(xdut.xbias.collector) v(xdut.xbias.clean) v(xdut.xbias.follower) v(xdut.xbias.ptat) v(xdut.xbias.pbias) v(xdut.xbias.cascode) v(xdut.c1) v(xdut.a1)
let done = 1
print done
.endc
.end
