# Drawing helpers shared by the cell scripts, all in microns

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell x y {turn ""}} {
    box ${x}um ${y}um ${x}um ${y}um
    if {$turn eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $turn child 0 0 parent ${x}um ${y}um
    }
}

# Magic's via boxes carry only 5 nm of metal around each cut, so every via is
# painted inside metal pads that meet the kit's enclosure and end rules.
proc via_stack {level x1 y1 x2 y2} {
    set above [expr {$level + 1}]
    rect metal$level [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect metal$above [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect via$level $x1 $y1 $x2 $y2
}

proc via1 {args} { via_stack 1 {*}$args }
proc via2 {args} { via_stack 2 {*}$args }
proc via3 {args} { via_stack 3 {*}$args }
proc via4 {args} { via_stack 4 {*}$args }

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# PCells and kit cells keep their own layers when read this way.
proc read_devices {folder names} {
    gds readonly true
    gds rescale false
    foreach name $names {
        gds read [file join $folder $name.gds]
    }
}
