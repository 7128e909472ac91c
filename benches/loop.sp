portlase loop: loop gain by double injection at the follower input
.param monitor_gain=0.08 state=1

.include spice/portlase.spice
.include build/rtl/sequencer_model.spice
.include benches/models/laser.spice
.include benches/models/board.spice

* the loop opened between loop_amp and gate_driver
xchip vdd 0 0 vddl din iset1 iset0 pd ldk test tclk pass done
+ loop_out loop_in fvf1 fvf1 fvf0 fvf0 reg1 reg1 reg0 reg0 loop_out pd portlase_core
vinject loop_out loop_in dc 0 ac 1
iinject 0 loop_in dc 0 ac 0

* closed-loop check: a current into pd against the monitor current it brings
iclosed 0 pd dc 0 ac 0

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vanode anode 0 {vdd}
xlaser anode ldk pd laser eta={monitor_gain}
vdin din_source 0 {state * vdd}
vtest test_source 0 0
vtclk tclk_source 0 0

* drive_hold released, as after power-up, as the operating point's first guess; without it gmin and
* source stepping failed in some runs and ngspice's transient fallback stopped with the clamp level half-way up,
* and finer gmin steps (gminfactor 3) let every case of this bench finish by gmin stepping
.nodeset v(xchip.xhold.clamp)={vdd} v(xchip.xhold.late)={vdd} v(xchip.xhold.active)=0 v(xchip.xhold.delay)={vdd} v(xchip.xhold.hold)=0
.options method=gear reltol=1e-4 rshunt=1e10 gminfactor=3

.control
op
let op_iset1 = i(vset1)
let op_iset0 = i(vset0)
let op_drive_ma = i(v.xlaser.vdrive) * 1e3
let op_monitor_ua = i(v.xlaser.vmonitor) * 1e6
echo "drive_ma = $&op_drive_ma"
echo "monitor_ua = $&op_monitor_ua"
let op_state = v(din_source) / v(vdd)
let op_selected = op_state * op_iset1 + (1 - op_state) * op_iset0
let op_monitor = i(v.xlaser.vmonitor)
set loop_start = 1k
set loop_stop = 3g
set closed_probe = i(v.xlaser.vmonitor)
.endc

.include benches/models/op_locked.spice
.include benches/models/double_injection.spice
.control
setplot op1
.endc

.include benches/models/pins_op.spice
.end
