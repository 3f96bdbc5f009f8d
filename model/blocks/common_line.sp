* common line alone, P1 in 50 ohm behind its DC block, taps open
.param drive=1

vdd vdd 0 0
rport p1 0 50
xblock_1 p1 c0 port_block
xlc0 c0 c1 0 ind L={line_l/2}
xlc1 c1 c2 0 ind L={line_l}
xlc2 c2 c3 0 ind L={line_l/2}
xtc c3 0 term
xfc c3 vdd 0 feed

* 1 A into one node at a time: the port, tap 1, tap 2
itap1 0 c1 dc 0 ac {drive = 1}
itap2 0 c2 dc 0 ac {drive = 2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* Impedance matrix over the port and both taps
alterparam drive = 1
reset
ac lin 15 2e9 16e9
let z_port_1 = v(p1)
let z_1_1 = v(c1)
let z_2_1 = v(c2)
set first = $curplot
alterparam drive = 2
reset
ac lin 15 2e9 16e9
let z_port_1 = {$first}.z_port_1
let z_1_1 = {$first}.z_1_1
let z_2_1 = {$first}.z_2_1
let z_port_2 = v(p1)
let z_2_2 = v(c2)
wrdata common_line.data real(z_port_1) imag(z_port_1) real(z_port_2) imag(z_port_2) real(z_1_1) imag(z_1_1) real(z_2_1) imag(z_2_1) real(z_2_2) imag(z_2_2)
.endc
