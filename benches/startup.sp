portlase startup: supply ramp from 0 V in 5 us with DIN high
.param monitor_gain=0.08 ramp=5u time_step=2n

.include spice/portlase.spice
.include build/rtl/sequencer_model.spice
.include benches/models/laser.spice
.include benches/models/board.spice
.include benches/models/chip.spice

* every supply ramps together, DIN follows VDD, PD starts dead
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vddl vddl 0 pwl(0 0 {ramp} {vddl})
vanode anode 0 pwl(0 0 {ramp} {vdd})
xlaser anode ldk pd laser eta={monitor_gain}
edata din_source 0 vdd 0 1
vtest test_source 0 0
vtclk tclk_source 0 0

.options method=gear reltol=1e-4 rshunt=1e10
.tran {time_step} {ramp + 25u}

.control
save i(v.xlaser.vmonitor) i(vset1) i(vset0) i(v.xlaser.vdrive)
run
wrdata startup.txt i(v.xlaser.vmonitor) i(vset1) i(vset0) i(v.xlaser.vdrive)
.endc

.include benches/models/pins_tran.spice
.end
