@TITLE@
* two portage_ebufn_8 on the long bus, driver 1 at the near end and driver 2 at the far end; portage.contention
* fills in the marked fields for each case and reads the waveforms that the run writes

.include @HEADER@
.include @NETLIST@

* the long bus of the energy bench
@LONGBUS@

* input edge: a kit inverter on its own supply, so the ideal source is the complement of the pin
.subckt edge in pin vpwr
xinv in 0 0 vpwr vpwr pin sky130_fd_sc_hd__inv_2
.ends

* each driver has its own supply and ground, so that each rail's current is its own
vdrv vdrv 0 {vdd}
vpwr1 vdd1 0 {vdd}
vgnd1 gnd1 0 0
vpwr2 vdd2 0 {vdd}
vgnd2 gnd2 0 0
voff voff 0 {vdd}

va1 a1_n 0 pwl(@A1@)
vte1 te1_n 0 pwl(@TE1@)
va2 a2_n 0 pwl(@A2@)
vte2 te2_n 0 pwl(@TE2@)
xea1 a1_n a1 vdrv edge
xete1 te1_n te1 vdrv edge
xea2 a2_n a2 vdrv edge
xete2 te2_n te2 vdrv edge

xdrv1 a1 te1 gnd1 gnd1 vdd1 vdd1 bus1 portage_ebufn_8
xdrv2 a2 te2 gnd2 gnd2 vdd2 vdd2 bus2 portage_ebufn_8
xbus bus1 bus3 bus6 bus2 longbus

* the other two sources of the bus, disabled
xoff3 0 voff 0 0 voff voff bus3 portage_ebufn_8
xoff6 0 voff 0 0 voff voff bus6 portage_ebufn_8

.tran 5p @STOP@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata @WAVES@ v(te1) v(te2) v(a1) v(a2) v(bus1) v(bus2) i(vpwr1) i(vpwr2) i(vgnd1) i(vgnd2)
echo contention run end
quit
.endc

.end
