* loop_out and driver_in, and each follower output and the gates it drives, are the
* loop breaks of the loop-gain benches; limit_aout and limit_pd are the drive limit's
* outputs, opened by the limit benches to measure their currents; portlase joins them
.subckt portlase_core vdd vss pgnd vddl din iset1 iset0 pd ldk test tclk pass done
+ aout driver_in fvf1 pin_gate1 fvf0 pin_gate0 reg1 pass_gate1 reg0 pass_gate0 limit_aout limit_pd

xbias vdd vss ib_buffer ib_steering ib_amp ib_driver ib_window ib_hold bias_good bias
xhold vdd vss ib_hold bias_good pin_gate1 aout pd drive_hold
xinput vdd vss din ib_buffer data data_b input_buffer
xselect vdd vss vddl data data_b tmode_l tdata_l tmode sel_one_b sel_zero_b data_select
xinputs vdd vss ib_steering iset1 iset0 pref mirror1 mirror0 clamp_gate
+ fvf1 pin_gate1 fvf0 pin_gate0 reg1 pass_gate1 reg0 pass_gate0 set_inputs
xsteering vdd vss pref mirror1 mirror0 clamp_gate pd sel_one_b sel_zero_b tmode iwin steering
xamp vdd vss ib_amp pd aout loop_amp
xdriver vdd vss ib_driver driver_in gate gate_driver
xsink gate ldk pgnd vss sense sink
xlimit vdd vss pgnd ib_driver sense pin_gate1 iset1 limit_aout limit_pd engaged drive_limit
xwindow vdd vss vddl ib_window iwin tmode gate engaged pd in_window window
xsequencer vddl vss test tclk in_window tmode_l tdata_l pass done sequencer

* estimated wire loads
cw_ib_buffer ib_buffer vss 40f
cw_ib_steering ib_steering vss 40f
cw_ib_amp ib_amp vss 40f
cw_ib_driver ib_driver vss 40f
cw_ib_window ib_window vss 40f
cw_ib_hold ib_hold vss 40f
cw_bias_good bias_good vss 20f
cw_data data vss 20f
cw_data_b data_b vss 20f
cw_tmode_l tmode_l vss 15f
cw_tdata_l tdata_l vss 15f
cw_tmode tmode vss 40f
cw_sel_one_b sel_one_b vss 25f
cw_sel_zero_b sel_zero_b vss 25f
cw_pref pref vss 20f
cw_mirror1 mirror1 vss 30f
cw_mirror0 mirror0 vss 30f
cw_clamp_gate clamp_gate vss 20f
cw_iwin iwin vss 30f
cw_in_window in_window vss 15f
cw_aout aout vss 15f
cw_gate gate vss 150f
cw_sense sense vss 20f
cw_engaged engaged vss 20f
cw_pd pd vss 80f
cw_ldk ldk vss 200f
cw_iset1 iset1 vss 40f
cw_iset0 iset0 vss 40f
cw_din din vss 40f

.ends portlase_core

.subckt portlase vdd vss pgnd vddl din iset1 iset0 pd ldk test tclk pass done
xcore vdd vss pgnd vddl din iset1 iset0 pd ldk test tclk pass done
+ aout aout fvf1 fvf1 fvf0 fvf0 reg1 reg1 reg0 reg0 aout pd portlase_core
.ends portlase
