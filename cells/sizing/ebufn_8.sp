ebufn_8 sizing: sky130_fd_sc_hd__ebufn_8 beside the NAND and NOR gated driver at the sizes of portage_ebufn_8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* schematic sizes of cells/portage_ebufn_8.cdl, no layout parasitics
.subckt ebufn A TE_B VGND VNB VPB VPWR Z
xne TE TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpe TE TE_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xnp0 PGATE A NSTACK VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
xnp1 NSTACK TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
xpp0 PGATE A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xpp1 PGATE TE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xnn0 NGATE A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnn1 NGATE TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpn0 NGATE A PSTACK VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xpn1 PSTACK TE_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xnz Z NGATE VGND VNB sky130_fd_pr__nfet_01v8 w=3.0 l=0.15
xpz Z PGATE VPWR VPB sky130_fd_pr__pfet_01v8 w=2.9 l=0.15
.ends

.param load=0.1p
vkit vkit 0 1.8
vown vown 0 1.8
va a 0 pwl(0 0 1n 0 1.1n 1.8 5n 1.8 5.1n 0)
xkit a 0 0 0 vkit vkit zkit sky130_fd_sc_hd__ebufn_8
xown a 0 0 0 vown vown zown ebufn
ckit zkit 0 {load}
cown zown 0 {load}

.control
set num_threads=1
foreach load 0.05p 0.1p 0.3p
  alterparam load=$load
  reset
  tran 2p 9n
  meas tran kit_rise trig v(a) val=0.9 rise=1 targ v(zkit) val=0.9 rise=1
  meas tran kit_fall trig v(a) val=0.9 fall=1 targ v(zkit) val=0.9 fall=1
  meas tran own_rise trig v(a) val=0.9 rise=1 targ v(zown) val=0.9 rise=1
  meas tran own_fall trig v(a) val=0.9 fall=1 targ v(zown) val=0.9 fall=1
  meas tran kit_rslew trig v(zkit) val=0.36 rise=1 targ v(zkit) val=1.44 rise=1
  meas tran kit_fslew trig v(zkit) val=1.44 fall=1 targ v(zkit) val=0.36 fall=1
  meas tran own_rslew trig v(zown) val=0.36 rise=1 targ v(zown) val=1.44 rise=1
  meas tran own_fslew trig v(zown) val=1.44 fall=1 targ v(zown) val=0.36 fall=1
  meas tran kit_charge integ i(vkit) from=0.5n to=9n
  meas tran own_charge integ i(vown) from=0.5n to=9n
  echo "load $load delay rise/fall s: kit $&kit_rise $&kit_fall own $&own_rise $&own_fall"
  echo "load $load slew rise/fall s: kit $&kit_rslew $&kit_fslew own $&own_rslew $&own_fslew"
  echo "load $load supply charge a cycle C: kit $&kit_charge own $&own_charge"
end
quit
.endc
.end
