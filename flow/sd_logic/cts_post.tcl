# sd_logic: the constraints again after the tree step (cts_pre.tcl took the clocks away), clocks propagated
# through the phase paths as built.
read_sdc [file join [file dirname [info script]] constraint.sdc]
set_propagated_clock [all_clocks]
