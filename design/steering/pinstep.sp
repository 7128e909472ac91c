steering set-current inputs, step of the bench reference
.param pin_cap=2p
.include spice/bias.spice
.include spice/set_inputs.spice
.include spice/steering.spice
.options method=gear reltol=1e-4

vsupply vdd 0 {vdd}
* bench reference stepped by 50 mV in 10 ns
vreference ref 0 pwl(0 2.5 3u 2.5 3.01u 2.55 6u 2.55)
* off-chip set resistors and pin loads
rset1 ref iset1 2136
rset0 ref iset0 23160
cpin1 iset1 0 {pin_cap}
cpin0 iset0 0 {pin_cap}
* bias block, its other outputs into consumer diodes
xbias vdd 0 ib_buffer ib ib_amp ib_driver ib_window ib_hold bias_good bias
xbuffer ib_buffer ib_buffer 0 0 sg13_hv_nmos w=2u l=1u
xamp ib_amp ib_amp 0 0 sg13_hv_nmos w=2u l=0.6u
xdriver ib_driver ib_driver 0 0 sg13_hv_nmos w=2u l=1u
xwindow_bias ib_window ib_window 0 0 sg13_hv_nmos w=2u l=1u

vpd pd 0 1.0
vone sel_one_b 0 0
vzero sel_zero_b 0 {vdd}
vtmode tmode 0 0
xwindow iwin iwin 0 0 sg13_hv_nmos w=40u l=1u

xinputs vdd 0 ib iset1 iset0 pref mirror1 mirror0 clamp_gate
+ fvf1 fvf1 fvf0 fvf0 reg1 reg1 reg0 reg0 set_inputs
xdut vdd 0 pref mirror1 mirror0 clamp_gate pd sel_one_b sel_zero_b tmode iwin steering

.control
save v(iset1) v(iset0) i(vpd)
tran 1n 6u
meas tran pin1_start find v(iset1) at=2.99u
meas tran pin1_max max v(iset1) from=3u to=6u
meas tran pin1_end find v(iset1) at=5.99u
meas tran pin0_start find v(iset0) at=2.99u
meas tran pin0_max max v(iset0) from=3u to=6u
meas tran pin0_end find v(iset0) at=5.99u
meas tran pd_start find i(vpd) at=2.99u
meas tran pd_max max i(vpd) from=3u to=6u
meas tran pd_end find i(vpd) at=5.99u
let settle_level = pd_start + 0.99*(pd_end - pd_start)
meas tran pd_settle when i(vpd)=$&settle_level rise=1 td=3u
let pin1_peak = (pin1_max-pin1_end)*1e3
let pin0_peak = (pin0_max-pin0_end)*1e3
let pin1_shift = (pin1_end-pin1_start)*1e3
let pin0_shift = (pin0_end-pin0_start)*1e3
let pd_overshoot = (pd_max-pd_end)/(pd_end-pd_start)*100
let pd_settle_ns = (pd_settle-3.01e-6)*1e9
echo "pin peak above final iset1 $&pin1_peak mV, iset0 $&pin0_peak mV, dc shift $&pin1_shift mV and $&pin0_shift mV for 50 mV"
echo "pd current overshoot $&pd_overshoot %, within 1% of the step $&pd_settle_ns ns after the reference settles"
.endc
.end
