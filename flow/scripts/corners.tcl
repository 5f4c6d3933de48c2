# Timing of a routed block at every Liberty corner

foreach name {BLOCK_NAME BLOCK_NETLIST BLOCK_SDC BLOCK_SPEF BLOCK_LIBS} {
  if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
    error "corners: $name is not set"
  }
}

# Name each corner after its Liberty file, sr16__CORNER.lib
set corners {}
foreach lib $::env(BLOCK_LIBS) {
  if {![regexp {__([^/]+)\.lib$} $lib -> corner]} {
    error "corners: can't take a corner name from $lib"
  }
  lappend corners $corner
  set lib_of($corner) $lib
}
define_corners {*}$corners
foreach corner $corners {
  read_liberty -corner $corner $lib_of($corner)
}

read_verilog $::env(BLOCK_NETLIST)
link_design $::env(BLOCK_NAME)
read_sdc $::env(BLOCK_SDC)

# One extraction at nominal RC serves every corner
read_spef $::env(BLOCK_SPEF)

# Constraint faults, unconstrained endpoints among them
puts "\n== constraints"
if {[check_setup -verbose]} {
  puts "check_setup: no unconstrained endpoint, missing delay or loop"
}

# Ports that no timing path reaches, such as outputs driven by a tie cell
foreach port [concat [all_inputs] [all_outputs]] {
  set name [get_full_name $port]
  if {[llength [find_timing_paths -through $port -path_delay min_max]] == 0} {
    puts "no timing path through port $name"
  }
}

foreach corner $corners {
  puts "\n== corner $corner"
  report_checks -corner $corner -path_delay max -fields {slew cap} -digits 3
  report_checks -corner $corner -path_delay min -fields {slew cap} -digits 3
  report_check_types -corner $corner -max_slew -max_capacitance -max_fanout -violators
}

# One line a corner for the stage's log
puts "\n== summary"
foreach corner $corners {
  set setup [sta::worst_slack -max -corner $corner]
  set hold [sta::worst_slack -min -corner $corner]
  puts [format "corner %-14s worst setup slack %7.3f ns, worst hold slack %7.3f ns" $corner $setup $hold]
}
