* switch pair from its own driver, port side in 50 ohm behind the port inductor
.param on=1

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vin in 0 {on*vddl}
xdriver in vddl vdd sw swb 0 sw_driver
xswitch pa as sw swb 0 sw_pair
xport p2 pa 0 ind L={port_l}
rport p2 0 50

* line side driven
vline as 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* Each state: admittance into the line side and voltage transfer to the port
let k = 0
compose on_values values 1 0
foreach state on off
  let x = on_values[k]
  alterparam on = $&x
  reset
  ac lin 15 2e9 16e9
  let yline = -i(vline)
  let transfer = v(p2)
  wrdata switch_{$state}.data real(yline) imag(yline) real(transfer) imag(transfer)
  let k = k + 1
end
.endc
