.subckt portlase vdd vss pgnd vddl din iset1 iset0 pd ldk test tclk pass done

xbias vdd vss ib_buffer ib_steering ib_amp ib_driver ib_window bias
xinput vdd vss din ib_buffer data data_b input_buffer
xselect vdd vss vddl data data_b tmode_l tdata_l tmode sel_one_b sel_zero_b data_select
xsteering vdd vss ib_steering iset1 iset0 pd sel_one_b sel_zero_b tmode iwin steering
xamp vdd vss ib_amp pd aout loop_amp
xdriver vdd vss ib_driver aout gate gate_driver
xsink gate ldk pgnd vss sink
xwindow vdd vss vddl ib_window iwin tmode gate in_window window
xsequencer vddl vss test tclk in_window tmode_l tdata_l pass done sequencer

* estimated wire loads
cw_ib_buffer ib_buffer vss 40f
cw_ib_steering ib_steering vss 40f
cw_ib_amp ib_amp vss 40f
cw_ib_driver ib_driver vss 40f
cw_ib_window ib_window vss 40f
cw_data data vss 20f
cw_data_b data_b vss 20f
cw_tmode_l tmode_l vss 15f
cw_tdata_l tdata_l vss 15f
cw_tmode tmode vss 40f
cw_sel_one_b sel_one_b vss 25f
cw_sel_zero_b sel_zero_b vss 25f
cw_iwin iwin vss 30f
cw_in_window in_window vss 15f
cw_aout aout vss 15f
cw_gate gate vss 150f
cw_pd pd vss 60f
cw_ldk ldk vss 200f
cw_iset1 iset1 vss 40f
cw_iset0 iset0 vss 40f
cw_din din vss 40f

.ends portlase
