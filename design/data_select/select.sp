data_select level shifters, make-before-break overlap and mux
.include spice/input_buffer.spice
.include spice/data_select.spice

vsupply vdd 0 {vdd}
vlogic vddl 0 {vddl}
vsupply_buffer vdd_buffer 0 {vdd}
ibias vdd_buffer ib 10u

* din at 10 Mb/s, 20 ns edges from 50 ohm, through the real input buffer
vsource src 0 pulse(0 {vdd} 20n 25n 25n 75n 200n)
rsource src din 50
cpin din 0 2p
xbuffer vdd_buffer 0 din ib data data_b input_buffer
cwire_data data 0 20f
cwire_data_b data_b 0 20f

* sequencer outputs, 1 ns edges from the bridges
vmode mode_src 0 pwl(0 0 1u 0 1.001u {vddl})
rmode mode_src tmode_l 100
vtest test_src 0 pulse(0 {vddl} 150n 1n 1n 399n 800n)
rtest test_src tdata_l 100
cwire_mode tmode_l 0 15f
cwire_test tdata_l 0 15f

xselect vdd 0 vddl data data_b tmode_l tdata_l tmode sel_one_b sel_zero_b data_select

* steering and window gates plus wire on tmode, two pmos switch gates plus wire on each select line
cload_mode tmode 0 100f
cload_one sel_one_b 0 50f
cload_zero sel_zero_b 0 50f

.options method=gear reltol=1e-4
.tran 20p 2u

.control
set num_threads=1
save vdd vddl din tmode_l tdata_l tmode sel_one_b sel_zero_b i(vsupply) i(vlogic)
run
let half = 0.5*v(vdd)[0]
let halfl = 0.5*v(vddl)[0]
let low_side = 0.5*(v(sel_one_b) + v(sel_zero_b) - abs(v(sel_one_b) - v(sel_zero_b)))

* level shifters
meas tran mode_in when v(tmode_l)=$&halfl rise=1
meas tran mode_out when v(tmode)=$&half rise=1
let mode_delay_ns = (mode_out - mode_in)*1e9
meas tran test_rise_in when v(tdata_l)=$&halfl rise=3
meas tran test_rise_out when v(sel_one_b)=$&half fall=1 td=1.75u
meas tran test_fall_in when v(tdata_l)=$&halfl fall=2
meas tran test_fall_out when v(sel_zero_b)=$&half fall=1 td=1.35u

* normal-mode path from din, second bit
meas tran din_rise when v(din)=$&half rise=2
meas tran din_fall when v(din)=$&half fall=2
meas tran one_fall when v(sel_one_b)=$&half fall=2
meas tran one_rise when v(sel_one_b)=$&half rise=2
meas tran zero_fall when v(sel_zero_b)=$&half fall=2
meas tran zero_rise when v(sel_zero_b)=$&half rise=2
let rise_path_ns = (one_fall - din_rise)*1e9
let fall_path_ns = (zero_fall - din_fall)*1e9
let pwd_ns = rise_path_ns - fall_path_ns
let overlap_rise_ns = (zero_rise - one_fall)*1e9
let overlap_fall_ns = (one_rise - zero_fall)*1e9
let test_rise_ns = (test_rise_out - test_rise_in)*1e9
let test_fall_ns = (test_fall_out - test_fall_in)*1e9

* never both high
meas tran both_high_v max low_side from=10n to=2u

* mux samples: normal mode follows din, test mode follows tdata
meas tran normal_one find v(sel_one_b) at=282n
meas tran normal_zero find v(sel_one_b) at=382n
meas tran normal_one_tdata_low find v(sel_one_b) at=682n
meas tran test_one find v(sel_one_b) at=1.18u
meas tran test_zero find v(sel_one_b) at=1.48u
meas tran test_zero_b find v(sel_zero_b) at=1.18u
meas tran idd avg i(vsupply) from=200n to=1u
meas tran iddl avg i(vlogic) from=200n to=1u
let idd_ua = -idd*1e6
let iddl_ua = -iddl*1e6

print mode_delay_ns test_rise_ns test_fall_ns
print rise_path_ns fall_path_ns pwd_ns overlap_rise_ns overlap_fall_ns both_high_v
print normal_one normal_zero normal_one_tdata_low test_one test_zero test_zero_b
print idd_ua iddl_ua
.endc
.end
