steering power-up, supply ramp from 0 V in 5 us with iset1 selected
.include spice/bias.spice
.include spice/set_inputs.spice
.include spice/steering.spice
.options method=gear reltol=1e-4

vsupply vdd 0 pwl(0 0 5u {vdd})
vreference ref 0 2.5
* off-chip set resistors and pin loads
rset1 ref iset1 2136
rset0 ref iset0 23160
cpin1 iset1 0 2p
cpin0 iset0 0 2p
* bias block, its other outputs into consumer diodes
xbias vdd 0 ib_buffer ib ib_amp ib_driver ib_window ib_hold bias_good bias
xbuffer ib_buffer ib_buffer 0 0 sg13_hv_nmos w=2u l=1u
xamp ib_amp ib_amp 0 0 sg13_hv_nmos w=2u l=0.6u
xdriver ib_driver ib_driver 0 0 sg13_hv_nmos w=2u l=1u
xwindow_bias ib_window ib_window 0 0 sg13_hv_nmos w=2u l=1u
vpd pd 0 1.0
* select lines follow the supply, iset1 into pd
vone sel_one_b 0 0
rzero vdd sel_zero_b 200
vtmode tmode 0 0
xwindow iwin iwin 0 0 sg13_hv_nmos w=40u l=1u

xinputs vdd 0 ib iset1 iset0 pref mirror1 mirror0 clamp_gate
+ fvf1 fvf1 fvf0 fvf0 reg1 reg1 reg0 reg0 set_inputs
xdut vdd 0 pref mirror1 mirror0 clamp_gate pd sel_one_b sel_zero_b tmode iwin steering

.control
save i(vpd) v(iset1)
tran 5n 20u
let pin1 = (2.5-v(iset1))/2136
let ratio = i(vpd)/pin1
meas tran final find ratio at=19.9u
meas tran settled when ratio=0.99 rise=last
let settled_us = settled*1e6
echo "pd over pin current at 20 us $&final, within 1% from $&settled_us us after the ramp starts"
.endc
.end
