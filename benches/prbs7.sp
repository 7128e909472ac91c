portlase prbs7: extinction ratio on PRBS7 at 10 Mb/s
.param monitor_gain=0.08

.include spice/portlase.spice
.include build/rtl/sequencer_model.spice
.include benches/models/laser.spice
.include benches/models/board.spice
.include benches/models/chip.spice
.include benches/patterns/prbs7.spice

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vanode anode 0 {vdd}
xlaser anode ldk pd laser eta={monitor_gain}
edata din_source 0 data_level 0 {vdd}
vtest test_source 0 0
vtclk tclk_source 0 0

.options method=gear reltol=1e-4 rshunt=1e10
.tran 0.5n 13.7u

.control
save i(v.xlaser.vmonitor) i(vset1) i(vset0) i(v.xlaser.vdrive)
run

wrdata prbs7.txt i(v.xlaser.vmonitor) i(vset1) i(vset0) i(v.xlaser.vdrive)
.endc

.include benches/models/pins_tran.spice
.end
