# STEPS ARE SKIPPED BY NAME in VNW_SKIP, so a test can leave an input out
set skip [split [expr {[info exists ::env(VNW_SKIP)] ? $::env(VNW_SKIP) : ""}] ","]

read_lef $::env(VNW_TECH_LEF)
read_lef $::env(VNW_CELL_LEF)
read_liberty $::env(VNW_LIB)
read_verilog $::env(VNW_CASES)/tiny.v
link_design tiny

if {"rows" ni $skip} {
  initialize_floorplan -die_area {0 0 40.32 27.3} -core_area {4.8 5.46 35.52 21.84} -site evwell_site
}
if {"taps" ni $skip} {
  tapcell -tapcell_master ev_tap_bias -distance 14.4
}
if {"connect" ni $skip} {
  add_global_connection -net {VNW} -pin_pattern {^VNW$} -power
  global_connect
}

source $::env(VNW_SCRIPT)
write_def $::env(VNW_DEF)

# REPORT OF ROWS, TAPS AND THE VNW NET, in database units
set block [ord::get_db_block]
set report [open $::env(VNW_REPORT) w]
puts $report "units [$block getDbUnitsPerMicron]"
foreach row [$block getRows] {
  set box [$row getBBox]
  puts $report "row [$row getOrient] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] == "ev_tap_bias"} {
    set box [$inst getBBox]
    puts $report "tap [$inst getOrient] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
    set pin [[$inst findITerm VNW] getBBox]
    puts $report "tappin [$pin xMin] [$pin yMin] [$pin xMax] [$pin yMax]"
  }
}
foreach swire [[$block findNet VNW] getSWires] {
  foreach box [$swire getWires] {
    if {[$box isVia]} {
      puts $report "via [[$box getTechVia] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
    } else {
      puts $report "wire [[$box getTechLayer] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
    }
  }
}
foreach pin [[$block findBTerm VNW] getBPins] {
  foreach box [$pin getBoxes] {
    puts $report "pin [[$box getTechLayer] getName] [$pin getPlacementStatus] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
  }
}
close $report
