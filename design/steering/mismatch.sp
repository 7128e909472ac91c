steering pd current against the pin currents over 30 mismatch samples at tt
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vdd=3.3 vddl=1.2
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
let seed = 1
while seed <= 30
  setseed $&seed
  mc_source
  op
  let iset1_a = (2.5-v(iset1))/2136
  let error_one = (i(vpd)/iset1_a - 1)*100
  let pin1_mv = v(iset1)*1e3
  set text_one = "$&error_one"
  set text_pin1 = "$&pin1_mv"
  alter vone dc = 3.3
  alter vzero dc = 0
  op
  let iset0_a = (2.5-v(iset0))/23160
  let error_zero = (i(vpd)/iset0_a - 1)*100
  let pin0_mv = v(iset0)*1e3
  echo "seed $&seed: pin1 $text_pin1 mV, pin0 $&pin0_mv mV, one error $text_one %, zero error $&error_zero %"
  let seed = seed + 1
end
.endc
.end
