sw_pair alone between 50 ohm terminations: insertion loss on, isolation off
* The source gives 2 V open-circuit, so a lossless path puts 1 V on the load.

.param on=1

vsw sw 0 {on*vdd}
vswb swb 0 {(1 - on)*vdd}
vin source 0 dc 0 ac 2
rin source port 50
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
