window against a slow gate sweep, response time and supply current
.include spice/window.spice

vsupply vdd 0 {vdd}
vlogic vddl 0 {vddl}
vsupply_source vdd_source 0 {vdd}
ibias vdd_source ib 10u

* tmode from data_select, iwin from steering switched with it
vmode mode_src 0 pwl(0 0 1u 0 1.001u {vdd})
rmode mode_src tmode 500
cwire_mode tmode 0 100f
iwindow vdd_source iwin pwl(0 0 1.001u 0 1.05u 257.5u)
cwire_iwin iwin 0 30f

* gate from the follower, about 150 ohm, against the sink gate
vgate gate_src 0 pwl(0 1.1 4u 1.1 4.01u 0.4 6u 0.4 26u 2.0 46u 0.4 48u 0.4 48.01u 1.1 50u 1.1 50.01u 2.0 52u 2.0 52.01u 1.1 54u 1.1)
rgate gate_src gate 150
cgate gate 0 3p

xwindow vdd 0 vddl ib iwin tmode gate in_window window
* sequencer input and wire
cload in_window 0 15f

.options method=gear reltol=1e-4
.tran 5n 54u 0 10n

.control
set num_threads=1
save vddl gate gate_src tmode in_window i(vsupply) i(vlogic)
run
let halfl = 0.5*v(vddl)[0]
meas tran off_level max v(in_window) from=0 to=1u
meas tran idd_off avg i(vsupply) from=0.5u to=1u
meas tran idd_test avg i(vsupply) from=3u to=4u
meas tran iddl_test avg i(vlogic) from=3u to=4u
meas tran start_delay when v(in_window)=$&halfl rise=1
meas tran leave_low when v(in_window)=$&halfl fall=1
meas tran up_enter when v(in_window)=$&halfl rise=1 td=6u
meas tran up_leave when v(in_window)=$&halfl fall=1 td=6u
meas tran down_enter when v(in_window)=$&halfl rise=1 td=26u
meas tran down_leave when v(in_window)=$&halfl fall=1 td=26u
meas tran step_leave_high when v(in_window)=$&halfl fall=1 td=50u
meas tran step_enter_high when v(in_window)=$&halfl rise=1 td=52u
meas tran step_enter_low when v(in_window)=$&halfl rise=1 td=48u
meas tran lower_rising find v(gate) at=up_enter
meas tran upper_rising find v(gate) at=up_leave
meas tran upper_falling find v(gate) at=down_enter
meas tran lower_falling find v(gate) at=down_leave
let kick = abs(v(gate) - v(gate_src))
meas tran gate_kick_start max kick from=0.9u to=4u
meas tran gate_kick_sweep max kick from=6.1u to=46u
let idd_off_ua = -idd_off*1e6
let idd_test_ua = -idd_test*1e6
let iddl_test_na = -iddl_test*1e9
let start_ns = (start_delay - 1u)*1e9
let leave_low_ns = (leave_low - 4u)*1e9
let enter_low_ns = (step_enter_low - 48u)*1e9
let leave_high_ns = (step_leave_high - 50u)*1e9
let enter_high_ns = (step_enter_high - 52u)*1e9
let ramp_lag_high_mv = (upper_rising - upper_falling)*1e3
let ramp_lag_low_mv = (lower_rising - lower_falling)*1e3
let gate_kick_start_mv = gate_kick_start*1e3
let gate_kick_sweep_mv = gate_kick_sweep*1e3
print off_level idd_off_ua idd_test_ua iddl_test_na
print lower_rising upper_rising upper_falling lower_falling ramp_lag_high_mv ramp_lag_low_mv
print start_ns leave_low_ns enter_low_ns leave_high_ns enter_high_ns
print gate_kick_start_mv gate_kick_sweep_mv
.endc
.end
