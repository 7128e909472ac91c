portlase drive_open: open photodiode, no monitor current, DIN high, a '0', then a '1'
.param monitor_gain=0

.include spice/portlase.spice
.include build/rtl/sequencer_model.spice
.include benches/models/laser.spice
.include benches/models/board.spice
.include benches/models/chip.spice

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
save i(v.xlaser.vmonitor) i(vset1) i(vset0) i(v.xlaser.vdrive) v(din)
run
wrdata drive_open.txt i(v.xlaser.vmonitor) i(vset1) i(vset0) i(v.xlaser.vdrive) v(din)
.endc

.include benches/models/pins_tran.spice
.end
