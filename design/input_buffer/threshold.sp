input_buffer threshold against vdd/2
.include spice/input_buffer.spice

vsupply vdd 0 {vdd}
ibias vdd ib 10u
vin din 0 0
xbuffer vdd 0 din ib data data_b input_buffer
cload data 0 30f
cload_b data_b 0 30f

.dc vin 0 {vdd} 0.5m

.control
set num_threads=1
run
let half = 0.5*v(vdd)[0]
meas dc trip when v(data)=$&half rise=1
meas dc trip_b when v(data_b)=$&half fall=1
let offset_mv = (trip - half)*1e3
let offset_b_mv = (trip_b - half)*1e3
let slope = deriv(v(xbuffer.compare))
meas dc first_stage_gain max slope
print half trip offset_mv offset_b_mv first_stage_gain
.endc
.end
