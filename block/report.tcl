# openroad -no_init -no_splash -exit block/report.tcl, after block/flow.tcl; the Makefile sets the environment
foreach name {BLOCK ODB_SHA256 SDC LIBERTY_TT LIBERTY_SS RCX_RULES FLOW_LOG OUT} {
  if {![info exists ::env($name)]} {
    puts stderr "report: $name is not set"
    exit 1
  }
}
set block_name $::env(BLOCK)
set out $::env(OUT)

proc fail {message} {
  puts stderr "report: $message"
  exit 1
}

if {![regexp {^[0-9a-f]{64}$} $::env(ODB_SHA256)]} {
  fail "ODB_SHA256 is not a sha256 digest: $::env(ODB_SHA256)"
}
set stamp "odb_sha256 $::env(ODB_SHA256)"

# the reports of one run carry the digest of the ODB that they were made from, so a report of an earlier run is
# told from the current one
proc stamp_report {path} {
  set stream [open $path]
  set text [read $stream]
  close $stream
  set stream [open $path w]
  puts $stream $::stamp
  puts -nonewline $stream $text
  close $stream
}

read_db $out/$block_name.odb
define_corners tt ss
read_liberty -corner tt $::env(LIBERTY_TT)
read_liberty -corner ss $::env(LIBERTY_SS)
read_sdc $::env(SDC)
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $out/$block_name.spef

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set report [open $out/report.txt w]
puts $report "# block figures of $block_name, written by block/report.tcl"
puts $report $stamp

# areas
set die [$block getDieArea]
set core [$block getCoreArea]
set die_area [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
puts $report [format "die_um %.2f x %.2f" [expr {double([$die dx]) / $dbu}] [expr {double([$die dy]) / $dbu}]]
puts $report [format "die_area_um2 %.1f" $die_area]
puts $report [format "core_area_um2 %.1f" $core_area]

# instances by master; tapcell names its cells TAP_ and filler_placement FILLER_
array set count {}
array set area {}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set name [$inst getName]
  if {[string match TAP_* $name]} {
    set group "[$master getName] (tapcell)"
  } elseif {[string match FILLER_* $name]} {
    set group "[$master getName] (gap fill)"
  } else {
    set group [$master getName]
  }
  if {![info exists count($group)]} {
    set count($group) 0
    set area($group) 0.0
  }
  incr count($group)
  set area($group) [expr {$area($group) + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set logic 0.0
foreach group [lsort [array names count]] {
  puts $report [format "instances %-32s %4d %9.1f um2" $group $count($group) $area($group)]
  if {![string match "* (*" $group]} {
    set logic [expr {$logic + $area($group)}]
  }
}
puts $report [format "logic_area_um2 %.1f" $logic]
puts $report [format "utilisation %.3f" [expr {$logic / $core_area}]]

# wire length per layer, from the router's last summary in the flow log
set log [open $::env(FLOW_LOG)]
set text [read $log]
close $log
set lengths {}
foreach {line layer length} [regexp -all -inline {Total wire length on LAYER (\S+) = (\d+) um} $text] {
  dict set lengths $layer $length
}
if {[dict size $lengths] == 0} {
  fail "$::env(FLOW_LOG) holds no wire length summary of detailed routing"
}
dict for {layer length} $lengths {
  puts $report "wire_um $layer $length"
}
if {![regexp {flow: farthest cell edge from a tap in its row: (\S+) um \((\S+)\)} $text line distance where]} {
  fail "$::env(FLOW_LOG) holds no tap distance of the fill step"
}
puts $report "tap_distance_um $distance $where"

# worst path at each corner, with extracted parasitics
foreach corner {tt ss} {
  set paths [find_timing_paths -path_delay max -corner $corner -group_path_count 1]
  if {[llength $paths] != 1} {
    fail "no timed path at $corner"
  }
  set path [lindex $paths 0]
  set slack [get_property $path slack]
  set arrival [get_property [lindex [get_property $path points] end] arrival]
  set start [get_full_name [get_property $path startpoint]]
  set end [get_full_name [get_property $path endpoint]]
  puts $report [format "worst_path %s %s -> %s arrival %.3f ns slack %.3f ns" $corner $start $end $arrival $slack]
}
close $report

foreach corner {tt ss} {
  report_checks -path_delay max -corner $corner -fields {slew cap input_pins} -digits 3 > $out/timing_$corner.rpt
  stamp_report $out/timing_$corner.rpt
}

# the least margin of each limit, then every pin past one; block/electrical_check.py reads both
report_check_types -max_slew -max_capacitance -digits 3 > $out/electrical.rpt
report_check_types -max_slew -max_capacitance -violators -digits 3 >> $out/electrical.rpt
stamp_report $out/electrical.rpt
puts "report: wrote $out/report.txt"
