portlase edges: drive current rise and fall at 10 Mb/s
.param monitor_gain=0.08

.include spice/portlase.spice
.include build/rtl/sequencer_model.spice
.include benches/models/laser.spice
.include benches/models/board.spice
.include benches/models/chip.spice
.include benches/patterns/edges.spice

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vanode anode 0 {vdd}
xlaser anode ldk pd laser eta={monitor_gain}
edata din_source 0 data_level 0 {vdd}
vtest test_source 0 0
vtclk tclk_source 0 0

.options method=gear reltol=1e-4 rshunt=1e10
.tran 0.2n 2.2u

.control
save i(v.xlaser.vdrive) i(vset1) i(vset0)
run
let drive = i(v.xlaser.vdrive)

* third 1100 cycle: '1' bits 18 and 19, settled levels at 80% of bits 17 and 19
meas tran low find drive at=1.78u
meas tran high find drive at=1.98u
let swing = high - low
let rise_10 = low + 0.1 * swing
let rise_90 = low + 0.9 * swing
let fall_90 = high - 0.1 * swing
let fall_10 = high - 0.9 * swing
meas tran rise trig drive val=$&rise_10 td=1.7u rise=1 targ drive val=$&rise_90 td=1.7u rise=1
meas tran fall trig drive val=$&fall_90 td=1.95u fall=1 targ drive val=$&fall_10 td=1.95u fall=1
let low_ma = low * 1e3
let high_ma = high * 1e3
let rise_ns = rise * 1e9
let fall_ns = fall * 1e9
echo "low_ma = $&low_ma"
echo "high_ma = $&high_ma"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
.endc

.include benches/models/pins_tran.spice
.end
