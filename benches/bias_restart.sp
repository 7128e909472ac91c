portlase bias_restart: the bias core held off with VDD up, then released
.param release=1u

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
cwire1 ib_buffer 0 40f
cwire2 ib_steering 0 40f
cwire3 ib_amp 0 40f
cwire4 ib_driver 0 40f
cwire5 ib_window 0 40f
cwire7 ib_hold 0 40f
cwire6 bias_good 0 20f

vdd vdd 0 {vdd}
xdut vdd 0 ib_buffer ib_steering ib_amp ib_driver ib_window ib_hold bias_good bias

* the bench holds nbias at ground, which is a state the core can rest in, and opens at release
vforce force 0 pwl(0 1 {release} 1 {release + 10n} 0)
sforce xdut.nbias 0 force 0 force_switch
.model force_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

.options method=gear reltol=1e-4 rshunt=1e10
.tran 5n 6u

.control
save i(vbuffer) i(vsteering) i(vamp) i(vdriver) i(vwindow) i(vhold_bias) v(bias_good) v(force) v(vdd)
run
wrdata bias_restart.txt i(vbuffer) i(vsteering) i(vamp) i(vdriver) i(vwindow) i(vhold_bias) v(bias_good) v(force) v(vdd)
.endc
.end
