portlase pwd: drive pulse width against the input's at 10 Mb/s
.param monitor_gain=0.08

.include spice/portlase.spice
.include build/rtl/sequencer_model.spice
.include benches/models/laser.spice
.include benches/models/board.spice
.include benches/models/chip.spice
.include benches/patterns/pwd.spice

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vanode anode 0 {vdd}
xlaser anode ldk pd laser eta={monitor_gain}
edata din_source 0 data_level 0 {vdd}
vtest test_source 0 0
vtclk tclk_source 0 0

.options method=gear reltol=1e-4 rshunt=1e10
.tran 0.2n 2.3u

.control
save v(din) v(vdd) i(v.xlaser.vdrive) i(vset1) i(vset0)
run
let drive = i(v.xlaser.vdrive)

* sixth '1' of the alternating run: bit 20, settled levels at 80% of bits 19 and 20
meas tran low find drive at=1.98u
meas tran high find drive at=2.08u
let middle = (low + high) / 2
meas tran supply find v(vdd) at=1u
let input_middle = supply / 2
meas tran input_width trig v(din) val=$&input_middle td=1.95u rise=1 targ v(din) val=$&input_middle td=1.95u fall=1
meas tran drive_width trig drive val=$&middle td=1.95u rise=1 targ drive val=$&middle td=1.95u fall=1
let pwd_ns = abs(drive_width - input_width) * 1e9
let input_width_ns = input_width * 1e9
let drive_width_ns = drive_width * 1e9
echo "input_width_ns = $&input_width_ns"
echo "drive_width_ns = $&drive_width_ns"
echo "pwd_ns = $&pwd_ns"
.endc

.include benches/models/pins_tran.spice
.end
