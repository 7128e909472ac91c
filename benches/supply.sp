portlase supply: supply current without the laser drive, PRBS7 at 10 Mb/s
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
save i(vdd) i(vddl) i(vset1) i(vset0)
run

* the laser anode has its own supply, so vdd and vddl carry everything else; the set currents
* (about 1.13 mA) come from the board's reference through ISET1 and ISET0 and leave through vss,
* so they are not counted either
meas tran idd avg i(vdd) from=1u to=13.7u
meas tran iddl avg i(vddl) from=1u to=13.7u
let idd_ma = -(idd + iddl) * 1e3
let iddl_ua = -iddl * 1e6
echo "idd_ma = $&idd_ma"
echo "iddl_ua = $&iddl_ua"
.endc

.include benches/models/pins_tran.spice
.end
