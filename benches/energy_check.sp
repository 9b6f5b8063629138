* energy check: supply charge of inv_4, mux2_4 and ebufn_8 over a full output cycle, against their switched charge

.include $header
.include $netlist

$longbus

* supplies: one for each cell and one for the kit inverter that drives its switching pin, all integrated
vinv sinv 0 {vdd}
vdinv dinv 0 {vdd}
vmux smux 0 {vdd}
vdmux dmux 0 {vdd}
vbuf sbuf 0 {vdd}
vdbuf dbuf 0 {vdd}

* ideal edges into the kit inverters, so that every output rises at $first and falls at $second
vinv_in inv_in 0 pwl(0 0 $first 0 $first_end {vdd} $second {vdd} $second_end 0)
vmux_in mux_in 0 pwl(0 {vdd} $first {vdd} $first_end 0 $second 0 $second_end {vdd})
vbuf_in buf_in 0 pwl(0 {vdd} $first {vdd} $first_end 0 $second 0 $second_end {vdd})

* inv_4
xdinv inv_in 0 0 dinv dinv inv_drive sky130_fd_sc_hd__inv_2
vpin_inv inv_drive inv_a 0
xinv inv_a 0 0 sinv sinv inv_y portage_inv_4
cinv inv_y 0 $load_inv

* mux2_4 passing A0, with S and A1 held low
xdmux mux_in 0 0 dmux dmux mux_drive sky130_fd_sc_hd__inv_2
vpin_mux mux_drive mux_a0 0
xmux mux_a0 0 0 0 0 smux smux mux_x portage_mux2_4
cmux mux_x 0 $load_mux

* ebufn_8 enabled on the long bus, with three disabled ebufn_8 on its taps
xdbuf buf_in 0 0 dbuf dbuf buf_drive sky130_fd_sc_hd__inv_2
vpin_buf buf_drive buf_a 0
xbuf buf_a 0 0 0 sbuf sbuf bus portage_ebufn_8
xbus bus bus3 bus6 bus10 longbus
xoff3 0 sbuf 0 0 sbuf sbuf bus3 portage_ebufn_8
xoff6 0 sbuf 0 0 sbuf sbuf bus6 portage_ebufn_8
xoff10 0 sbuf 0 0 sbuf sbuf bus10 portage_ebufn_8

.tran $step $stop

.meas tran supply param='vdd'
$measures

* the last measure, the run's last time point: a log that stops before it is refused
.meas tran run_end max time

.end
