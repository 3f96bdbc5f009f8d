# sw_pair: series and shunt port switches with their resistors
source layout/common.tcl

read_devices build/layout/pcells {sw_pair_ms sw_pair_msh sw_pair_rt sw_pair_rgs sw_pair_rgsh sw_pair_rdc sw_pair_tap}
load sw_pair
drc off

# The PCells put a source or drain strip every 0.83 um from x = 0.15 and a
# 0.45 um gate every 0.83 um from x = 0.34. The gates are joined below the
# active area and each strip drops onto one of two metal2 bands.
set pitch 0.83
set lower {0.4 2.1}
set upper {2.9 4.6}

proc gate_bar {x0 fingers} {
    global pitch
    set x1 [expr {$x0 + 0.34}]
    set x2 [expr {$x0 + 0.34 + ($fingers - 1) * $pitch + 0.45}]
    rect poly $x1 -0.5 $x2 -0.18
    rect metal1 $x1 -0.47 $x2 -0.21
    for {set gate 0} {$gate < $fingers} {incr gate} {
        set x [expr {$x0 + 0.34 + $gate * $pitch + 0.145}]
        rect pc $x -0.42 [expr {$x + 0.16}] -0.26
    }
}

proc strip_via {x0 strip band} {
    global pitch
    set x [expr {$x0 + 0.15 + $strip * $pitch}]
    lassign $band y1 y2
    rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.05}] [expr {$x + 0.13}] [expr {$y2 + 0.05}]
    rect via1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# series switch, 32 fingers: even strips to line, odd ones to port
place sw_pair_ms 0 0
gate_bar 0 32
for {set strip 0} {$strip <= 32} {incr strip} {
    strip_via 0 $strip [expr {$strip % 2 ? $upper : $lower}]
}

# shunt switch, 12 fingers: even strips to port, odd ones to tail
place sw_pair_msh 35 0
gate_bar 35 12
for {set strip 0} {$strip <= 12} {incr strip} {
    strip_via 35 $strip [expr {$strip % 2 ? $lower : $upper}]
}

# port, line and tail bands
rect metal2 0 2.8 50.5 4.7
rect metal2 -3 0.3 27 2.2
rect metal2 35 0.3 46.72 2.2

# shunt load RT, turned upright beside the shunt switch
place sw_pair_rt 47.6 -3
via1 46.42 0.4 46.62 2.1

# gate resistors
place sw_pair_rgs 1 -3
rect metal1 1.02 -1.82 1.48 -0.21
rect metal1 -4 -3.43 1.48 -3.13
place sw_pair_rgsh 41 -2.9
rect metal1 41.13 -2.88 41.43 -0.21
rect metal1 36.87 -3.8 37.17 -2.42
rect metal1 36.87 -3.8 52 -3.5

# DC returns: RDL from line, RDP from port, both to the vss rail
place sw_pair_rdc 17 -5.5
rect metal2 -3 -5.5 -2 2.2
via1 -2.38 -5.4 -2.18 -5.1
rect metal1 17.13 -7.2 17.43 -5.02
place sw_pair_rdc 49.5 -5.5
rect metal2 49 -5.5 50.5 4.7
via1 49.68 -5.4 49.88 -5.1
rect metal1 30.07 -7.2 30.37 -5.02

# vss rail on a substrate tap, and RT's far end down to it
place sw_pair_tap 50.5 -8
rect metal1 -1.47 -7.92 50.47 -7.08
via1 47.78 -2.93 47.98 -2.73
rect metal2 47.68 -7.65 48.08 -2.68
via1 47.78 -7.6 47.98 -7.4

# ports in the schematic's order
pin port metal2 49 3 50.5 4.5
pin line metal2 -3 0.5 -2 2
pin sw metal1 -4 -3.43 -3.5 -3.13
pin swb metal1 51.5 -3.8 52 -3.5
pin vss metal1 -1.47 -7.92 -0.5 -7.08

select top cell
gds write build/layout/sw_pair.gds
quit -noprompt
