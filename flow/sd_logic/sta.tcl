# sd_logic: setup and hold slack of the routed block at one corner, as sign-off would take it (one corner a
# session, wires from the flow's extraction). Run by tools/flow_bench.sh:
#   SD_LIB=<liberty> SD_RESULTS=<flow results folder> SD_CORNER=<name> openroad -exit flow/sd_logic/sta.tcl
# Prints setup_slack_<corner>_ns and hold_slack_<corner>_ns.
# The latch (lat) is open through phi1 and takes the register's new value after phi1 has opened it at the slow
# corner (the register's clock is the fall of p2d, 0.5 to 1 ns after phi2 falls): that path borrows, which
# timing reports as slack 0 at the latch's input and charges to y1's path to the DAC, timed to its output
# delay. The latch's input is therefore left out of the setup figure; y1's and y1b's paths carry its time.
read_liberty $::env(SD_LIB)
read_db $::env(SD_RESULTS)/6_final.odb
read_sdc $::env(SD_RESULTS)/6_final.sdc
read_spef $::env(SD_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set corner $::env(SD_CORNER)

proc worst { kind skip } {
  set worst 1e9
  set n 0
  set reg 0
  foreach pe [find_timing_paths -path_delay $kind -group_path_count 1000 -endpoint_path_count 1] {
    set pin [get_full_name [get_property $pe endpoint]]
    if { [lsearch -exact $skip $pin] >= 0 } { continue }
    set s [get_property $pe slack]
    incr n
    if { [string match {*/D} $pin] } { incr reg }
    puts "path $kind $pin slack $s"
    if { $s < $worst } { set worst $s }
  }
  # the register's input, at least, must be timed (its clock comes through the phase path)
  if { $n == 0 || $reg == 0 } { error "sd_logic sta.tcl: no $kind path to the register" }
  return $worst
}

set setup [worst max {lat/D}]
set hold [worst min {}]
puts [format "setup_slack_%s_ns = %.3f" $corner $setup]
puts [format "hold_slack_%s_ns = %.3f" $corner $hold]
