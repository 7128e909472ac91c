window against slow gate and pd sweeps and steps of the limit's engaged flag, response time and supply current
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
vgate gate_src 0 pwl(0 1.1 4u 1.1 4.01u 0.4 6u 0.4 26u 2.0 46u 0.4 48u 0.4 48.01u 1.1 54u 1.1)
rgate gate_src gate 150
cgate gate 0 3p

* the drive limit's engaged flag, high from 50 us to 52 us with gate inside
vengaged engaged_src 0 pwl(0 0 50u 0 50.002u {vdd} 52u {vdd} 52.002u 0)
rengaged engaged_src engaged 2k
cengaged engaged 0 20f

* pd at 0.3 vdd, ramped from 54 us to 74 us by 0.8 V and back, stepped to 30 mV below vdd from 96 us to 100 us
.param pd_low={0.3*vdd} pd_high={0.3*vdd+0.8} pd_rail={vdd-0.03}
vpd pd_src 0 pwl(0 {pd_low} 54u {pd_low} 74u {pd_high} 94u {pd_low} 96u {pd_low} 96.002u {pd_rail} 100u {pd_rail} 100.002u {pd_low} 104u {pd_low})
rpd pd_src pd 1k
cpd pd 0 2p

xwindow vdd 0 vddl ib iwin tmode gate engaged pd in_window window
* sequencer input and wire
cload in_window 0 15f

.options method=gear reltol=1e-4
.tran 5n 104u 0 10n

.control
set num_threads=1
save vddl gate gate_src pd pd_src tmode in_window xwindow.threshold_pd i(vsupply) i(vlogic)
run
let halfl = 0.5*v(vddl)[0]
meas tran off_level max v(in_window) from=0 to=1u
meas tran idd_off avg i(vsupply) from=0.5u to=1u
meas tran idd_test avg i(vsupply) from=3u to=4u
meas tran iddl_test avg i(vlogic) from=3u to=4u
meas tran start_delay when v(in_window)=$&halfl rise=1
meas tran leave_low when v(in_window)=$&halfl fall=1
meas tran up_enter when v(in_window)=$&halfl rise=1 td=6u
meas tran down_leave when v(in_window)=$&halfl fall=1 td=26u
meas tran step_leave_engaged when v(in_window)=$&halfl fall=1 td=50u
meas tran step_enter_engaged when v(in_window)=$&halfl rise=1 td=52u
meas tran step_enter_low when v(in_window)=$&halfl rise=1 td=48u
meas tran pd_leave when v(in_window)=$&halfl fall=1 td=54u
meas tran pd_enter when v(in_window)=$&halfl rise=1 td=74u
meas tran pd_step_leave when v(in_window)=$&halfl fall=1 td=96u
meas tran pd_step_enter when v(in_window)=$&halfl rise=1 td=100u
meas tran pd_rising find v(pd) at=pd_leave
meas tran pd_falling find v(pd) at=pd_enter
meas tran threshold_pd find v(xwindow.threshold_pd) at=60u
meas tran lower_rising find v(gate) at=up_enter
meas tran lower_falling find v(gate) at=down_leave
meas tran inside_sweep min v(in_window) from=12u to=40u
let kick = abs(v(gate) - v(gate_src))
meas tran gate_kick_start max kick from=0.9u to=4u
meas tran gate_kick_sweep max kick from=6.1u to=46u
let pd_kick = abs(v(pd) - v(pd_src))
meas tran pd_kick_start max pd_kick from=0.9u to=4u
let idd_off_ua = -idd_off*1e6
let idd_test_ua = -idd_test*1e6
let iddl_test_na = -iddl_test*1e9
let start_ns = (start_delay - 1u)*1e9
let leave_low_ns = (leave_low - 4u)*1e9
let enter_low_ns = (step_enter_low - 48u)*1e9
let engaged_leave_ns = (step_leave_engaged - 50u)*1e9
let engaged_enter_ns = (step_enter_engaged - 52u)*1e9
let inside_sweep_rel = inside_sweep/halfl/2
let ramp_lag_low_mv = (lower_rising - lower_falling)*1e3
let gate_kick_start_mv = gate_kick_start*1e3
let gate_kick_sweep_mv = gate_kick_sweep*1e3
let pd_rising_offset_mv = (pd_rising - threshold_pd)*1e3
let pd_falling_offset_mv = (pd_falling - threshold_pd)*1e3
let pd_leave_ns = (pd_step_leave - 96u)*1e9
let pd_enter_ns = (pd_step_enter - 100u)*1e9
let pd_kick_start_mv = pd_kick_start*1e3
print off_level idd_off_ua idd_test_ua iddl_test_na
print lower_rising lower_falling ramp_lag_low_mv inside_sweep_rel
print start_ns leave_low_ns enter_low_ns engaged_leave_ns engaged_enter_ns
print gate_kick_start_mv gate_kick_sweep_mv
print threshold_pd pd_rising pd_falling pd_rising_offset_mv pd_falling_offset_mv
print pd_leave_ns pd_enter_ns pd_kick_start_mv
.endc
.end
