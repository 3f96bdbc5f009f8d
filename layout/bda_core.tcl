# bda_core: one section, forward and reverse cascode pairs
source layout/common.tcl

read_devices build/layout/pcells {bda_core_npn bda_core_c1 bda_core_cm bda_core_cb bda_core_rb1 bda_core_rb2 bda_core_rc bda_core_rd}
load bda_core
drc off

# The cell is mirrored about x = 0. The forward cascode Q2, the reverse
# coupling C1R and port pi are drawn on the left, and their mirror images
# Q3, C1F and pc on the right. The side_ procedures take left-side x values
# and draw them on the side that mirror selects (1 left, -1 right).
set mirror 1

proc side_x {x} {
    global mirror
    expr {$mirror * $x}
}

proc side_rect {layer x1 y1 x2 y2} {
    rect $layer [side_x $x1] $y1 [side_x $x2] $y2
}

proc side_place {cell x y} {
    global mirror
    if {$mirror > 0} {
        place $cell $x $y
    } else {
        place $cell [side_x $x] $y h
    }
}

proc side_vias {layers x1 y1 x2 y2} {
    foreach layer $layers {
        $layer [expr {min([side_x $x1], [side_x $x2])}] $y1 [expr {max([side_x $x1], [side_x $x2])}] $y2
    }
}

# TopVia1 with its Metal5 and TopMetal1 pads, centred on (x, y)
proc topvia {x y} {
    rect metal5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# Array: 10 columns of 4 HBTs on a 5.8 um by 6.21 um pitch, where the kit
# cells' substrate rings overlap exactly. Columns from the left: Q2, then the
# CEs as Q1 Q4 Q4 Q1 Q4 Q1 Q1 Q4, then Q3. Each CE's columns sit at 0, 3, 5
# and 6 (or 1, 2, 4, 7), so both centroids are on the axis.
set pitch_x 5.8
set pitch_y 6.21
set columns {Q2 Q1 Q4 Q4 Q1 Q4 Q1 Q1 Q4 Q3}

proc column_x {column} {
    global pitch_x
    expr {($column - 4.5) * $pitch_x}
}

proc row_y {row} {
    global pitch_y
    expr {$row * $pitch_y}
}

# Buses: collectors above the array, CE bases below it, all on Metal3
set xf_bus {23.4 24.0}
set xr_bus {24.8 25.4}
set bf_bus {-2.7 -2.3}
set br_bus {-4.7 -4.3}

proc line_end {kind type} {
    global xf_bus xr_bus bf_bus br_bus
    switch $kind-$type {
        collector-Q1 { return $xf_bus }
        collector-Q4 { return $xr_bus }
        base-Q1 { return $bf_bus }
        base-Q4 { return $br_bus }
    }
}

for {set column 0} {$column < 10} {incr column} {
    set x [column_x $column]
    set type [lindex $columns $column]

    # Bases face the axis and collectors face outward in both halves.
    set side [expr {$column < 5 ? 1 : -1}]
    set base_x [expr {$x + $side * 1.35}]
    set collector_x [expr {$x - $side * 1.35}]

    # A cascode's collector line keeps 0.9 um from its emitter strip, which
    # would otherwise add 4 fF between the line tap and the CE collectors.
    if {$type eq "Q2" || $type eq "Q3"} {
        set collector_x [expr {$x - $side * 1.9}]
    }

    for {set row 0} {$row < 4} {incr row} {
        set y [row_y $row]
        place bda_core_npn $x $y
        rect metal1 [expr {min($x + $side * 0.9, $x + $side * 1.25)}] [expr {$y - 1.26}] \
            [expr {max($x + $side * 0.9, $x + $side * 1.25)}] [expr {$y - 1.02}]
        via1 [expr {$base_x - 0.1}] [expr {$y - 1.24}] [expr {$base_x + 0.1}] [expr {$y - 1.04}]
        rect metal1 [expr {min($x - $side * 0.85, $collector_x + $side * 0.1)}] [expr {$y + 1.01}] \
            [expr {max($x - $side * 0.85, $collector_x + $side * 0.1)}] [expr {$y + 1.25}]
        via1 [expr {$collector_x - 0.1}] [expr {$y + 1.03}] [expr {$collector_x + 0.1}] [expr {$y + 1.23}]

        # CE emitter straight up to the vss plane
        if {$type eq "Q1" || $type eq "Q4"} {
            via2 [expr {$x - 0.875}] [expr {$y - 0.735}] [expr {$x + 0.875}] [expr {$y + 0.72}]
            via3 [expr {$x - 0.875}] [expr {$y - 0.735}] [expr {$x + 0.875}] [expr {$y + 0.72}]
        }
    }

    set top_base [expr {[row_y 3] - 0.99}]
    set bottom_collector [expr {[row_y 0] + 0.98}]
    set top_collector [expr {[row_y 3] + 1.28}]
    if {$type eq "Q1" || $type eq "Q4"} {
        lassign [line_end base $type] y1 y2
        rect metal2 [expr {$base_x - 0.1}] $y1 [expr {$base_x + 0.1}] $top_base
        via2 [expr {$base_x - 0.1}] [expr {$y1 + 0.05}] [expr {$base_x + 0.1}] [expr {$y2 - 0.05}]
        lassign [line_end collector $type] y1 y2
        rect metal2 [expr {$collector_x - 0.1}] $bottom_collector [expr {$collector_x + 0.1}] $y2
        via2 [expr {$collector_x - 0.1}] [expr {$y1 + 0.05}] [expr {$collector_x + 0.1}] [expr {$y2 - 0.05}]
    } else {
        # cascode: emitter strip up to its CE's collector bus
        lassign [line_end collector [expr {$type eq "Q2" ? "Q1" : "Q4"}]] y1 y2
        rect metal2 [expr {$x - 0.925}] [expr {[row_y 0] - 0.785}] [expr {$x + 0.925}] $y2
        via2 [expr {$x - 0.8}] [expr {$y1 + 0.05}] [expr {$x + 0.8}] [expr {$y2 - 0.05}]
        rect metal2 [expr {$base_x - 0.15}] [expr {[row_y 0] - 1.29}] [expr {$base_x + 0.15}] 26.87
        rect metal2 [expr {$collector_x - 0.15}] $bottom_collector [expr {$collector_x + 0.15}] $top_collector
    }
}

rect metal3 -27.025 [lindex $xf_bus 0] 16.0 [lindex $xf_bus 1]
rect metal3 -16.0 [lindex $xr_bus 0] 27.025 [lindex $xr_bus 1]
rect metal3 -19.1 [lindex $bf_bus 0] 31.05 [lindex $bf_bus 1]
rect metal3 -31.05 [lindex $br_bus 0] 19.1 [lindex $br_bus 1]

# Substrate ties on the rings between CE columns, up to the vss plane
for {set column 1} {$column < 8} {incr column} {
    set x [expr {[column_x $column] + $pitch_x / 2}]
    for {set row 0} {$row < 4} {incr row} {
        set y [row_y $row]
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.55}] [expr {$x + 0.15}] [expr {$y + 0.55}]
        rect psc [expr {$x - 0.15}] [expr {$y - 0.5}] [expr {$x + 0.15}] [expr {$y + 0.5}]
        via1 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
        via2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
        via3 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
    }
}

# vss: Metal4 over the array, a spine down to the strap under the big
# capacitors' bottom plates, and a strap out to the cascode bypass dampers.
# The extraction carries no resistance, so the emitter and ground metal is
# estimated here from the kit's values, typical / worst: Metal4 0.088 / 0.103
# ohm per square, Via2 and Via3 9 / 20 ohm per cut. Each CE instance has 12
# Via2 and 12 Via3 cuts over its Metal2 emitter pin, 1.5 / 3.3 ohm, so
# 0.094 / 0.21 ohm per CE of 16. The kit cell's own 8 Via1 cuts under that pin
# add 0.07 / 0.16 ohm per CE. The plane adds 0.015 / 0.018 ohm of shared
# ground when vss is joined along its whole lower edge, and about
# 0.10 / 0.12 ohm when it is joined at the 2 um vss label alone.
rect metal4 -28.8 -0.8 28.8 22.6
rect metal4 -1.0 -13.85 1.0 -0.8
rect metal4 -55.25 -13.85 55.25 -12.55

foreach mirror {1 -1} {
    # Q2's collector to pi through C1R's top plate
    side_rect metal2 -30.55 2.6 -27.9 3.5
    side_vias {via2 via3 via4} -30.5 2.6 -29.6 3.5
    topvia [side_x -30.05] 3.05
    side_rect metal6 -33.0 2.23 -29.23 3.87
    side_place bda_core_c1 -44.0 -6.0

    # br bus into C1R's bottom plate
    set y1 [expr {$mirror > 0 ? [lindex $br_bus 0] : [lindex $bf_bus 0]}]
    set y2 [expr {$mirror > 0 ? [lindex $br_bus 1] : [lindex $bf_bus 1]}]
    side_vias {via3 via4} -31.0 [expr {$y1 + 0.05}] -30.1 [expr {$y2 - 0.05}]
    side_rect metal5 -32.0 $y1 -30.05 $y2

    # Q2's base bypass: RCF from vcf, CBF to RDF
    side_place bda_core_rc -25.2 27.0
    side_vias {via1} -24.85 26.62 -24.65 26.82
    side_vias {via2 via3 via4} -25.2 25.8 -24.3 26.7
    topvia [side_x -24.75] 26.25
    side_rect metal6 -29.0 25.43 -23.93 30.0
    side_place bda_core_cb -45.0 28.0
    side_rect metal1 -25.18 27.83 -23.22 30.0

    side_place bda_core_rd -45.0 25.2
    side_vias {via1 via2 via3} -44.5 24.82 -35.5 25.02
    side_rect metal4 -45.0 24.6 -27.8 25.1
    side_rect metal4 -28.8 22.0 -27.8 25.1
    side_vias {via1 via2 via3 via4} -44.5 25.88 -35.5 26.08
    side_rect metal5 -44.55 25.83 -35.45 27.5

    # CE base feed: RBR2 from the br bus, RBR1 from vbce, CMR on mr
    side_place bda_core_rb2 -24.0 -9.8
    side_rect metal1 -23.98 -7.87 -23.02 [expr {$y2 + 0.05}]
    side_vias {via1 via2} -23.9 [expr {$y1 + 0.05}] -23.1 [expr {$y2 - 0.05}]
    side_place bda_core_rb1 -26.5 -9.8
    side_rect metal1 -27.45 -10.23 -23.02 -9.93
    side_vias {via1 via2 via3 via4} -27.4 -10.5 -26.5 -9.6
    topvia [side_x -26.95] -10.05
    side_rect metal6 -27.77 -15.0 -26.13 -9.23
    side_vias {via1} -25.9 -9.12 -25.1 -8.92
    side_place bda_core_cm -54.6 -66.0

    # bottom plate strap to vss
    side_rect metal5 -55.2 -13.8 -2.4 -12.6
    side_vias {via4} -54.6 -13.6 -3.0 -12.8
}

# vbce between the two feeds
rect metal2 -25.95 -9.17 25.95 -8.87

# ports in the schematic's order
pin pc metal6 31.0 2.23 32.0 3.87
pin pi metal6 -32.0 2.23 -31.0 3.87
pin vcf metal1 -25.18 29.5 -23.22 30.0
pin vcr metal1 23.22 29.5 25.18 30.0
pin vbce metal2 -0.5 -9.17 0.5 -8.87
pin vss metal4 -1.0 -0.8 1.0 0.0

select top cell
gds write build/layout/bda_core.gds
quit -noprompt
