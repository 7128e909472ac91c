portlase startup_anode: supply ramp from 0 V in 5 us with DIN high, the laser anode already up
.param monitor_gain=0.08 ramp=5u settle=15u time_step=2n

.include spice/portlase.spice
.include build/rtl/sequencer_model.spice
.include benches/models/laser.spice
.include benches/models/board.spice
.include benches/models/chip.spice

* the anode keeps its own supply, so the sink can conduct as soon as GATE rises
* drive_hold lets the drive go some 7 us after the ramp, and the drive and the pin currents settle within 15 us
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vddl vddl 0 pwl(0 0 {ramp} {vddl})
vanode anode 0 {vdd}
xlaser anode ldk pd laser eta={monitor_gain}
edata din_source 0 vdd 0 1
vtest test_source 0 0
vtclk tclk_source 0 0

.options method=gear reltol=1e-4 rshunt=1e10
.tran {time_step} {ramp + settle}

.control
save i(v.xlaser.vmonitor) i(vset1) i(vset0) i(v.xlaser.vdrive)
run
wrdata startup_anode.txt i(v.xlaser.vmonitor) i(vset1) i(vset0) i(v.xlaser.vdrive)
.endc

.include benches/models/pins_tran.spice
.end
