steered ratio of known currents through the steered-ratio measurement
* 1.03 mA, then 95 uA after 1 us, into 10 Ohm and 200 pF to a 1.0 V source
ipd 0 pd pwl(0 1.03m 1u 1.03m 1.002u 95u)
cpd pd 0 200p
rpd pd pd_source 10
vpd pd_source 0 1.0

.control
set num_threads=1
tran 1n 2u
set steered_probe = i(vpd)
set one_from = 0.6u
set one_to = 0.9u
set zero_from = 1.6u
set zero_to = 1.9u
.endc
.include ../../benches/models/steered_ratio.spice
.end
