dinsplit mode switching with the supply kick, 10 GHz at -20 dBm
.include spice/dinsplit.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supplies behind 1 nH and 0.5 ohm packages, vddl up before vdd and iref.
* The other power-up order runs in the function bench.
vsupply vdd_source 0 pwl(0 0 3n 0 4n {vdd})
rpackage vdd_source vdd_package 0.5
lpackage vdd_package vdd 1n
vlogic vddl_source 0 pwl(0 0 0.5n 0 1.5n {vddl})
rpackage_logic vddl_source vddl_package 0.5
lpackage_logic vddl_package vddl 1n
iref vdd iref pwl(0 0 3n 0 4n 100u)

* The beam controller's logic draws 20 mA for 1 ns from each pad at every control edge.
ikick vdd 0 pwl(0 0 70n 0 70.1n 20m 71n 20m 71.1n 0 100n 0 100.1n 20m 101n 20m 101.1n 0 130n 0 130.1n 20m 131n
+ 20m 131.1n 0 160n 0 160.1n 20m 161n 20m 161.1n 0 190n 0 190.1n 20m 191n 20m 191.1n 0 220n 0 220.1n 20m 221n
+ 20m 221.1n 0 250n 0 250.1n 20m 251n 20m 251.1n 0 280n 0 280.1n 20m 281n 20m 281.1n 0)
ikick_logic vddl 0 pwl(0 0 70n 0 70.1n 20m 71n 20m 71.1n 0 100n 0 100.1n 20m 101n 20m 101.1n 0 130n 0 130.1n
+ 20m 131n 20m 131.1n 0 160n 0 160.1n 20m 161n 20m 161.1n 0 190n 0 190.1n 20m 191n 20m 191.1n 0 220n 0 220.1n
+ 20m 221n 20m 221.1n 0 250n 0 250.1n 20m 251n 20m 251.1n 0 280n 0 280.1n 20m 281n 20m 281.1n 0)

* Controls, 30 ns apart from 70 ns, once the bias has settled: OFF, DIV_DUAL,
* CMB_DUAL, CMB_P2, CMB_DUAL, DIV_DUAL, DIV_P2, DIV_P3, DIV_P2
vfa fa_source 0 pwl(0 0 69.975n 0 70.025n {vddl} 99.975n {vddl} 100.025n 0 189.975n 0 190.025n {vddl} 249.975n
+ {vddl} 250.025n 0 279.975n 0 280.025n {vddl})
vra ra_source 0 pwl(0 0 99.975n 0 100.025n {vddl} 189.975n {vddl} 190.025n 0)
vfb fb_source 0 pwl(0 0 69.975n 0 70.025n {vddl} 99.975n {vddl} 100.025n 0 189.975n 0 190.025n {vddl} 219.975n
+ {vddl} 220.025n 0 249.975n 0 250.025n {vddl} 279.975n {vddl} 280.025n 0)
vrb rb_source 0 pwl(0 0 99.975n 0 100.025n {vddl} 129.975n {vddl} 130.025n 0 159.975n 0 160.025n {vddl}
+ 189.975n {vddl} 190.025n 0)
vsa sa_source 0 pwl(0 0 69.975n 0 70.025n {vddl} 249.975n {vddl} 250.025n 0 279.975n 0 280.025n {vddl})
vsb sb_source 0 pwl(0 0 69.975n 0 70.025n {vddl} 129.975n {vddl} 130.025n 0 159.975n 0 160.025n {vddl}
+ 219.975n {vddl} 220.025n 0 249.975n 0 250.025n {vddl} 279.975n {vddl} 280.025n 0)
rfa fa_source fa_in 50
rra ra_source ra_in 50
rfb fb_source fb_in 50
rrb rb_source rb_in 50
rsa sa_source sa_in 50
rsb sb_source sb_in 50
xbuf_fa fwd_a fa_in vddl 0 sg13g2_buf_2
xbuf_ra rev_a ra_in vddl 0 sg13g2_buf_2
xbuf_fb fwd_b fb_in vddl 0 sg13g2_buf_2
xbuf_rb rev_b rb_in vddl 0 sg13g2_buf_2
xbuf_sa sw_a sa_in vddl 0 sg13g2_buf_2
xbuf_sb sw_b sb_in vddl 0 sg13g2_buf_2

* The tone is at P1 for the divider changes and at P2 from 100 to 190 ns for the combiner
* changes. 63.2 mV open-circuit behind 50 ohm is -20 dBm available.
btone_1 tone_1 0 v = 0.0632*sin(6.2831853e10*time)*((time < 100n) + (time >= 190n))
btone_2 tone_2 0 v = 0.0632*sin(6.2831853e10*time)*(time >= 100n)*(time < 190n)
rsource_1 tone_1 p1 50
rsource_2 tone_2 p2 50
rload_3 p3 0 50

xdut p1 p2 p3 vdd vddl 0 iref fwd_a rev_a fwd_b rev_b sw_a sw_b det_p det_n det_hi dinsplit

.option method=gear
.control
set num_threads=1
save v(p1) v(p2) v(p3)
tran 5p 310n 0 5p

* A run that stops short prints no figure.
let stop_time = time[length(time) - 1]
if stop_time < 309.99n
  echo "transient stopped at $&stop_time"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata switching.dat v(p1) v(p2) v(p3)
.endc
.end
