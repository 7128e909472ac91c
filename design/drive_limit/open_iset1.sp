drive_limit with the ISET1 pin open: drive current in the '0' and '1' states, in-range laser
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
vdin din_source 0 pwl(0 0 2u 0 2.02u {vdd})
vtest test_source 0 0
vtclk tclk_source 0 0

.options method=gear reltol=1e-4 rshunt=1e10
.tran 1n 4u

.control
save i(v.xlaser.vdrive) i(vset1) i(vset0)
* the resistor to the ISET1 pin is lifted before the run
alter rset1 = 1e12
run
meas tran zero_drive avg i(v.xlaser.vdrive) from=1.5u to=2u
meas tran one_drive avg i(v.xlaser.vdrive) from=3.5u to=4u
meas tran iset1 avg i(vset1) from=3.5u to=4u
meas tran iset0 avg i(vset0) from=3.5u to=4u
let zero_drive_ua = zero_drive * 1e6
let one_drive_ua = one_drive * 1e6
let iset1_na = iset1 * 1e9
let iset0_ua = iset0 * 1e6
echo "zero_drive_ua = $&zero_drive_ua"
echo "one_drive_ua = $&one_drive_ua"
echo "iset1_na = $&iset1_na"
echo "iset0_ua = $&iset0_ua"
.endc
.end
