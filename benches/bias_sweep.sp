portlase bias_sweep: VDD swept up from 0 V and back down from 3.6 V through the bias block

* consumer diodes, with zero-volt sources to read the currents
vbuffer ib_buffer buffer_diode 0
xbuffer buffer_diode buffer_diode 0 0 sg13_hv_nmos w=2u l=1u
vsteering ib_steering steering_diode 0
xsteering steering_diode steering_diode 0 0 sg13_hv_nmos w=32u l=4u ng=2
vamp ib_amp amp_diode 0
xamp amp_diode amp_diode 0 0 sg13_hv_nmos w=2u l=0.6u
vdriver ib_driver driver_diode 0
xdriver driver_diode driver_diode 0 0 sg13_hv_nmos w=2u l=1u
vwindow ib_window window_diode 0
xwindow window_diode window_diode 0 0 sg13_hv_nmos w=2u l=1u
vhold_bias ib_hold hold_diode 0
xhold_bias hold_diode hold_diode 0 0 sg13_hv_nmos w=4u l=1u

vsupply vdd 0 0
xdut vdd 0 ib_buffer ib_steering ib_amp ib_driver ib_window ib_hold bias_good bias
* the corner's supply, read by the figures at that level
vcorner corner 0 {vdd}
rcorner corner 0 1meg

.options method=gear reltol=1e-4 rshunt=1e10

.control
save i(vbuffer) i(vsteering) i(vamp) i(vdriver) i(vwindow) i(vhold_bias) v(bias_good) v(corner)
dc vsupply 0 3.6 10m
wrdata bias_sweep_up.txt i(vbuffer) i(vsteering) i(vamp) i(vdriver) i(vwindow) i(vhold_bias) v(bias_good) v(corner)
dc vsupply 3.6 0 -10m
wrdata bias_sweep_down.txt i(vbuffer) i(vsteering) i(vamp) i(vdriver) i(vwindow) i(vhold_bias) v(bias_good) v(corner)
.endc
.end
