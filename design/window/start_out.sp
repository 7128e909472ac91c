window leaving its parked state with pd near vdd, as an open cathode holds it
.include spice/window.spice

vsupply vdd 0 {vdd}
vlogic vddl 0 {vddl}
vsupply_source vdd_source 0 {vdd}
ibias vdd_source ib 10u

* tmode and iwin rise at 1 us from the operating point with tmode low
vmode mode_src 0 pwl(0 0 1u 0 1.001u {vdd})
rmode mode_src tmode 500
cwire_mode tmode 0 100f
iwindow vdd_source iwin pwl(0 0 1.001u 0 1.05u 257.5u)
cwire_iwin iwin 0 30f

* gate at the follower's top and pd 30 mV below vdd, the limit not engaged
vgate gate_src 0 {vdd-0.9}
rgate gate_src gate 150
cgate gate 0 3p
vpd pd_src 0 {vdd-0.03}
rpd pd_src pd 1k
cpd pd 0 200p
vengaged engaged 0 0

xwindow vdd 0 vddl ib iwin tmode gate engaged pd in_window window
cload in_window 0 15f

* the chip benches' 10 GOhm shunt, because the parked window leaves sources floating on leakage alone at -40 C
.options method=gear reltol=1e-4 rshunt=1e10
.tran 0.1n 3u 0 1n

.control
set num_threads=1
save vddl vdd in_window xwindow.regulated xwindow.above_low
run
let halfl = 0.5*v(vddl)[0]
let half = 0.5*v(vdd)[0]
meas tran start_window max v(in_window) from=1u to=3u
meas tran start_regulated max v(xwindow.regulated) from=1u to=3u
meas tran start_above_low min v(xwindow.above_low) from=1.2u to=3u
let start_window_rel = start_window/halfl/2
let start_regulated_rel = start_regulated/half/2
let start_above_low_rel = start_above_low/half/2
print start_window_rel start_regulated_rel start_above_low_rel
.endc
.end
