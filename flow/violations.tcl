# Routing faults left in the routed sequencer
set results $::env(FLOW_RESULTS)
set out $::env(FLOW_OUT)

read_db $results/6_final.odb

# Router's checker on the final layout, fill cells included
drt::check_drc -output_file $out/drc.rpt
set file [open $out/drc.rpt]
set markers [regexp -all -line {^violation type:} [read $file]]
close $file

set antennas [check_antennas -report_file $out/antennas.rpt]

# Signal nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    puts "unrouted: [$net getName]"
    incr unrouted
  }
}

set file [open $out/violations w]
puts $file "markers $markers"
puts $file "antennas $antennas"
puts $file "unrouted $unrouted"
close $file
