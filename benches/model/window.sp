model block run: window thresholds and the response as tmode rises, iwin at a quarter of the tested iset1

vsupply vdd 0 {vdd}
vlogic vddl 0 {vddl}
vsupply_source vdd_source 0 {vdd}
ibias vdd_source ib 10u
iwindow vdd_source iwin 257.5u
vengaged engaged 0 0
xwindow vdd 0 vddl ib iwin tmode gate engaged pd in_window window
cw_in_window in_window 0 15f

* gate and pd held inside the window; tmode high at the operating point, rising at 20 ns in the transient
vgate gate 0 1.2
vpd pd 0 {0.3*vdd}
vmode tmode 0 dc {vdd} pwl(0 0 20n 0 21n {vdd})

.control
set num_threads=1
op
let threshold = v(xwindow.threshold_low)
echo "threshold_v = $&threshold"
let threshold_pd = v(xwindow.threshold_pd)
echo "pd_threshold_v = $&threshold_pd"
tran 0.05n 120n
wrdata window_tran.txt v(tmode) v(in_window)
.endc
.end
