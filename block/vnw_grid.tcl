set vnw_tap_master ev_tap_bias
set vnw_strap_layer Metal4
set vnw_strap_width 0.6
set vnw_pad_size 0.48   ;# Metal3 between Via2 and Via3, above its 0.144 um2 minimum area

proc vnw_fail {message} {
  puts "vnw_grid: $message"
  error "vnw_grid: $message"
}

proc vnw_um {value} {
  return [expr {round($value * [[ord::get_db_block] getDbUnitsPerMicron])}]
}

# Full-width VNW rectangle of a master, as y bounds above its bottom edge.
proc vnw_track_of {master} {
  set mterm [$master findMTerm VNW]
  if {$mterm == "NULL"} {
    vnw_fail "[$master getName] has no VNW pin"
  }
  foreach mpin [$mterm getMPins] {
    foreach box [$mpin getGeometry] {
      if {[$box xMin] <= 0 && [$box xMax] >= [$master getWidth]} {
        return [list [[$box getTechLayer] getName] [$box yMin] [$box yMax]]
      }
    }
  }
  vnw_fail "[$master getName] has no VNW rectangle across its width"
}

# Track bounds in a row or instance of the given orientation and bottom edge.
proc vnw_track_at {track height bottom orient} {
  lassign $track layer low high
  if {$orient in {R0 MY}} {
    return [list [expr {$bottom + $low}] [expr {$bottom + $high}]]
  } elseif {$orient in {MX R180}} {
    return [list [expr {$bottom + $height - $high}] [expr {$bottom + $height - $low}]]
  }
  vnw_fail "orientation $orient is not a row orientation"
}

# INPUTS
set block [ord::get_db_block]
if {$block == "NULL"} {
  vnw_fail "no block is loaded"
}
set tech [ord::get_db_tech]
set master [[ord::get_db] findMaster $vnw_tap_master]
if {$master == "NULL"} {
  vnw_fail "$vnw_tap_master is not in the loaded libraries"
}
set track [vnw_track_of $master]
set height [$master getHeight]
set track_layer [$tech findLayer [lindex $track 0]]
set pad_layer [$tech findLayer Metal3]
set strap_layer [$tech findLayer $vnw_strap_layer]
set via_lower [$tech findVia Via2_s]
set via_upper [$tech findVia Via3_s]
foreach {name object} [list Metal3 $pad_layer $vnw_strap_layer $strap_layer Via2_s $via_lower Via3_s $via_upper] {
  if {$object == "NULL"} {
    vnw_fail "the technology has no $name"
  }
}

set rows [$block getRows]
if {[llength $rows] == 0} {
  vnw_fail "the block has no rows"
}
set taps {}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] == $vnw_tap_master} {
    lappend taps $inst
  }
}
if {[llength $taps] == 0} {
  vnw_fail "no $vnw_tap_master is placed"
}

set net [$block findNet VNW]
if {$net == "NULL"} {
  vnw_fail "the block has no VNW net; global_connect must run first"
}
$net setSpecial
$net setSigType POWER
set wire [odb::dbSWire_create $net ROUTED]

# TRACK STRIPES, one on each row over its whole length
foreach row $rows {
  set box [$row getBBox]
  lassign [vnw_track_at $track $height [$box yMin] [$row getOrient]] low high
  odb::dbSBox_create $wire $track_layer [$box xMin] $low [$box xMax] $high STRIPE
}

# STRAPS over the tap columns, from the lowest row to the highest
set core [$block getCoreArea]
set columns {}
foreach tap $taps {
  set box [$tap getBBox]
  set centre [expr {([$box xMin] + [$box xMax]) / 2}]
  if {$centre ni $columns} {
    lappend columns $centre
  }
}
set half [expr {[vnw_um $vnw_strap_width] / 2}]
set bottom [$core yMin]
set top [$core yMax]
set term [$block findBTerm VNW]
if {$term == "NULL"} {
  set term [odb::dbBTerm_create $net VNW]
}
$term setIoType INOUT
$term setSigType POWER
foreach centre [lsort -integer $columns] {
  odb::dbSBox_create $wire $strap_layer [expr {$centre - $half}] $bottom [expr {$centre + $half}] $top STRIPE
  set pin [odb::dbBPin_create $term]
  odb::dbBox_create $pin $strap_layer [expr {$centre - $half}] $bottom [expr {$centre + $half}] $top
  $pin setPlacementStatus FIRM
}

# VIA STACK at each tap, Via2 and Via3 on a Metal3 pad
set pad [expr {[vnw_um $vnw_pad_size] / 2}]
foreach tap $taps {
  set box [$tap getBBox]
  set x [expr {([$box xMin] + [$box xMax]) / 2}]
  lassign [vnw_track_at $track $height [$box yMin] [$tap getOrient]] low high
  set y [expr {($low + $high) / 2}]
  odb::dbSBox_create $wire $via_lower $x $y STRIPE
  odb::dbSBox_create $wire $pad_layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}] STRIPE
  odb::dbSBox_create $wire $via_upper $x $y STRIPE
}

puts "vnw_grid: [llength $rows] track stripes, [llength $columns] straps, [llength $taps] via stacks"
