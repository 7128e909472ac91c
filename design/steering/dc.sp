steering pin voltages and pd current against the pin currents, pd held by a source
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
let supply_v = v(vdd)
set supply = $&supply_v
let pin1_mv = v(iset1)*1e3
let pin0_mv = v(iset0)*1e3
let iset1_ma = (2.5-v(iset1))/2136*1e3
let iset0_ua = (2.5-v(iset0))/23160*1e6
let window_idle_na = @n.xwindow.nsg13_hv_nmos[ids]*1e9
echo "pins at vdd $supply: iset1 $&pin1_mv mV $&iset1_ma mA, iset0 $&pin0_mv mV $&iset0_ua uA, iwin in normal mode $&window_idle_na nA"
foreach level 0.9 1.0 1.1
  alter vpd dc = $level
  alter vone dc = 0
  alter vzero dc = $supply
  op
  let iset1_a = (2.5-v(iset1))/2136
  let error_one = (i(vpd)/iset1_a - 1)*100
  let pd_one_ma = i(vpd)*1e3
  set pd_one = $&pd_one_ma
  set error_one_text = $&error_one
  alter vone dc = $supply
  alter vzero dc = 0
  op
  let iset0_a = (2.5-v(iset0))/23160
  let error_zero = (i(vpd)/iset0_a - 1)*100
  let pd_zero_ua = i(vpd)*1e6
  echo "pd $level V: one $pd_one mA error $error_one_text %, zero $&pd_zero_ua uA error $&error_zero %"
end
alter vpd dc = 1.0
alter vtmode dc = $supply
op
let iset1_a = (2.5-v(iset1))/2136
let window_ratio = @n.xwindow.nsg13_hv_nmos[ids]/iset1_a
echo "test mode: iwin over iset1 $&window_ratio"
foreach supply 3.0 3.6
  alterparam vdd = $supply
  reset
  op
  let pin1_mv = v(iset1)*1e3
  let pin0_mv = v(iset0)*1e3
  let iset1_ma = (2.5-v(iset1))/2136*1e3
  let iset0_ua = (2.5-v(iset0))/23160*1e6
  let error_one = (i(vpd)/iset1_ma*1e3 - 1)*100
  echo "pins at vdd $supply: iset1 $&pin1_mv mV $&iset1_ma mA, iset0 $&pin0_mv mV $&iset0_ua uA, pd error one $&error_one %"
end
.endc
.end
