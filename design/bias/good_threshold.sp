bias_good threshold, nbias forced from 0 V up through the core's own level, the core current read in a copy of xdiode
.include spice/bias.spice
.options method=gear reltol=1e-4 rshunt=1e10

vsupply vdd 0 {vdd}
xbuffer ib_buffer ib_buffer 0 0 sg13_hv_nmos w=2u l=1u
xsteering ib_steering ib_steering 0 0 sg13_hv_nmos w=32u l=4u ng=2
xamp ib_amp ib_amp 0 0 sg13_hv_nmos w=2u l=0.6u
xdriver ib_driver ib_driver 0 0 sg13_hv_nmos w=2u l=1u
xwindow ib_window ib_window 0 0 sg13_hv_nmos w=2u l=1u
xhold_bias ib_hold ib_hold 0 0 sg13_hv_nmos w=4u l=1u
cgood bias_good 0 20f
xdut vdd 0 ib_buffer ib_steering ib_amp ib_driver ib_window ib_hold bias_good bias

* probe, a copy of xdiode with its drain held at nbias, carries the core current
eprobe probe_top 0 xdut.nbias 0 1
vprobe probe_top probe_drain 0
xprobe probe_drain xdut.nbias 0 0 sg13_hv_nmos w=24u l=2u ng=2
* force source, attached through 1 Ohm once the free operating point is known
vforce force 0 0
rforce force xdut.nbias 1e12

.control
save i(vprobe) v(bias_good) i(vsupply) v(vdd)
op
let nominal = i(vprobe)
let free_supply = -i(vsupply)
alter rforce resistance = 1
dc vforce 0 1.0 1m
let half = v(vdd)[0] / 2
meas dc threshold find i(vprobe) when v(bias_good)=$&half rise=1
let fraction = threshold / op1.nominal * 100
let nominal_ua = op1.nominal * 1e6
let free_supply_ua = op1.free_supply * 1e6
let threshold_ua = threshold * 1e6
echo "supply_ua = $&free_supply_ua"
echo "core_ua = $&nominal_ua"
echo "good_at_ua = $&threshold_ua"
echo "good_at_pct = $&fraction"
.endc
.end
