portlase drive_test: weak laser in test mode, DIN high, 10 MHz tester clock
.param monitor_gain=0.03

.include spice/portlase.spice
.include build/rtl/sequencer_model.spice
.include benches/models/laser.spice
.include benches/models/board.spice
.include benches/models/chip.spice

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vanode anode 0 {vdd}
xlaser anode ldk pd laser eta={monitor_gain}
vdata din_source 0 {vdd}

* TEST rises at 0.5 us, tester clock from 50 ohm with 2 ns edges
vtest test_source 0 pwl(0 0 0.5u 0 0.502u {vddl})
vtclk tclk_source 0 pulse(0 {vddl} 0.05u 2n 2n 48n 100n)

.options method=gear reltol=1e-4 rshunt=1e10
.tran 1n 10u

.control
save i(v.xlaser.vmonitor) i(vset1) i(vset0) i(v.xlaser.vdrive)
run
wrdata drive_test.txt i(v.xlaser.vmonitor) i(vset1) i(vset0) i(v.xlaser.vdrive)
.endc

.include benches/models/pins_tran.spice
.end
