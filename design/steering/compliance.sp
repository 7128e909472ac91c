steering pd compliance, pd swept from 0 V to vdd in both states
.include spice/bias.spice
.include spice/set_inputs.spice
.include spice/steering.spice

vsupply vdd 0 {vdd}
vreference ref 0 2.5
* off-chip set resistors, sized for a pin at 0.300 V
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
vone sel_one_b 0 0
vzero sel_zero_b 0 {vdd}
vtmode tmode 0 0
* window input diode on iwin
xwindow iwin iwin 0 0 sg13_hv_nmos w=40u l=1u

xinputs vdd 0 ib iset1 iset0 pref mirror1 mirror0 clamp_gate
+ fvf1 fvf1 fvf0 fvf0 reg1 reg1 reg0 reg0 set_inputs
xdut vdd 0 pref mirror1 mirror0 clamp_gate pd sel_one_b sel_zero_b tmode iwin steering

.control
op
let iset1_a = (2.5-v(iset1))/2136
set iset1_value = $&iset1_a
let supply_v = v(vdd)
set supply = $&supply_v
dc vpd 0 $supply 0.01
let ratio = i(vpd)/$iset1_value
meas dc ratio_low_one find ratio at=0
meas dc pd_high_one when ratio=0.99 fall=last
set text_one = "$&ratio_low_one at 0 V, within 1% up to $&pd_high_one V"
alter vone dc = $supply
alter vzero dc = 0
op
let iset0_a = (2.5-v(iset0))/23160
set iset0_value = $&iset0_a
dc vpd 0 $supply 0.01
let ratio = i(vpd)/$iset0_value
meas dc ratio_low_zero find ratio at=0
meas dc pd_high_zero when ratio=0.99 fall=last
echo "vdd $supply V, pd over pin current one $text_one, zero $&ratio_low_zero at 0 V, within 1% up to $&pd_high_zero V"
.endc
.end
