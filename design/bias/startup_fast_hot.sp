bias start-up at the fast and hot crossing, vdd 3.0 V and 105 C on the fast corner libraries
.temp 105
.param vdd=3.0
.include spice/bias.spice
.options method=gear reltol=1e-4
.param ramp=5u

vsupply vdd 0 pwl(0 0 {ramp} {vdd})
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
save i(vbuffer) i(vsteering) i(vamp) i(vdriver) i(vwindow) i(vhold_bias) i(vsupply) v(xdut.sensed) v(bias_good) v(vdd)
foreach ramp 5e-6 100e-6 1e-3
  alterparam ramp = $ramp
  reset
  let tstop = $ramp + 20e-6
  let step = $ramp / 2000
  tran $&step $&tstop
  let tend = tstop - 1e-6
  meas tran amp_final find i(vamp) at=$&tend
  meas tran steering_final find i(vsteering) at=$&tend
  meas tran supply_final find i(vsupply) at=$&tend
  meas tran sensed_final find v(xdut.sensed) at=$&tend
  meas tran good_final find v(bias_good) at=$&tend
  let target = 0.9 * amp_final
  meas tran t90 when i(vamp)=$&target rise=1
  meas tran vdd_at_t90 find v(vdd) when i(vamp)=$&target rise=1
  let ramp_us = $ramp*1e6
  let amp_ua = amp_final*1e6
  let steering_ua = steering_final*1e6
  let supply_ua = -supply_final*1e6
  let t90_us = t90*1e6
  echo "ramp $&ramp_us us: outputs $&amp_ua and $&steering_ua uA, supply $&supply_ua uA, sense node $&sensed_final V, bias_good $&good_final V, 90% of the output current at $&t90_us us with vdd $&vdd_at_t90 V"
end
.endc
.end
