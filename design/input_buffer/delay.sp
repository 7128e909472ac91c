input_buffer delays for rail-to-rail and ttl inputs
.include spice/input_buffer.spice

* rail-to-rail copy
vsupply_rail vdd_rail 0 {vdd}
ibias_rail vdd_rail ib_rail 10u
vsource_rail src_rail 0 pulse(0 {vdd} 20n 25n 25n 75n 200n)
rsource_rail src_rail din_rail 50
cpin_rail din_rail 0 2p
xrail vdd_rail 0 din_rail ib_rail data_rail data_b_rail input_buffer
* data_select inputs and wire
cload_rail data_rail 0 30f
cload_b_rail data_b_rail 0 30f

* ttl copy
vsupply_ttl vdd_ttl 0 {vdd}
ibias_ttl vdd_ttl ib_ttl 10u
vsource_ttl src_ttl 0 pulse(0.4 2.4 20n 25n 25n 75n 200n)
rsource_ttl src_ttl din_ttl 50
cpin_ttl din_ttl 0 2p
xttl vdd_ttl 0 din_ttl ib_ttl data_ttl data_b_ttl input_buffer
cload_ttl data_ttl 0 30f
cload_b_ttl data_b_ttl 0 30f

.options method=gear reltol=1e-4
.tran 20p 420n

.control
set num_threads=1
run
let half = 0.5*v(vdd_rail)[0]
meas tran in_rise_rail when v(din_rail)=$&half rise=2
meas tran in_fall_rail when v(din_rail)=$&half fall=2
meas tran out_rise_rail when v(data_rail)=$&half rise=2
meas tran out_fall_rail when v(data_rail)=$&half fall=2
meas tran outb_fall_rail when v(data_b_rail)=$&half fall=2
meas tran outb_rise_rail when v(data_b_rail)=$&half rise=2
meas tran in_rise_ttl when v(din_ttl)=1.4 rise=2
meas tran in_fall_ttl when v(din_ttl)=1.4 fall=2
meas tran out_rise_ttl when v(data_ttl)=$&half rise=2
meas tran out_fall_ttl when v(data_ttl)=$&half fall=2
meas tran idd_rail avg i(vsupply_rail) from=200n to=400n
meas tran idd_ttl avg i(vsupply_ttl) from=200n to=400n
let rail_rise_ns = (out_rise_rail - in_rise_rail)*1e9
let rail_fall_ns = (out_fall_rail - in_fall_rail)*1e9
let rail_skew_ns = rail_rise_ns - rail_fall_ns
let rail_b_rise_ns = (outb_rise_rail - in_fall_rail)*1e9
let rail_b_fall_ns = (outb_fall_rail - in_rise_rail)*1e9
let ttl_rise_ns = (out_rise_ttl - in_rise_ttl)*1e9
let ttl_fall_ns = (out_fall_ttl - in_fall_ttl)*1e9
let ttl_skew_ns = ttl_rise_ns - ttl_fall_ns
let idd_ua = -idd_rail*1e6 + 10
let idd_ttl_ua = -idd_ttl*1e6 + 10
print rail_rise_ns rail_fall_ns rail_skew_ns rail_b_rise_ns rail_b_fall_ns ttl_rise_ns ttl_fall_ns ttl_skew_ns idd_ua idd_ttl_ua
.endc
.end
