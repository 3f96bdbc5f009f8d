# Worst setup and hold slack of the routed sequencer at one Liberty corner
set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set out $::env(FLOW_OUT)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set here [file dirname [file normalize [info script]]]

read_liberty $::env(FLOW_LIB)
read_db $results/6_final.odb

# Via resistance
# The flow's set_layer_rc leaves its own via figures in the database and the extraction
# rules hold none, so we take the technology LEF's.
set file [open $platform/lef/sg13g2_tech.lef]
set layer ""
foreach line [split [read $file] "\n"] {
  if {[regexp {^\s*LAYER\s+(\S+)\s*$} $line - name]} {
    set layer $name
    set cut 0
  } elseif {[regexp {^\s*END\s+(\S+)} $line - name] && $name eq $layer} {
    set layer ""
  } elseif {$layer ne "" && [regexp {^\s*TYPE\s+CUT\s*;} $line]} {
    set cut 1
  } elseif {$layer ne "" && $cut && [regexp {^\s*RESISTANCE\s+([0-9.eE+-]+)\s*;} $line - ohms]} {
    [[ord::get_db_tech] findLayer $layer] setResistance $ohms
    puts "$layer: $ohms ohm a cut"
  }
}
close $file

# Parasitics
# The kit's extraction rules are nominal. Wiring capacitance is scaled by the spread of
# its other rule sets, 12 % up at the slow corner and 12 % down at the fast one.
set scale [dict get {slow 1.12 fast 0.88} $corner]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $out/$corner.nominal.spef
set file [open $out/$corner.nominal.spef]
set spef [read $file]
close $file
if {![regsub {\*C_UNIT 1 PF} $spef "*C_UNIT $scale PF" spef]} {
  error "no capacitance unit in the extracted SPEF"
}
set file [open $out/$corner.spef w]
puts -nonewline $file $spef
close $file
read_spef $out/$corner.spef

# Constraints as after the clock tree
set ::clock_tree_built 1
source $here/dinsplit_ctrl.sdc
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $out/$corner.setup.rpt
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $out/$corner.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/$corner.electrical.rpt
check_setup -verbose > $out/$corner.check_setup.rpt

set file [open $out/$corner.slack w]
puts $file "setup [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts $file "hold [sta::time_sta_ui [sta::worst_slack_cmd min]]"
close $file
