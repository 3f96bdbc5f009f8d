# Timing repair after the clock tree
# The port delays count from the registers' mean clock arrival, which is known only now,
# so the constraints are read again before the repair.
set ::clock_tree_built 1
source [file join [file dirname [info script]] dinsplit_ctrl.sdc]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
