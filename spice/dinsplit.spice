* Dinsplit top level: lines, feeds, terminations, port blocks and the leaf cells

.include ind.spice

* Line feed from vdd at the termination end. The small inductor next to the
* line resonates with its own ends above 40 GHz; the large one is damped by
* its parallel resistor, so the feed stays above 100 ohm from 2 to 16 GHz.
.subckt feed line vdd vss
xsmall line mid vss ind L=0.3n
xlarge mid vdd vss ind L=10n
xdamp mid vdd vss rppd w=2e-6 l=2.2e-6 b=0
.ends feed

* Line termination, AC-coupled so the line keeps its DC level
.subckt term line vss
xrt line mid vss rppd w=4e-6 l=0.72e-6 b=0
xct mid vss cap_cmim w=82e-6 l=82e-6
.ends term

* Path taps carry one section against two on the common line, so each is
* padded to the common tap's capacitance to keep the phase velocities equal.
.subckt tap_pad tap vss
xpad tap vss cap_cmim w=8.7e-6 l=8.7e-6
.ends tap_pad

* Port DC block, 10 pF
.subckt port_block a b
xcb a b cap_cmim w=82e-6 l=82e-6
.ends port_block

.subckt dinsplit p1 p2 p3 vdd vddl vss iref fwd_a rev_a fwd_b rev_b sw_a sw_b det_p det_n det_hi

* bias and drivers
xbias iref vdd vbce vcas vbdet vss bias
xcas_a fwd_a rev_a vddl vdd vcas vcf_a vcr_a vss cas_driver
xcas_b fwd_b rev_b vddl vdd vcas vcf_b vcr_b vss cas_driver
xsw_a sw_a vddl vdd swg_a swbg_a vss sw_driver
xsw_b sw_b vddl vdd swg_b swbg_b vss sw_driver

* common line, P1 at the section-1 end
xblock_1 p1 c0 port_block
xlc0 c0 c1 vss ind L={line_l/2}
xlc1 c1 c2 vss ind L={line_l}
xlc2 c2 c3 vss ind L={line_l/2}
xtc c3 vss term
xfc c3 vdd vss feed

* path A line, P2 at the section-2 end
xta a3 vss term
xfa a3 vdd vss feed
xla0 a3 a1 vss ind L={line_l/2}
xla1 a1 a2 vss ind L={line_l}
xla2 a2 a0 vss ind L={end_l}
xblock_a a0 as port_block
xport_a p2 pa vss ind L={port_l}
xswitch_a pa as swg_a swbg_a vss sw_pair

* path B line, P3 at the section-2 end
xtb b3 vss term
xfb b3 vdd vss feed
xlb0 b3 b1 vss ind L={line_l/2}
xlb1 b1 b2 vss ind L={line_l}
xlb2 b2 b0 vss ind L={end_l}
xblock_b b0 bs port_block
xport_b p3 pb vss ind L={port_l}
xswitch_b pb bs swg_b swbg_b vss sw_pair

* sections
xcore_a1 c1 a1 vcf_a vcr_a vbce ground_a1 bda_core
rground_a1 ground_a1 vss {core_ground}
xcore_a2 c2 a2 vcf_a vcr_a vbce ground_a2 bda_core
rground_a2 ground_a2 vss {core_ground}
xcore_b1 c1 b1 vcf_b vcr_b vbce ground_b1 bda_core
rground_b1 ground_b1 vss {core_ground}
xcore_b2 c2 b2 vcf_b vcr_b vbce ground_b2 bda_core
rground_b2 ground_b2 vss {core_ground}

* tap pads
xpad_a1 a1 vss tap_pad
xpad_a2 a2 vss tap_pad
xpad_b1 b1 vss tap_pad
xpad_b2 b2 vss tap_pad

* detector on P1
xdet p1 vdd vddl vbdet det_p det_n det_hi vss detector

* Damped decoupling. The series resistors match the package's 1 nH against
* the array, so a supply kick decays in one cycle instead of ringing.
* vdd has two 180 um arrays (97 pF), because the logic's 20 mA kick first
* meets the series resistor alone. One array let vdd dip 107 mV at ff_cold
* and move vbce through the helper's CFT; two hold it to 78 mV.
xdvdd vdd dvdd cap_cmim w=180e-6 l=180e-6 m=2
xrvdd dvdd vss vss rppd w=40e-6 l=0.2e-6 b=0
xdvddl vddl dvddl cap_cmim w=120e-6 l=120e-6
xrvddl dvddl vss vss rppd w=10e-6 l=0.15e-6 b=0
.ends dinsplit

* Line inductors above the 50 ohm value (about 59 ohm with a 240 fF tap, cut-off near
* 22 GHz), because the lower cut-off lifts 10 to 16 GHz and cancels the droop of the
* constant-k lines; 0.57 nH gave 3.4 dB at ss_hot against 5.6 dB now.
.param line_l=0.85n

* Emitter and ground metal of each drawn core, which the capacitance-only
* extraction leaves out: the Metal4 plane with its Via2 and Via3 stacks above
* the kit cell's emitter pin (0.21 ohm), the kit cell's own Via1 (0.16 ohm)
* and the shared plane (0.02 ohm), at the kit's worst sheet and via figures.
* The widths and cut counts are those of layout/bda_core.tcl.
.param core_ground=0.39

* Port ends of the path lines. The drawn switch puts about 60 fF on each side,
* so a 0.15 nH inductor between the pad and the switch and a longer last line
* inductor make it one more section of the line: return loss 14 dB instead of
* 7.5 dB, and 0.4 dB more gain at ss_hot.
.param port_l=0.15n end_l={0.7*line_l}
