model whole-loop run: a '0' then a '1' of 1 us each, settled monitor current on transistors
.param monitor_gain=0.08

.include spice/portlase.spice
.include build/rtl/sequencer_model.spice
.include benches/models/laser.spice
.include benches/models/board.spice
.include benches/models/chip.spice

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vanode anode 0 {vdd}
xlaser anode ldk pd laser eta={monitor_gain}
* data low for the first microsecond, high for the second, 25 ns edges centred on 1 us
vdata data_level 0 pwl(0 0 987.5n 0 1012.5n 1)
edata din_source 0 data_level 0 {vdd}
vtest test_source 0 0
vtclk tclk_source 0 0

.tran 0.5n 2u

.control
save i(v.xlaser.vmonitor) i(vset1) i(vset0) i(v.xlaser.vdrive)
run
wrdata loop.txt i(v.xlaser.vmonitor) i(vset1) i(vset0) i(v.xlaser.vdrive)
.endc

.include benches/models/pins_tran.spice
.end
