# openroad -no_init -no_splash -exit block/flow.tcl, from the project's root; the Makefile sets the environment
foreach name {BLOCK NETLIST SDC LIBERTY TECH_LEF TRACKS CELL_LEFS SETTINGS OUT THREADS} {
  if {![info exists ::env($name)]} {
    puts stderr "flow: $name is not set"
    exit 1
  }
}
source $::env(SETTINGS)
set block $::env(BLOCK)
set out $::env(OUT)
file mkdir $out

source [file join [file dirname [info script]] steps.tcl]

set_thread_count $::env(THREADS)

step read {
  read_lef $::env(TECH_LEF)
  foreach lef $::env(CELL_LEFS) {
    read_lef $lef
  }
  read_liberty $::env(LIBERTY)
  read_verilog $::env(NETLIST)
  link_design $block
  check_antenna_areas
  read_sdc $::env(SDC)
}

step floorplan {
  # a row's height of space on every side, in whole sites left and right
  set space [list $template(row_height) $template(row_height) [expr {12 * $template(site_width)}] [expr {12 * $template(site_width)}]]
  initialize_floorplan -site $template(site) -utilization 70 -aspect_ratio 1.0 -core_space $space
  source $::env(TRACKS)
  check_li1_grid $template(li1_x_offset) $template(li1_x_pitch) $template(li1_y_offset) $template(li1_y_pitch)
}

step tapcell {
  tapcell -distance $template(tap_distance) -tapcell_master $template(tap_cell)
}

step pdn {
  add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
  add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
  add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
  add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
  global_connect
  set_voltage_domain -name CORE -power VPWR -ground VGND
  define_pdn_grid -name grid -voltage_domains CORE -pins met4
  add_pdn_stripe -grid grid -layer $template(rail_layer) -width $template(rail_width) -followpins
  add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 27.6 -offset 6.9
  add_pdn_connect -grid grid -layers [list $template(rail_layer) met4]
  pdngen
}

step pins {
  place_pins -hor_layers met3 -ver_layers met2
}

step global_placement {
  global_placement -density 0.8
}

step detailed_placement {
  detailed_placement
  check_placement -verbose
  check_all_placed
}

# every gap gets a tap, because the cells' n-well overhangs their sides and a gap of one to three sites breaks
# the n-well spacing rule
step fill {
  filler_placement $template(tap_cell)
  check_placement -verbose
  check_filled
  lassign [check_tap_distance $template(tap_cell) $template(tap_distance)] distance where
  puts [format "flow: farthest cell edge from a tap in its row: %.2f um (%s)" $distance $where]
}

# no repair_design, buffering or resizing runs: y is a tri-state bus with two drivers on every bit
step global_route {
  set_routing_layers -signal met1-met5
  global_route -verbose
}

step detailed_route {
  detailed_route -output_drc $out/route_drc.rpt -verbose 1
  check_routed $out/route_drc.rpt
}

step antennas {
  check_routed_antennas
}

step write {
  write_db $out/$block.odb
  write_def $out/$block.def
  write_verilog $out/$block.routed.v
}
