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
