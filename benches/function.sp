dinsplit function: the whole circuit with its logic, divider states and both self-tests
.include spice/dinsplit.spice
.include spice/ctrl.spice

* Supplies through 0.2 ohm; vdd and iref come up before vddl.
* The other power-up order runs in the switching bench.
vground vss 0 0
vsupply vdd_source vss pwl(0 0 0.5n 0 1.5n {vdd})
rsupply vdd_source vdd 0.2
vlogic vddl_source vss pwl(0 0 3n 0 4n {vddl})
rlogic vddl_source vddl 0.2
iref vdd iref pwl(0 0 0.5n 0 1.5n 100u)

* 200 MHz clock, rising edges at 2.5 ns + k 5 ns; inputs change halfway between edges
vclock clk_source vss pulse(0 {vddl} 2.475n 50p 50p 2.45n 5n)
rclock clk_source clk 50
vreset rst_n_source vss pwl(0 0 4.975n 0 5.025n {vddl})
rreset rst_n_source rst_n 50

* Once the bias is ready, the beam controller decodes OFF, DIV_DUAL, DIV_P2 and DIV_P3 (inputs
* from ready, on the next clock edge 2.5 ns later), then runs the self-test with the tone at
* P2 from ready + 32.5 ns, and again from ready + 112.5 ns with src_p3 high and the tone at
* P3. ready is a multiple of 5 ns, halfway between clock edges, and the post script reads it
* from function.timing.
.param ready=50n
.csparam ready={ready}
vmode1 mode1_source vss pwl(0 0 {ready+9.975n} 0 {ready+10.025n} {vddl} {ready+104.975n} {vddl}
+ {ready+105.025n} 0)
rmode1 mode1_source mode1 50
vmode0 mode0_source vss pwl(0 0 {ready-0.025n} 0 {ready+0.025n} {vddl} {ready+9.975n} {vddl}
+ {ready+10.025n} 0 {ready+19.975n} 0 {ready+20.025n} {vddl} {ready+104.975n} {vddl} {ready+105.025n} 0)
rmode0 mode0_source mode0 50
vmode2 mode2_source vss 0
rmode2 mode2_source mode2 50
vtest test_en_source vss pwl(0 0 {ready+29.975n} 0 {ready+30.025n} {vddl} {ready+104.975n} {vddl}
+ {ready+105.025n} 0 {ready+109.975n} 0 {ready+110.025n} {vddl})
rtest test_en_source test_en 50
vport src_p3_source vss pwl(0 0 {ready+104.975n} 0 {ready+105.025n} {vddl})
rport src_p3_source src_p3 50

xctrl clk rst_n test_en src_p3 mode2 mode1 mode0 det_hi
+ fwd_a rev_a fwd_b rev_b sw_a sw_b done pass
+ result6 result5 result4 result3 result2 result1 result0 vddl vss ctrl

* 10 GHz tone, -20 dBm available (63.2 mV open-circuit behind 50 ohm): at P1 until the first
* self-test, at P2 through it, then at P3. Each hand-over is a 0.1 ns ramp, because a step
* in a B source stopped the ff_cold run with "timestep too small" at an idle CE.
.func gate(start) {min(max((time - start)/0.1n, 0), 1)}
btone_1 tone_1 vss v = 0.0632*sin(6.2831853e10*time)*(1 - gate({ready+32.5n}))
btone_2 tone_2 vss v = 0.0632*sin(6.2831853e10*time)*(gate({ready+32.5n}) - gate({ready+107.5n}))
btone_3 tone_3 vss v = 0.0632*sin(6.2831853e10*time)*gate({ready+107.5n})
rsource_1 tone_1 p1 50
rsource_2 tone_2 p2 50
rsource_3 tone_3 p3 50

xdut p1 p2 p3 vdd vddl vss iref fwd_a rev_a fwd_b rev_b sw_a sw_b det_p det_n det_hi dinsplit

* tester load on the detector outputs
rtester_p det_p vss 1meg
ctester_p det_p vss 10p
rtester_n det_n vss 1meg
ctester_n det_n vss 10p

* The trapezoidal rule with KLU runs 2.4 times as fast as Gear with Sparse here and
* damps the carrier less. A 6.25 ps largest step stopped it at an idle CE, so it stays 5 ps.
* ngspice lowers trtol to 1 for the logic's XSPICE devices. set xtrtol=7 ran 37 % faster
* but moved the gain 0.024 dB, so the steps stay as short as that makes them.
.option method=trap rshunt=1e9 klu
.control
set num_threads=1
save v(p1) v(p2) v(p3) v(vdd) v(vddl) v(fwd_a) v(rev_a) v(fwd_b) v(rev_b) v(sw_a) v(sw_b) v(done) v(pass) v(det_hi) i(vsupply) i(vlogic)
let length_s = ready + 185n
echo "ready = $&ready" > function.timing
tran 5p $&length_s 0 5p

* A run that stops short prints no figure.
let stop_time = time[length(time) - 1]
if stop_time < length_s - 10p
  echo "transient stopped at $&stop_time"
  quit 1
end
let supply_current = 0 - i(vsupply)
let logic_current = 0 - i(vlogic)
set wr_singlescale
set wr_vecnames
wrdata function.dat v(p1) v(p2) v(p3) v(vdd) v(vddl) supply_current logic_current v(fwd_a) v(rev_a) v(fwd_b) v(rev_b) v(sw_a) v(sw_b) v(done) v(pass) v(det_hi)
.endc
.end
