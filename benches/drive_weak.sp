portlase drive_weak: weak laser, DIN high from the start, a '0' that releases the limit, then a '1' edge
.param monitor_gain=0.03

.include spice/portlase.spice
.include build/rtl/sequencer_model.spice
.include benches/models/laser.spice
.include benches/models/board.spice

xchip vdd 0 0 vddl din iset1 iset0 pd ldk test tclk pass done
+ aout aout fvf1 fvf1 fvf0 fvf0 reg1 reg1 reg0 reg0 limit_aout limit_pd portlase_core
vprobe_aout aout limit_aout 0
vprobe_pd pd limit_pd 0

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vanode anode 0 {vdd}
xlaser anode ldk pd laser eta={monitor_gain}
vdin din_source 0 pwl(0 {vdd} 1u {vdd} 1.02u 0 2u 0 2.02u {vdd})
vtest test_source 0 0
vtclk tclk_source 0 0

.options method=gear reltol=1e-4 rshunt=1e10
.tran 0.2n 3u

.control
save i(v.xlaser.vmonitor) i(vset1) i(vset0) i(v.xlaser.vdrive) i(vprobe_aout) v(din)
run
wrdata drive_weak.txt i(v.xlaser.vmonitor) i(vset1) i(vset0) i(v.xlaser.vdrive) i(vprobe_aout) v(din)
.endc

.include benches/models/pins_tran.spice
.end
