# Resizer steps that need a buffer

# The library has no buffer until sr16_buf_4 is drawn, and the resizer stops
# with RSZ-0022 when it finds none. Skip its repairs until then, and say so.
proc sr16_has_buffer {} {
  foreach cell [get_lib_cells */*] {
    if {[get_property $cell is_buffer]} {
      return 1
    }
  }
  return 0
}

foreach helper {repair_design_helper repair_timing_helper} {
  if {[info commands orfs_$helper] eq ""} {
    rename $helper orfs_$helper
    proc $helper {args} [string map [list @HELPER@ $helper] {
      if {[sr16_has_buffer]} {
        orfs_@HELPER@ {*}$args
      } else {
        puts "sr16: no buffer in the library, @HELPER@ skipped"
      }
    }]
  }
}

# Clock tree synthesis of a block with virtual clocks only

# Clock tree synthesis stops with RSZ-0110 when there is no clock buffer, even
# where no clock reaches a pin. Skip it while every clock is virtual.
if {[info commands orfs_clock_tree_synthesis] eq ""} {
  rename clock_tree_synthesis orfs_clock_tree_synthesis
  proc clock_tree_synthesis {args} {
    foreach clock [all_clocks] {
      if {[llength [get_property $clock sources]] > 0} {
        return [orfs_clock_tree_synthesis {*}$args]
      }
    }
    puts "sr16: every clock is virtual, clock_tree_synthesis skipped"
  }
}
