sw_pair alone between 50 ohm terminations: insertion loss on, isolation off
.include spice/dinsplit.spice

* The source gives 2 V open-circuit, so a lossless path puts 1 V on the load.
* The switch sits behind its port inductor, as at P2 and P3, which tunes out
* the junction capacitance on the port side.

.param on=1

vsw sw 0 {on*vdd}
vswb swb 0 {(1 - on)*vdd}
vin source 0 dc 0 ac 2
rin source pad 50
xport pad port 0 ind L={port_l}
xdut port line sw swb 0 sw_pair
rload line 0 50

.control
set num_threads=1
let il_16g_db = 1000
let isolation_16g_db = 0

ac lin 1 16e9 16e9
let il_16g_db = -db(v(line))
alterparam on = 0
reset
ac lin 1 16e9 16e9
let isolation_16g_db = -db(v(line))
print il_16g_db isolation_16g_db
.endc
.end
