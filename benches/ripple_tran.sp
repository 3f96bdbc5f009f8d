dinsplit supply ripple sidebands in one transient, DIV_DUAL, 10 GHz at -20 dBm
.include spice/dinsplit.spice
.include benches/states.inc

* 20 mV of 50 MHz ripple on vdd
vdd vdd_source 0 dc {vdd} sin({vdd} 20m 50e6)
rvdd vdd_source vdd 0.2
vddl vddl_source 0 {vddl}
rvddl vddl_source vddl 0.2
iref vdd iref 100u

* 63.2 mV open-circuit behind 50 ohm is -20 dBm available
vtone tone 0 dc 0 sin(0 63.2m 10e9)
rsource tone p1 50
rload_2 p2 0 50
rload_3 p3 0 50

xdut p1 p2 p3 vdd vddl 0 iref fwd_a rev_a fwd_b rev_b sw_a sw_b det_p det_n det_hi dinsplit

* The trapezoidal rule with KLU at a 5 ps largest step ran this deck in 8.5 minutes at tt
* against 12.2 with Gear at 4 ps, with the same sidebands within 0.04 dB.
.option method=trap rshunt=1e9 klu
.control
set num_threads=1
let vl = @vddl[dc]
alter vfa dc = $&vl
alter vfb dc = $&vl
alter vsa dc = $&vl
alter vsb dc = $&vl
save v(p2) v(p3)
tran 5p 100n 0 5p

* A run that stops short prints no figure.
let stop_time = time[length(time) - 1]
if stop_time < 99.99n
  echo "transient stopped at $&stop_time"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata ripple_tran.dat v(p2) v(p3)
.endc
.end
