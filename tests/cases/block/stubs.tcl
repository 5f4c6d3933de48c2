# Stand-ins for the ORFS and OpenSTA commands that platform.tcl uses

# Library cells (name and is_buffer) and clocks (name and sources), set by each test
set cells {}
set clocks {}

foreach command {repair_design_helper repair_timing_helper clock_tree_synthesis} {
  proc $command {args} "puts \"called $command \$args\""
}

proc get_lib_cells {pattern} {
  return [dict keys $::cells]
}

proc all_clocks {} {
  return [dict keys $::clocks]
}

proc get_property {object property} {
  switch $property {
    is_buffer {return [dict get $::cells $object]}
    sources {return [dict get $::clocks $object]}
  }
  error "stubs: no property $property"
}
