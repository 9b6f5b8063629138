* energy per transition of the central cells beside their sky130_fd_sc_hd neighbours

.param vdd=1.8
.param cload=20f
.param trise=50p
.param rsection=15.67
.param csection=21.4962f

* long bus: 1 mm of met3 at the sky130hd platform's typical values (set_layer_rc: 0.214962 fF/um,
* 0.1567 ohm/um) in ten sections, with taps for the three disabled drivers at 0.3, 0.6 and 1.0 mm
.subckt longbus near tap3 tap6 far
r1 near n1 {rsection}
c1 n1 0 {csection}
r2 n1 n2 {rsection}
c2 n2 0 {csection}
r3 n2 tap3 {rsection}
c3 tap3 0 {csection}
r4 tap3 n4 {rsection}
c4 n4 0 {csection}
r5 n4 n5 {rsection}
c5 n5 0 {csection}
r6 n5 tap6 {rsection}
c6 tap6 0 {csection}
r7 tap6 n7 {rsection}
c7 n7 0 {csection}
r8 n7 n8 {rsection}
c8 n8 0 {csection}
r9 n8 n9 {rsection}
c9 n9 0 {csection}
r10 n9 far {rsection}
c10 far 0 {csection}
.ends

* input edge: a kit inverter on the driver supply; the ammeter between it and the pin counts the pin's charge
.subckt edge in pin vpwr
xinv in 0 0 vpwr vpwr out sky130_fd_sc_hd__inv_2
vpin out pin 0
.ends

* supplies: one per cell under test, one for every input driver
vdrv vdrv 0 {vdd}
vinv_own sinv_own 0 {vdd}
vinv_kit sinv_kit 0 {vdd}
vmux_own smux_own 0 {vdd}
vmux_kit smux_kit 0 {vdd}
vbuf_own sbuf_own 0 {vdd}
vbuf_kit sbuf_kit 0 {vdd}
vleak0_own sleak0_own 0 {vdd}
vleak1_own sleak1_own 0 {vdd}
vleak0_kit sleak0_kit 0 {vdd}
vleak1_kit sleak1_kit 0 {vdd}

* ideal sources feed the edge inverters, so each is the complement of the pin it makes
* inv_4: A rises at 1 ns and falls at 5 ns
vinv_a inv_a_n 0 pwl(0 {vdd} 1n {vdd} {1n+trise} 0 5n 0 {5n+trise} {vdd})
* mux2_4: A0 pulses at 1 ns with S low; S pulses at 9 ns with A0 = A1 = 0 and at 21 ns with A0 = A1 = 1
vmux_a0 mux_a0_n 0 pwl(0 {vdd} 1n {vdd} {1n+trise} 0 5n 0 {5n+trise} {vdd} 17n {vdd} {17n+trise} 0 29n 0 {29n+trise} {vdd})
vmux_a1 mux_a1_n 0 pwl(0 {vdd} 17n {vdd} {17n+trise} 0 29n 0 {29n+trise} {vdd})
vmux_s mux_s_n 0 pwl(0 {vdd} 9n {vdd} {9n+trise} 0 13n 0 {13n+trise} {vdd} 21n {vdd} {21n+trise} 0 25n 0 {25n+trise} {vdd})
* ebufn_8: A pulses at 1 ns while enabled; TE_B pulses at 9 ns with the bus at 0 and at 21 ns with the bus at 1
vbuf_a buf_a_n 0 pwl(0 {vdd} 1n {vdd} {1n+trise} 0 5n 0 {5n+trise} {vdd} 17n {vdd} {17n+trise} 0 29n 0 {29n+trise} {vdd})
vbuf_te buf_te_n 0 pwl(0 {vdd} 9n {vdd} {9n+trise} 0 13n 0 {13n+trise} {vdd} 21n {vdd} {21n+trise} 0 25n 0 {25n+trise} {vdd})

* inv_4 pair
xeinv_own inv_a_n inv_own_a vdrv edge
xinv_own inv_own_a 0 0 sinv_own sinv_own inv_own_y portage_inv_4
cinv_own inv_own_y 0 {cload}
xeinv_kit inv_a_n inv_kit_a vdrv edge
xinv_kit inv_kit_a 0 0 sinv_kit sinv_kit inv_kit_y sky130_fd_sc_hd__inv_4
cinv_kit inv_kit_y 0 {cload}

* mux2_4 pair
xemux_own_a0 mux_a0_n mux_own_a0 vdrv edge
xemux_own_a1 mux_a1_n mux_own_a1 vdrv edge
xemux_own_s mux_s_n mux_own_s vdrv edge
xmux_own mux_own_a0 mux_own_a1 mux_own_s 0 0 smux_own smux_own mux_own_x portage_mux2_4
cmux_own mux_own_x 0 {cload}
xemux_kit_a0 mux_a0_n mux_kit_a0 vdrv edge
xemux_kit_a1 mux_a1_n mux_kit_a1 vdrv edge
xemux_kit_s mux_s_n mux_kit_s vdrv edge
xmux_kit mux_kit_a0 mux_kit_a1 mux_kit_s 0 0 smux_kit smux_kit mux_kit_x sky130_fd_sc_hd__mux2_4
cmux_kit mux_kit_x 0 {cload}

* ebufn_8 pair, each on its own long bus with three more disabled drivers of its kind on the same supply
xebuf_own_a buf_a_n buf_own_a vdrv edge
xebuf_own_te buf_te_n buf_own_te vdrv edge
xbuf_own buf_own_a buf_own_te 0 0 sbuf_own sbuf_own bus_own portage_ebufn_8
xbus_own bus_own bus_own3 bus_own6 bus_own10 longbus
xoff_own3 0 sbuf_own 0 0 sbuf_own sbuf_own bus_own3 portage_ebufn_8
xoff_own6 0 sbuf_own 0 0 sbuf_own sbuf_own bus_own6 portage_ebufn_8
xoff_own10 0 sbuf_own 0 0 sbuf_own sbuf_own bus_own10 portage_ebufn_8
xebuf_kit_a buf_a_n buf_kit_a vdrv edge
xebuf_kit_te buf_te_n buf_kit_te vdrv edge
xbuf_kit buf_kit_a buf_kit_te 0 0 sbuf_kit sbuf_kit bus_kit sky130_fd_sc_hd__ebufn_8
xbus_kit bus_kit bus_kit3 bus_kit6 bus_kit10 longbus
xoff_kit3 0 sbuf_kit 0 0 sbuf_kit sbuf_kit bus_kit3 sky130_fd_sc_hd__ebufn_8
xoff_kit6 0 sbuf_kit 0 0 sbuf_kit sbuf_kit bus_kit6 sky130_fd_sc_hd__ebufn_8
xoff_kit10 0 sbuf_kit 0 0 sbuf_kit sbuf_kit bus_kit10 sky130_fd_sc_hd__ebufn_8

* disabled ebufn_8 with the bus held by a source, at 0 with A high and at VDD with A low
xleak0_own sleak0_own sleak0_own 0 0 sleak0_own sleak0_own leak0_own portage_ebufn_8
vz0_own leak0_own 0 0
xleak1_own 0 sleak1_own 0 0 sleak1_own sleak1_own leak1_own portage_ebufn_8
vz1_own leak1_own 0 {vdd}
xleak0_kit sleak0_kit sleak0_kit 0 0 sleak0_kit sleak0_kit leak0_kit sky130_fd_sc_hd__ebufn_8
vz0_kit leak0_kit 0 0
xleak1_kit 0 sleak1_kit 0 0 sleak1_kit sleak1_kit leak1_kit sky130_fd_sc_hd__ebufn_8
vz1_kit leak1_kit 0 {vdd}

* 5 ps steps: the select and enable energies at 5 ps are within 0.1 % of a 2 ps run, while 10 ps moved them
* by 1 %, which is the margin of those rows
.tran 5p 33n

* conditions of the run, for the post-processing
.meas tran supply param='vdd'
.meas tran load param='cload'
.meas tran bus param='10*csection'

* supply charge over each full cycle, and the switching pin's charge while it is driven high
.meas tran q_inv_own integ i(vinv_own) from=1n to=9n
.meas tran q_inv_kit integ i(vinv_kit) from=1n to=9n
.meas tran qin_inv_own integ i(v.xeinv_own.vpin) from=1n to=5n
.meas tran qin_inv_kit integ i(v.xeinv_kit.vpin) from=1n to=5n
.meas tran q_mux_own integ i(vmux_own) from=1n to=9n
.meas tran q_mux_kit integ i(vmux_kit) from=1n to=9n
.meas tran qin_mux_own integ i(v.xemux_own_a0.vpin) from=1n to=5n
.meas tran qin_mux_kit integ i(v.xemux_kit_a0.vpin) from=1n to=5n
.meas tran qsel0_mux_own integ i(vmux_own) from=9n to=17n
.meas tran qsel0_mux_kit integ i(vmux_kit) from=9n to=17n
.meas tran qsel1_mux_own integ i(vmux_own) from=21n to=29n
.meas tran qsel1_mux_kit integ i(vmux_kit) from=21n to=29n
.meas tran qinsel0_mux_own integ i(v.xemux_own_s.vpin) from=9n to=13n
.meas tran qinsel0_mux_kit integ i(v.xemux_kit_s.vpin) from=9n to=13n
.meas tran qinsel1_mux_own integ i(v.xemux_own_s.vpin) from=21n to=25n
.meas tran qinsel1_mux_kit integ i(v.xemux_kit_s.vpin) from=21n to=25n
.meas tran q_buf_own integ i(vbuf_own) from=1n to=9n
.meas tran q_buf_kit integ i(vbuf_kit) from=1n to=9n
.meas tran qin_buf_own integ i(v.xebuf_own_a.vpin) from=1n to=5n
.meas tran qin_buf_kit integ i(v.xebuf_kit_a.vpin) from=1n to=5n
.meas tran qen0_buf_own integ i(vbuf_own) from=9n to=17n
.meas tran qen0_buf_kit integ i(vbuf_kit) from=9n to=17n
.meas tran qen1_buf_own integ i(vbuf_own) from=21n to=29n
.meas tran qen1_buf_kit integ i(vbuf_kit) from=21n to=29n
.meas tran qinen0_buf_own integ i(v.xebuf_own_te.vpin) from=9n to=13n
.meas tran qinen0_buf_kit integ i(v.xebuf_kit_te.vpin) from=9n to=13n
.meas tran qinen1_buf_own integ i(v.xebuf_own_te.vpin) from=21n to=25n
.meas tran qinen1_buf_kit integ i(v.xebuf_kit_te.vpin) from=21n to=25n

* 50 % delays from the pin of the cell to its output, both output edges
.meas tran tfall_inv_own trig v(inv_own_a) val={vdd/2} rise=1 targ v(inv_own_y) val={vdd/2} fall=1
.meas tran trise_inv_own trig v(inv_own_a) val={vdd/2} fall=1 targ v(inv_own_y) val={vdd/2} rise=1
.meas tran tfall_inv_kit trig v(inv_kit_a) val={vdd/2} rise=1 targ v(inv_kit_y) val={vdd/2} fall=1
.meas tran trise_inv_kit trig v(inv_kit_a) val={vdd/2} fall=1 targ v(inv_kit_y) val={vdd/2} rise=1
.meas tran trise_mux_own trig v(mux_own_a0) val={vdd/2} rise=1 targ v(mux_own_x) val={vdd/2} rise=1
.meas tran tfall_mux_own trig v(mux_own_a0) val={vdd/2} fall=1 targ v(mux_own_x) val={vdd/2} fall=1
.meas tran trise_mux_kit trig v(mux_kit_a0) val={vdd/2} rise=1 targ v(mux_kit_x) val={vdd/2} rise=1
.meas tran tfall_mux_kit trig v(mux_kit_a0) val={vdd/2} fall=1 targ v(mux_kit_x) val={vdd/2} fall=1
.meas tran trise_buf_own trig v(buf_own_a) val={vdd/2} rise=1 targ v(bus_own) val={vdd/2} rise=1
.meas tran tfall_buf_own trig v(buf_own_a) val={vdd/2} fall=1 targ v(bus_own) val={vdd/2} fall=1
.meas tran trise_buf_kit trig v(buf_kit_a) val={vdd/2} rise=1 targ v(bus_kit) val={vdd/2} rise=1
.meas tran tfall_buf_kit trig v(buf_kit_a) val={vdd/2} fall=1 targ v(bus_kit) val={vdd/2} fall=1

* input edge at the pins, 20 % to 80 %, for the comparison with Liberty
.meas tran slewr_inv_own trig v(inv_own_a) val={0.2*vdd} rise=1 targ v(inv_own_a) val={0.8*vdd} rise=1
.meas tran slewf_inv_own trig v(inv_own_a) val={0.8*vdd} fall=1 targ v(inv_own_a) val={0.2*vdd} fall=1
.meas tran slewr_inv_kit trig v(inv_kit_a) val={0.2*vdd} rise=1 targ v(inv_kit_a) val={0.8*vdd} rise=1
.meas tran slewf_inv_kit trig v(inv_kit_a) val={0.8*vdd} fall=1 targ v(inv_kit_a) val={0.2*vdd} fall=1
.meas tran slewr_mux_own trig v(mux_own_a0) val={0.2*vdd} rise=1 targ v(mux_own_a0) val={0.8*vdd} rise=1
.meas tran slewf_mux_own trig v(mux_own_a0) val={0.8*vdd} fall=1 targ v(mux_own_a0) val={0.2*vdd} fall=1
.meas tran slewr_mux_kit trig v(mux_kit_a0) val={0.2*vdd} rise=1 targ v(mux_kit_a0) val={0.8*vdd} rise=1
.meas tran slewf_mux_kit trig v(mux_kit_a0) val={0.8*vdd} fall=1 targ v(mux_kit_a0) val={0.2*vdd} fall=1
.meas tran slewr_buf_own trig v(buf_own_a) val={0.2*vdd} rise=1 targ v(buf_own_a) val={0.8*vdd} rise=1
.meas tran slewf_buf_own trig v(buf_own_a) val={0.8*vdd} fall=1 targ v(buf_own_a) val={0.2*vdd} fall=1
.meas tran slewr_buf_kit trig v(buf_kit_a) val={0.2*vdd} rise=1 targ v(buf_kit_a) val={0.8*vdd} rise=1
.meas tran slewf_buf_kit trig v(buf_kit_a) val={0.8*vdd} fall=1 targ v(buf_kit_a) val={0.2*vdd} fall=1

* supply charge while the data pin is high, for where the energy goes
.meas tran qhigh_inv_own integ i(vinv_own) from=1n to=5n
.meas tran qhigh_inv_kit integ i(vinv_kit) from=1n to=5n
.meas tran qhigh_mux_own integ i(vmux_own) from=1n to=5n
.meas tran qhigh_mux_kit integ i(vmux_kit) from=1n to=5n
.meas tran qhigh_buf_own integ i(vbuf_own) from=1n to=5n
.meas tran qhigh_buf_kit integ i(vbuf_kit) from=1n to=5n

* leakage into the bus of a disabled driver: transient average, and the operating point at t = 0
.meas tran ileak0_buf_own avg i(vz0_own) from=2n to=33n
.meas tran ileak1_buf_own avg i(vz1_own) from=2n to=33n
.meas tran ileak0_buf_kit avg i(vz0_kit) from=2n to=33n
.meas tran ileak1_buf_kit avg i(vz1_kit) from=2n to=33n
.meas tran ileak0_buf_own_op find i(vz0_own) at=0
.meas tran ileak1_buf_own_op find i(vz1_own) at=0
.meas tran ileak0_buf_kit_op find i(vz0_kit) at=0
.meas tran ileak1_buf_kit_op find i(vz1_kit) at=0

* each edge of the select and enable toggles on its own: supply charge over the half cycle, static current, and
* the edge's 20 % to 80 % time at the pin. The static current is taken 0.1 ns before the half ends, because at
* the next edge's breakpoint the current already holds that edge's first step.
.meas tran qselr0_mux_own integ i(vmux_own) from=9n to=13n
.meas tran qself0_mux_own integ i(vmux_own) from=13n to=17n
.meas tran qselr1_mux_own integ i(vmux_own) from=21n to=25n
.meas tran qself1_mux_own integ i(vmux_own) from=25n to=29n
.meas tran iselr0_mux_own find i(vmux_own) at=12.9n
.meas tran iself0_mux_own find i(vmux_own) at=16.9n
.meas tran iselr1_mux_own find i(vmux_own) at=24.9n
.meas tran iself1_mux_own find i(vmux_own) at=28.9n
.meas tran slewselr0_mux_own trig v(mux_own_s) val={0.2*vdd} rise=1 targ v(mux_own_s) val={0.8*vdd} rise=1
.meas tran slewself0_mux_own trig v(mux_own_s) val={0.8*vdd} fall=1 targ v(mux_own_s) val={0.2*vdd} fall=1
.meas tran slewselr1_mux_own trig v(mux_own_s) val={0.2*vdd} rise=2 targ v(mux_own_s) val={0.8*vdd} rise=2
.meas tran slewself1_mux_own trig v(mux_own_s) val={0.8*vdd} fall=2 targ v(mux_own_s) val={0.2*vdd} fall=2
.meas tran qenr0_buf_own integ i(vbuf_own) from=9n to=13n
.meas tran qenf0_buf_own integ i(vbuf_own) from=13n to=17n
.meas tran qenr1_buf_own integ i(vbuf_own) from=21n to=25n
.meas tran qenf1_buf_own integ i(vbuf_own) from=25n to=29n
.meas tran ienr0_buf_own find i(vbuf_own) at=12.9n
.meas tran ienf0_buf_own find i(vbuf_own) at=16.9n
.meas tran ienr1_buf_own find i(vbuf_own) at=24.9n
.meas tran ienf1_buf_own find i(vbuf_own) at=28.9n
.meas tran slewenr0_buf_own trig v(buf_own_te) val={0.2*vdd} rise=1 targ v(buf_own_te) val={0.8*vdd} rise=1
.meas tran slewenf0_buf_own trig v(buf_own_te) val={0.8*vdd} fall=1 targ v(buf_own_te) val={0.2*vdd} fall=1
.meas tran slewenr1_buf_own trig v(buf_own_te) val={0.2*vdd} rise=2 targ v(buf_own_te) val={0.8*vdd} rise=2
.meas tran slewenf1_buf_own trig v(buf_own_te) val={0.8*vdd} fall=2 targ v(buf_own_te) val={0.2*vdd} fall=2

* the last measure, the run's last time point: the post refuses a log that stops before it, and a run that
* ends before a window
.meas tran run_end max time

.end
