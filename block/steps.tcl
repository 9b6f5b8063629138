# sourced by block/flow.tcl; each check raises, so the step around it stops the flow

# a step that raises stops the flow with its name and exit status 1
proc step {name body} {
  puts "flow: $name"
  if {[catch {uplevel 1 $body} message]} {
    puts stderr "flow: step $name failed: $message"
    exit 1
  }
}

proc check_all_placed {} {
  set names {}
  foreach inst [[ord::get_db_block] getInsts] {
    if {![$inst isPlaced]} {
      lappend names [$inst getName]
    }
  }
  if {[llength $names]} {
    error "[llength $names] instances unplaced: [lrange $names 0 9]"
  }
}

proc check_routed {report} {
  set violations [detailed_route_num_drvs]
  if {$violations != 0} {
    error "$violations routing violations left, listed in $report"
  }
}

# a gap left in a row would break the n-well spacing between the cells on either side
proc check_filled {} {
  set block [ord::get_db_block]
  array set used {}
  foreach inst [$block getInsts] {
    set box [$inst getBBox]
    set key [$box yMin]
    if {![info exists used($key)]} {
      set used($key) 0
    }
    incr used($key) [expr {[$box xMax] - [$box xMin]}]
  }
  set gaps {}
  foreach row [$block getRows] {
    set box [$row getBBox]
    set width [expr {[$box xMax] - [$box xMin]}]
    set filled [expr {[info exists used([$box yMin])] ? $used([$box yMin]) : 0}]
    if {$filled != $width} {
      lappend gaps "[$row getName] has [expr {($width - $filled) / [$row getSpacing]}] empty sites"
    }
  }
  if {[llength $gaps]} {
    error "[llength $gaps] rows not filled: [lrange $gaps 0 4]"
  }
}

# greatest distance from a cell's far edge to the centre of the nearest tap in its own row; taps in the rows
# that share its wells are left out, so the figure is an upper bound
proc check_tap_distance {tap limit} {
  set block [ord::get_db_block]
  set dbu [$block getDbUnitsPerMicron]
  array set taps {}
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq $tap} {
      set box [$inst getBBox]
      lappend taps([$box yMin]) [expr {([$box xMin] + [$box xMax]) / 2.0}]
    }
  }

  set worst 0.0
  set where ""
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq $tap} {
      continue
    }
    set box [$inst getBBox]
    if {![info exists taps([$box yMin])]} {
      error "[$inst getName] has no $tap in its row"
    }
    set nearest ""
    foreach centre $taps([$box yMin]) {
      set far [expr {max(abs([$box xMin] - $centre), abs([$box xMax] - $centre))}]
      if {$nearest eq "" || $far < $nearest} {
        set nearest $far
      }
    }
    if {$nearest > $worst} {
      set worst $nearest
      set where [$inst getName]
    }
  }
  set worst [expr {$worst / $dbu}]
  if {$worst > $limit} {
    error "$where lies [format %.2f $worst] um from a tap, over the limit of $limit um"
  }
  return [list $worst $where]
}

# li1 tracks must fall on the template's pin grid in every placed cell, so the core's corner must lie on it too
proc check_li1_grid {x_offset x_pitch y_offset y_pitch} {
  set block [ord::get_db_block]
  set dbu [$block getDbUnitsPerMicron]
  set grid [$block findTrackGrid [[ord::get_db_tech] findLayer li1]]
  if {$grid eq "NULL" || $grid eq ""} {
    error "no li1 tracks"
  }
  foreach axis {X Y} offset [list $x_offset $y_offset] pitch [list $x_pitch $y_pitch] {
    set want_offset [expr {round($offset * $dbu)}]
    set want_pitch [expr {round($pitch * $dbu)}]
    if {[$grid getNumGridPatterns$axis] != 1} {
      error "li1 has [$grid getNumGridPatterns$axis] track patterns in [string tolower $axis], not one"
    }
    lassign [$grid getGridPattern$axis 0] origin count step
    if {$step != $want_pitch || ($origin - $want_offset) % $want_pitch != 0} {
      error "li1 tracks in [string tolower $axis] start at $origin with a pitch of $step, off the template's $want_offset + $want_pitch k"
    }
  }
  set core [$block getCoreArea]
  if {[$core xMin] % round($x_pitch * $dbu) != 0 || [$core yMin] % round($y_pitch * $dbu) != 0} {
    error "the core's corner ([$core xMin], [$core yMin]) is off the li1 track pitches"
  }
}

# check_antennas skips a net without gate area and would pass a LEF without antenna data, so every signal pin of
# an instance's master needs a gate or a diffusion area
proc check_antenna_areas {} {
  set pins {}
  foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    foreach mterm [$master getMTerms] {
      if {[$mterm getSigType] ni {POWER GROUND}} {
        dict set pins [$master getName]/[$mterm getName] [$master getLib]
      }
    }
  }

  set areas [dict create]
  foreach lib [lsort -unique [dict values $pins]] {
    set areas [dict merge $areas [lef_antenna_areas $lib]]
  }

  set missing {}
  foreach pin [lsort [dict keys $pins]] {
    if {![dict exists $areas $pin] || [dict get $areas $pin] <= 0} {
      lappend missing $pin
    }
  }
  if {[llength $missing]} {
    error "[llength $missing] signal pins have no antenna area in the LEF: [join $missing]"
  }
}

# gate and diffusion area of each master/pin, read back through OpenDB's LEF writer because the Tcl binding of
# this OpenROAD can't pass the vector that dbMTerm getDiffArea and the antenna model's getGateArea fill
proc lef_antenna_areas {lib} {
  close [file tempfile path]
  if {![odb::write_lef $lib $path]} {
    file delete $path
    error "OpenDB could not write the LEF of [$lib getName]"
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  file delete $path

  set areas [dict create]
  set macro ""
  set pin ""
  set number 0
  foreach line [split $text \n] {
    incr number
    set words [regexp -all -inline {\S+} $line]
    switch -- [lindex $words 0] {
      MACRO {
        set macro [lindex $words 1]
      }
      PIN {
        set pin [lindex $words 1]
      }
      END {
        if {[lindex $words 1] eq $pin} {
          set pin ""
        } elseif {[lindex $words 1] eq $macro} {
          set macro ""
        }
      }
      ANTENNAGATEAREA -
      ANTENNADIFFAREA {
        set area [lindex $words 1]
        if {$macro eq "" || $pin eq "" || ![string is double -strict $area]} {
          error "line $number of the LEF written for [$lib getName] is not understood: [string trim $line]"
        }
        if {[dict exists $areas $macro/$pin]} {
          set area [expr {[dict get $areas $macro/$pin] + $area}]
        }
        dict set areas $macro/$pin $area
      }
    }
  }
  return $areas
}

# check_antennas skips a net without wires, so every net with two or more terminals must be routed
proc check_nets_routed {} {
  set names {}
  foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
      continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] > 1 && [$net getWire] eq "NULL"} {
      lappend names [$net getName]
    }
  }
  if {[llength $names]} {
    error "[llength $names] nets not routed: [join [lrange $names 0 9]]"
  }
}

# the rules are the technology LEF's own, with no margin
proc check_routed_antennas {} {
  check_antenna_areas
  check_nets_routed
  set violations [check_antennas -verbose]
  if {![string is integer -strict $violations]} {
    error "check_antennas returned \"$violations\", not a count of nets"
  }
  if {$violations != 0} {
    error "$violations nets with antenna violations, listed above"
  }
}
