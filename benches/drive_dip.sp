portlase drive_dip: VDD dips to 1.2 V for 20 us and returns in 5 us, laser anode on its own supply, DIN high
.param monitor_gain=0.08 time_step=2n

.include spice/portlase.spice
.include build/rtl/sequencer_model.spice
.include benches/models/laser.spice
.include benches/models/board.spice
.include benches/models/chip.spice

* the laser anode keeps its own supply, so the laser can conduct as soon as GATE returns
vdd vdd 0 pwl(0 {vdd} 2u {vdd} 3u 1.2 23u 1.2 28u {vdd})
vddl vddl 0 {vddl}
vanode anode 0 {vdd}
xlaser anode ldk pd laser eta={monitor_gain}
vdin din_source 0 {vdd}
vtest test_source 0 0
vtclk tclk_source 0 0

.options method=gear reltol=1e-4 rshunt=1e10
.tran {time_step} 40u

.control
save i(v.xlaser.vmonitor) i(vset1) i(vset0) i(v.xlaser.vdrive)
run
wrdata drive_dip.txt i(v.xlaser.vmonitor) i(vset1) i(vset0) i(v.xlaser.vdrive)
.endc

.include benches/models/pins_tran.spice
.end
