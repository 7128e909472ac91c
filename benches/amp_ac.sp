loop_amp bandwidth from pd to aout at the loop's '1' operating point
.param monitor_gain=0.16

.include spice/bias.spice
.include spice/gate_driver.spice
.include spice/sink.spice
.include benches/models/laser.spice

vdd vdd 0 {vdd}
vanode anode 0 {vdd}

* bias block; outputs for blocks not in this bench end in sources at a diode's level
xbias vdd 0 ib_buffer ib_steering ib_amp ib_driver ib_window ib_hold bias_good bias
vib_buffer ib_buffer 0 0.9
vib_steering ib_steering 0 0.9
vib_window ib_window 0 0.9

xamp vdd 0 ib_amp pd aout loop_amp
xdriver vdd 0 ib_driver aout gate gate_driver
xsink gate ldk 0 0 sense sink
xlaser anode ldk pd laser eta={monitor_gain}

* the '1' set current that steering sources into pd, the board's filter and pin
iset vdd pd dc 1.03m
cpd pd 0 200p
cpd_pin pd 0 2p

* wire loads of the top level on the nets between blocks
cw_ib_amp ib_amp 0 40f
cw_ib_driver ib_driver 0 40f
cw_aout aout 0 15f
cw_gate gate 0 150f
cw_pd pd 0 60f
cw_ldk ldk 0 200f

* small-signal drive, a current into pd; the loop stays closed, and v(aout)/v(pd) is the amplifier's own response
iac 0 pd dc 0 ac 1

* the isolbox p-well diode can lure newton into a false point, so the follower starts near its solution
.nodeset v(gate)=1.3 v(aout)=2.1 v(ib_driver)=0.85 v(pd)=1.0

.control
set num_threads=1
op
let drive_ma = i(v.xlaser.vdrive) * 1e3
let monitor_ua = i(v.xlaser.vmonitor) * 1e6
echo "drive_ma = $&drive_ma"
echo "monitor_ua = $&monitor_ua"
if abs(monitor_ua / 1030 - 1) gt 0.01
  echo "ERROR: the loop is not at its '1' point, the monitor current is $&monitor_ua uA"
  quit 1
end
echo "aout_v = $&v(aout)"
ac dec 40 1k 10g
.endc
.include benches/models/bandwidth.spice

* the same at the lower monitor gain, where the sink runs at a higher current
.control
alterparam monitor_gain=0.08
reset
op
let drive_ma = i(v.xlaser.vdrive) * 1e3
let monitor_ua = i(v.xlaser.vmonitor) * 1e6
echo "drive_ma = $&drive_ma"
echo "monitor_ua = $&monitor_ua"
if abs(monitor_ua / 1030 - 1) gt 0.01
  echo "ERROR: the loop is not at its '1' point, the monitor current is $&monitor_ua uA"
  quit 1
end
echo "aout_v = $&v(aout)"
ac dec 40 1k 10g
.endc
.include benches/models/bandwidth.spice
.end
