portlase jitter: rms edge jitter of the drive current, an estimate from .noise
.param monitor_gain=0.08

.include spice/portlase.spice
.include build/rtl/sequencer_model.spice
.include benches/models/laser.spice
.include benches/models/board.spice
.include benches/models/chip.spice

vdd vdd 0 dc {vdd} ac 1
vddl vddl 0 {vddl}
vanode anode 0 {vdd}
vanode_sense anode anode_laser 0
xlaser anode_laser ldk pd laser eta={monitor_gain}
vtest test_source 0 0
vtclk tclk_source 0 0

* data pulses for the edge slopes, offset by vstate for the noise operating points
vdata data_level state_level pulse(0 1 1u 25n 25n 375n 800n)
vstate state_level 0 dc 0
edata din_source 0 data_level 0 {vdd}

* drive current as a noiseless voltage, 1 V/A
hdrive drive_current 0 vanode_sense 1

.options method=gear reltol=1e-4 rshunt=1e10
.tran 0.2n 2.6u

.control
run
let drive = v(drive_current)
meas tran low find drive at=0.98u
meas tran high find drive at=1.38u
let middle = (low + high) / 2
meas tran rise_at when drive=$&middle rise=1
meas tran fall_at when drive=$&middle fall=1
let early = rise_at - 1n
let late = rise_at + 1n
meas tran rise_a find drive at=$&early
meas tran rise_b find drive at=$&late
let early = fall_at - 1n
let late = fall_at + 1n
meas tran fall_a find drive at=$&early
meas tran fall_b find drive at=$&late
let rise_slope = (rise_b - rise_a) / 2n
let fall_slope = (fall_a - fall_b) / 2n

* drive current noise from 10 kHz to 1 GHz in each state
noise v(drive_current) vdd dec 20 10k 1g
alter vstate dc = 1
noise v(drive_current) vdd dec 20 10k 1g
let sigma_low = noise2.onoise_total
let sigma_high = noise4.onoise_total

let slope = tran1.rise_slope
if tran1.fall_slope lt slope
  let slope = tran1.fall_slope
end
let sigma = sigma_low
if sigma_high gt sigma
  let sigma = sigma_high
end
let rms_ps = 1e12 * sigma / slope
let slope_ma_ns = slope * 1e-6
let noise_low_na = sigma_low * 1e9
let noise_high_na = sigma_high * 1e9
echo "slope_ma_ns = $&slope_ma_ns"
echo "noise_low_na = $&noise_low_na"
echo "noise_high_na = $&noise_high_na"
echo "note: rms_ps is an estimate, the drive current noise from .noise divided by the edge slope"
echo "rms_ps = $&rms_ps"
setplot tran1
.endc

.include benches/models/pins_tran.spice
.end
