portlase track: settled levels after a '1' to '0' step
.param monitor_gain=0.08

.include spice/portlase.spice
.include build/rtl/sequencer_model.spice
.include benches/models/laser.spice
.include benches/models/board.spice
.include benches/models/chip.spice
.include benches/patterns/track.spice

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vanode anode 0 {vdd}
xlaser anode ldk pd laser eta={monitor_gain}
edata din_source 0 data_level 0 {vdd}
vtest test_source 0 0
vtclk tclk_source 0 0

* drive_hold released, as after power-up, as the operating point's first guess; without it gmin and
* source stepping failed in some runs and ngspice's transient fallback stopped with the clamp level half-way up
.nodeset v(xchip.xcore.xhold.clamp)={vdd} v(xchip.xcore.xhold.late)={vdd} v(xchip.xcore.xhold.active)=0 v(xchip.xcore.xhold.delay)={vdd} v(xchip.xcore.xhold.hold)=0
.options method=gear reltol=1e-4 rshunt=1e10
.tran 0.5n 2.6u

.control
save i(v.xlaser.vmonitor) i(vset1) i(vset0) i(v.xlaser.vdrive)
run

wrdata track.txt i(v.xlaser.vmonitor) i(vset1) i(vset0) i(v.xlaser.vdrive)
.endc

.include benches/models/pins_tran.spice
.end
