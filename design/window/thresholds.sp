window lower threshold, equivalent sink current, test-mode current and gate load
.include spice/window.spice

vsupply vdd 0 {vdd}
vlogic vddl 0 {vddl}
vsupply_source vdd_source 0 {vdd}
ibias vdd_source ib 10u
* steering output in test mode, iset1/4 at the tested iset1
iwindow vdd_source iwin 257.5u
vmode tmode 0 {vdd}
vgate gate 0 1.2 ac 1
vengaged engaged 0 0
xwindow vdd 0 vddl ib iwin tmode gate engaged in_window window

* sink of 100 units for the equivalent currents, drain at 1 v
esink_low gate_low 0 xwindow.threshold_low 0 1
xsink_low drain_low gate_low source_low 0 sg13_hv_nmos w={100*replica_w} l={replica_l} ng={100*replica_ng}
xsink_low_degen source_low 0 0 rppd w={replica_rw} l={replica_rl} m=100
vdrain_low drain_low 0 1

.control
set num_threads=1
op
let threshold_low_v = v(xwindow.threshold_low)
let sink_low_ma = -i(vdrain_low)*1e3
let iwin_v = v(iwin)
let feed_low_v = v(xwindow.feed_low)
let test_ua = -i(vsupply)*1e6
print threshold_low_v sink_low_ma iwin_v feed_low_v test_ua
ac lin 1 1meg 1meg
let gate_load_ff = imag(-i(vgate))/(2*pi*1e6)*1e15
print gate_load_ff
.endc
.end
