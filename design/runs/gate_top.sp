gate_top: GATE at the drive limit's I_max against the highest GATE that the follower reaches
.param monitor_gain=0

.include spice/portlase.spice
.include build/rtl/sequencer_model.spice
.include benches/models/laser.spice
.include benches/models/board.spice

* open photodiode and DIN high drive the loop to its top; the limit's outputs are joined
* for the first operating point and parked on 1 V for the second
xchip vdd 0 0 vddl din iset1 iset0 pd ldk test tclk pass done
+ aout aout fvf1 fvf1 fvf0 fvf0 reg1 reg1 reg0 reg0 limit_aout limit_pd portlase_core
rjoin_aout aout limit_aout 1m
rjoin_pd pd limit_pd 1m
rpark_aout limit_aout park 1e12
rpark_pd limit_pd park 1e12
vpark park 0 1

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
let gate_imax = v(xchip.gate)
let drive_imax_ma = i(v.xlaser.vdrive) * 1e3
let aout_imax = v(aout)
alter rjoin_aout = 1e12
alter rjoin_pd = 1e12
alter rpark_aout = 1
alter rpark_pd = 1
op
let gate_top = v(xchip.gate)
let drive_top_ma = i(v.xlaser.vdrive) * 1e3
let aout_top = v(aout)
let margin_mv = (gate_top - op1.gate_imax) * 1e3
echo "gate_imax = $&op1.gate_imax"
echo "drive_imax_ma = $&op1.drive_imax_ma"
echo "aout_imax = $&op1.aout_imax"
echo "gate_top = $&gate_top"
echo "drive_top_ma = $&drive_top_ma"
echo "aout_top = $&aout_top"
echo "margin_mv = $&margin_mv"
.endc
.end
