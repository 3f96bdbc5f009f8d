* path line alone, taps padded, its port end open where the switch joins
.param drive=1

vdd vdd 0 0
xta a3 0 term
xfa a3 vdd 0 feed
xla0 a3 a1 0 ind L={line_l/2}
xla1 a1 a2 0 ind L={line_l}
xla2 a2 a0 0 ind L={end_l}
xblock_a a0 as port_block
xpad_a1 a1 0 tap_pad
xpad_a2 a2 0 tap_pad

* 1 A into one node at a time: the switch end, tap 1, tap 2
iend 0 as dc 0 ac {drive = 0}
* DC path for the open end only
rend as 0 1e12
itap1 0 a1 dc 0 ac {drive = 1}
itap2 0 a2 dc 0 ac {drive = 2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

alterparam drive = 0
reset
ac lin 15 2e9 16e9
let z_end_end = v(as)
set end_plot = $curplot
alterparam drive = 1
reset
ac lin 15 2e9 16e9
let z_end_1 = v(as)
let z_1_1 = v(a1)
let z_2_1 = v(a2)
set first = $curplot
alterparam drive = 2
reset
ac lin 15 2e9 16e9
let z_end_end = {$end_plot}.z_end_end
let z_end_1 = {$first}.z_end_1
let z_1_1 = {$first}.z_1_1
let z_2_1 = {$first}.z_2_1
let z_2_2 = v(a2)
let z_end_2 = v(as)
wrdata path_line.data real(z_end_end) imag(z_end_end) real(z_end_1) imag(z_end_1) real(z_end_2) imag(z_end_2) real(z_1_1) imag(z_1_1) real(z_2_1) imag(z_2_1) real(z_2_2) imag(z_2_2)
.endc
