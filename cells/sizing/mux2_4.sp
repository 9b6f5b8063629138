mux2_4 sizing: sky130_fd_sc_hd__mux2_4 beside the transmission-gate mux at the sizes of portage_mux2_4
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* schematic sizes of cells/portage_mux2_4.cdl, no layout parasitics
.subckt mux2 A0 A1 S VGND VNB VPB VPWR X
xns SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xps SB S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xnt0 A0 SB MUX VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpt0 A0 S MUX VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xnt1 A1 S MUX VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpt1 A1 SB MUX VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xnb MUXB MUX VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
xpb MUXB MUX VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xnx X MUXB VGND VNB sky130_fd_pr__nfet_01v8 w=2.3 l=0.15
xpx X MUXB VPWR VPB sky130_fd_pr__pfet_01v8 w=3.0 l=0.15
.ends

* input edges come from a kit inverter on its own supply, so the data pin's charge is counted
.param load=0.05p
vin in 0 pwl(0 1.8 1n 1.8 1.1n 0 5n 0 5.1n 1.8)
vkit vkit 0 1.8
vown vown 0 1.8
vkitdrive vkitdrive 0 1.8
vowndrive vowndrive 0 1.8
xkitdrive in 0 0 vkitdrive vkitdrive akit sky130_fd_sc_hd__inv_2
xowndrive in 0 0 vowndrive vowndrive aown sky130_fd_sc_hd__inv_2
xkit akit 0 0 0 0 vkit vkit xkit sky130_fd_sc_hd__mux2_4
xown aown 0 0 0 0 vown vown xown mux2
ckit xkit 0 {load}
cown xown 0 {load}

* select path with A0 low and A1 high
vkitsel vkitsel 0 1.8
vownsel vownsel 0 1.8
xkitseldrive in 0 0 vkitsel vkitsel skit sky130_fd_sc_hd__inv_2
xownseldrive in 0 0 vownsel vownsel sown sky130_fd_sc_hd__inv_2
xkitsel 0 vkitsel skit 0 0 vkitsel vkitsel xskit sky130_fd_sc_hd__mux2_4
xownsel 0 vownsel sown 0 0 vownsel vownsel xsown mux2
cskit xskit 0 {load}
csown xsown 0 {load}

.control
set num_threads=1
foreach load 0.05p 0.1p 0.3p
  alterparam load=$load
  reset
  tran 2p 9n
  meas tran kit_rise trig v(akit) val=0.9 rise=1 targ v(xkit) val=0.9 rise=1
  meas tran kit_fall trig v(akit) val=0.9 fall=1 targ v(xkit) val=0.9 fall=1
  meas tran own_rise trig v(aown) val=0.9 rise=1 targ v(xown) val=0.9 rise=1
  meas tran own_fall trig v(aown) val=0.9 fall=1 targ v(xown) val=0.9 fall=1
  meas tran kit_rslew trig v(xkit) val=0.36 rise=1 targ v(xkit) val=1.44 rise=1
  meas tran kit_fslew trig v(xkit) val=1.44 fall=1 targ v(xkit) val=0.36 fall=1
  meas tran own_rslew trig v(xown) val=0.36 rise=1 targ v(xown) val=1.44 rise=1
  meas tran own_fslew trig v(xown) val=1.44 fall=1 targ v(xown) val=0.36 fall=1
  meas tran kit_sel_rise trig v(skit) val=0.9 rise=1 targ v(xskit) val=0.9 rise=1
  meas tran kit_sel_fall trig v(skit) val=0.9 fall=1 targ v(xskit) val=0.9 fall=1
  meas tran own_sel_rise trig v(sown) val=0.9 rise=1 targ v(xsown) val=0.9 rise=1
  meas tran own_sel_fall trig v(sown) val=0.9 fall=1 targ v(xsown) val=0.9 fall=1
  meas tran kit_charge integ i(vkit) from=0.5n to=9n
  meas tran own_charge integ i(vown) from=0.5n to=9n
  meas tran kit_input integ i(vkitdrive) from=0.5n to=9n
  meas tran own_input integ i(vowndrive) from=0.5n to=9n
  echo "load $load data delay rise/fall s: kit $&kit_rise $&kit_fall own $&own_rise $&own_fall"
  echo "load $load select delay rise/fall s: kit $&kit_sel_rise $&kit_sel_fall own $&own_sel_rise $&own_sel_fall"
  echo "load $load slew rise/fall s: kit $&kit_rslew $&kit_fslew own $&own_rslew $&own_fslew"
  echo "load $load supply charge a cycle C, cell and input driver: kit $&kit_charge $&kit_input own $&own_charge $&own_input"
end
quit
.endc
.end
