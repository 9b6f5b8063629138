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
