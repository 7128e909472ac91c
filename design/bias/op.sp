bias output currents after a 5 us supply ramp, each output into a consumer diode
.include spice/bias.spice
.options method=gear reltol=1e-4

vsupply vdd 0 pwl(0 0 5u {vdd})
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

xdut vdd 0 ib_buffer ib_steering ib_amp ib_driver ib_window ib_hold bias_good bias

.control
save i(vbuffer) i(vsteering) i(vamp) i(vdriver) i(vwindow) i(vhold_bias) i(vsupply) v(xdut.sensed) v(bias_good) v(ib_amp) v(ib_steering)
tran 10n 40u
meas tran buffer find i(vbuffer) at=39u
meas tran steering find i(vsteering) at=39u
meas tran amp find i(vamp) at=39u
meas tran driver find i(vdriver) at=39u
meas tran window find i(vwindow) at=39u
meas tran hold find i(vhold_bias) at=39u
meas tran supply find i(vsupply) at=39u
meas tran sensed find v(xdut.sensed) at=39u
meas tran good find v(bias_good) at=39u
meas tran amp_pin find v(ib_amp) at=39u
meas tran steering_pin find v(ib_steering) at=39u
let outputs_ua = vector(6)
let outputs_ua[0] = buffer*1e6
let outputs_ua[1] = steering*1e6
let outputs_ua[2] = amp*1e6
let outputs_ua[3] = driver*1e6
let outputs_ua[4] = window*1e6
let outputs_ua[5] = hold*1e6
let supply_ua = -supply*1e6
let spread = (vecmax(outputs_ua)-vecmin(outputs_ua))/mean(outputs_ua)*100
echo "outputs $&outputs_ua uA, spread $&spread %"
echo "supply $&supply_ua uA, sense node $&sensed V, bias_good $&good V, amp pin $&amp_pin V, steering pin $&steering_pin V"
.endc
.end
