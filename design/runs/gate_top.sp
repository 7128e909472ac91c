gate_top: GATE's top against the window's upper threshold, dark laser in test mode
.param monitor_gain=0

.include benches/models/laser.spice

* the blocks of spice/portlase.spice in test mode, sequencer outputs held by sources
xbias vdd 0 ib_buffer ib_steering ib_amp ib_driver ib_window bias
xinput vdd 0 din ib_buffer data data_b input_buffer
xselect vdd 0 vddl data data_b tmode_l tdata_l tmode sel_one_b sel_zero_b data_select
xsteering vdd 0 ib_steering iset1 iset0 pd sel_one_b sel_zero_b tmode iwin steering
xamp vdd 0 ib_amp pd aout loop_amp
xdriver vdd 0 ib_driver aout gate gate_driver
xsink gate ldk 0 0 sink
xwindow vdd 0 vddl ib_window iwin tmode gate in_window window
vtmode tmode_l 0 {vddl}
vtdata tdata_l 0 {vddl}
cw_gate gate 0 150f
cw_pd pd 0 60f

* board
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vanode anode 0 {vdd}
xlaser anode ldk pd laser eta={monitor_gain}
vdin din 0 0
vreference reference 0 2.5
rset1 reference iset1 2135.9
rset0 reference iset0 23158
cpd pd 0 200p

.options method=gear reltol=1e-4 rshunt=1e10

.control
op
let gate_top = v(gate)
let threshold_high = v(xwindow.threshold_high)
let threshold_low = v(xwindow.threshold_low)
let margin_mv = (gate_top - threshold_high) * 1e3
let drive_ma = i(v.xlaser.vdrive) * 1e3
let in_window = v(in_window)
echo "gate_top = $&gate_top"
echo "threshold_high = $&threshold_high"
echo "threshold_low = $&threshold_low"
echo "margin_mv = $&margin_mv"
echo "drive_ma = $&drive_ma"
echo "in_window = $&in_window"
.endc
.end
