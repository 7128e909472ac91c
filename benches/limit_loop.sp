portlase limit_loop: the drive limit's loop gain while limiting, by double injection at the follower input
.param monitor_gain=0.03

.include spice/portlase.spice
.include build/rtl/sequencer_model.spice
.include benches/models/laser.spice
.include benches/models/board.spice

* the loop opened between loop_amp and gate_driver; the limit pulls on the return side
xchip vdd 0 0 vddl din iset1 iset0 pd ldk test tclk pass done
+ loop_out loop_in fvf1 fvf1 fvf0 fvf0 reg1 reg1 reg0 reg0 limit_aout limit_pd portlase_core
vinject loop_out loop_in dc 0 ac 1
iinject 0 loop_in dc 0 ac 0
vprobe_aout loop_out limit_aout 0
vprobe_pd pd limit_pd 0

* a weak laser or an open photodiode with DIN high holds the sink at the limit
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vanode anode 0 {vdd}
xlaser anode ldk pd laser eta={monitor_gain}
vdin din_source 0 {vdd}
vtest test_source 0 0
vtclk tclk_source 0 0

.options method=gear reltol=1e-4 rshunt=1e10

.control
op
let op_iset1 = i(vset1)
let op_iset0 = i(vset0)
let op_drive_ma = i(v.xlaser.vdrive) * 1e3
let op_pull_ua = i(vprobe_aout) * 1e6
let op_pd_sink_ua = i(vprobe_pd) * 1e6
echo "drive_ma = $&op_drive_ma"
echo "pull_ua = $&op_pull_ua"
echo "pd_sink_ua = $&op_pd_sink_ua"
if op_pull_ua lt 10
  echo "ERROR: the drive limit is not engaged at the operating point"
  quit 1
end
set loop_start = 1k
set loop_stop = 3g
.endc

.include benches/models/double_injection.spice
.control
setplot op1
.endc

.include benches/models/pins_op.spice
.end
