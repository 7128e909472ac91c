portlase loop: loop gain by double injection at the follower input
.param monitor_gain=0.08 state=1

.include benches/models/laser.spice

* the blocks of spice/portlase.spice, with the loop opened between loop_amp and gate_driver
xbias vdd 0 ib_buffer ib_steering ib_amp ib_driver ib_window bias
xinput vdd 0 din ib_buffer data data_b input_buffer
xselect vdd 0 vddl data data_b tmode_l tdata_l tmode sel_one_b sel_zero_b data_select
xsteering vdd 0 ib_steering iset1 iset0 pd sel_one_b sel_zero_b tmode iwin steering
xamp vdd 0 ib_amp pd aout loop_amp
xdriver vdd 0 ib_driver driver_in gate gate_driver
xsink gate ldk 0 0 sink
xwindow vdd 0 vddl ib_window iwin tmode gate in_window window
cw_aout aout 0 15f
cw_gate gate 0 150f
cw_pd pd 0 60f
cw_ldk ldk 0 200f

* injection: series voltage, then shunt current, at the follower input
vinject aout driver_in dc 0 ac 1
iinject 0 driver_in dc 0 ac 0

* sequencer held in reset
vtmode tmode_l 0 0
vtdata tdata_l 0 0

* board
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vanode anode 0 {vdd}
xlaser anode ldk pd laser eta={monitor_gain}
vdin din_source 0 {state * vdd}
rdin din_source din 50
vreference reference 0 2.5
rset1 reference set1_sense 2135.9
vset1 set1_sense iset1 0
rset0 reference set0_sense 23158
vset0 set0_sense iset0 0
cpd pd 0 200p
cpd_pin pd 0 2p

.options method=gear reltol=1e-4 rshunt=1e10

.control
op
let op_iset1 = i(vset1)
let op_iset0 = i(vset0)
let op_drive_ma = i(v.xlaser.vdrive) * 1e3
let op_monitor_ua = i(v.xlaser.vmonitor) * 1e6
echo "drive_ma = $&op_drive_ma"
echo "monitor_ua = $&op_monitor_ua"

ac dec 40 1k 3g
let tv = -v(aout) / v(driver_in)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1k 3g
let ti = i(vinject) / (1 + i(vinject))
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let lf_gain_db = loop_db[0]
let loop_sign = real(loop[0]) / abs(real(loop[0]))
echo "lf_gain_db = $&lf_gain_db"
echo "loop_sign = $&loop_sign"
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_phase find loop_phase when loop_db=0 fall=1
let phase_margin_deg = 180 + crossover_phase
echo "phase_margin_deg = $&phase_margin_deg"
let phase180_hz = -1
meas ac phase180_hz when loop_phase=-180 cross=1
if phase180_hz gt 0
  meas ac gain_at_180_db find loop_db at=phase180_hz
  let gain_margin_db = -gain_at_180_db
  echo "gain_margin_db = $&gain_margin_db"
else
  echo "note: the loop phase stays above -180 degrees up to 3 GHz, so there is no gain margin to print"
end
setplot op1
.endc

.include benches/models/pins_op.spice
.end
