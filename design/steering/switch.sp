steering transient at a bit change, pd held by a source
.include spice/bias.spice
.include spice/set_inputs.spice
.include spice/steering.spice
.options method=gear reltol=1e-4

vsupply vdd 0 {vdd}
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
* pd held at the loop's level, wire load included
vpd pd_source 0 1.0
rpd pd_source pd 1
cpd pd 0 60f
vtmode tmode 0 0
xwindow iwin iwin 0 0 sg13_hv_nmos w=40u l=1u

* make-before-break select lines from data_select, 1 ns edges, about 200 ohm drive
vzero zero_source 0 pwl(0 {vdd} 100n {vdd} 101n 0 301.5n 0 302.5n {vdd} 500n {vdd})
vone one_late 0 pwl(0 0 101.5n 0 102.5n {vdd} 300n {vdd} 301n 0 500n 0)
rone one_late sel_one_b 200
rzero zero_source sel_zero_b 200
cone sel_one_b 0 25f
czero sel_zero_b 0 25f

xinputs vdd 0 ib iset1 iset0 pref mirror1 mirror0 clamp_gate
+ fvf1 fvf1 fvf0 fvf0 reg1 reg1 reg0 reg0 set_inputs
xdut vdd 0 pref mirror1 mirror0 clamp_gate pd sel_one_b sel_zero_b tmode iwin steering

.control
save i(vpd) v(xdut.top1) v(xdut.top0) v(iset1) v(iset0) i(vsupply)
tran 20p 500n
let pin1 = (2.5-v(iset1))/2136
let pin0 = (2.5-v(iset0))/23160
meas tran iset1 avg pin1 from=80n to=98n
meas tran iset0 avg pin0 from=80n to=98n
meas tran pd_one avg i(vpd) from=80n to=98n
meas tran pd_zero avg i(vpd) from=280n to=298n
meas tran pd_one_again avg i(vpd) from=480n to=498n
meas tran fall_10 when i(vpd)='pd_zero+0.1*(pd_one-pd_zero)' fall=1 td=99n
meas tran fall_90 when i(vpd)='pd_zero+0.9*(pd_one-pd_zero)' fall=1 td=99n
meas tran rise_10 when i(vpd)='pd_zero+0.1*(pd_one-pd_zero)' rise=1 td=299n
meas tran rise_90 when i(vpd)='pd_zero+0.9*(pd_one-pd_zero)' rise=1 td=299n
meas tran top1_rest find v(xdut.top1) at=98n
meas tran top1_late find v(xdut.top1) at=104n
meas tran top1_max max v(xdut.top1) from=99n to=140n
meas tran top1_min min v(xdut.top1) from=99n to=140n
meas tran top1_max2 max v(xdut.top1) from=299n to=340n
meas tran top1_min2 min v(xdut.top1) from=299n to=340n
meas tran top0_rest find v(xdut.top0) at=98n
meas tran top0_late find v(xdut.top0) at=104n
meas tran top0_max max v(xdut.top0) from=99n to=140n
meas tran top0_min min v(xdut.top0) from=99n to=140n
meas tran top0_max2 max v(xdut.top0) from=299n to=340n
meas tran top0_min2 min v(xdut.top0) from=299n to=340n
meas tran supply avg i(vsupply) from=0n to=500n
let error_one = (pd_one/iset1 - 1)*100
let error_zero = (pd_zero/iset0 - 1)*100
let fall_time = (fall_10-fall_90)*1e9
let rise_time = (rise_90-rise_10)*1e9
let fall_done = (fall_10-100.5e-9)*1e9
let rise_done = (rise_90-301.5e-9)*1e9
let top1_high = (max(top1_max, top1_max2)-top1_rest)*1e3
let top1_low = (min(top1_min, top1_min2)-top1_rest)*1e3
let top0_high = (max(top0_max, top0_max2)-top0_rest)*1e3
let top0_low = (min(top0_min, top0_min2)-top0_rest)*1e3
let top1_after = (top1_late-top1_rest)*1e3
let top0_after = (top0_late-top0_rest)*1e3
let supply_ma = -supply*1e3
echo "pd error one $&error_one %, zero $&error_zero %"
echo "pd current fall $&fall_time ns, rise $&rise_time ns (10-90), within 10% of final $&fall_done ns and $&rise_done ns after the first select edge"
echo "mirror output excursion iset1 $&top1_high / $&top1_low mV, iset0 $&top0_high / $&top0_low mV, left after 3.5 ns $&top1_after mV and $&top0_after mV"
echo "supply current with the bias block $&supply_ma mA"
.endc
.end
