# sd_logic: keep the phase paths and the latch as rtl/sd_logic.sv instantiates them (review R6's edge order is
# their gate delays). The instances carry dont_touch from the RTL; this adds their nets, so that no buffer goes
# on a phase path, and checks that all 19 came through synthesis. Sourced before the floorplan's dead-logic and
# buffer removal (PRE_FLOORPLAN_TCL).
set kept_insts [get_cells {ph* lat}]
if { [llength $kept_insts] != 19 } {
  error "sd_logic keep.tcl: [llength $kept_insts] kept instances found, 19 expected"
}
set_dont_touch $kept_insts
set_dont_touch [get_nets {phi1 phi2 a1 t1 e1 x1 u1 w1 a2 t2 e2 x2 u2 w2 p1 p2 p1d p2d p1db p2db}]
puts "sd_logic keep.tcl: dont_touch on [llength $kept_insts] instances and their nets"
