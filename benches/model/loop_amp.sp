model block run: loop_amp transfer, gain, poles, pd capacitance and noise, loaded by gate_driver, sink and drive_limit
.param pd_level=1.0

vdd vdd 0 {vdd}

* bias block, its other outputs into diodes like their blocks' own
xbias vdd 0 ib_buffer ib_steering ib_amp ib_driver ib_window ib_hold bias_good bias
xbuffer_diode ib_buffer ib_buffer 0 0 sg13_hv_nmos w=2u l=1u
xsteering_diode ib_steering ib_steering 0 0 sg13_hv_nmos w=32u l=4u ng=2
xwindow_diode ib_window ib_window 0 0 sg13_hv_nmos w=10u l=1u

* pd driven, ac 1 for the gain run, its current as a voltage for the noise of r2
vpd pd 0 dc {pd_level} ac 1
hpd pd_current 0 vpd 1
* current into aout for the impedance run
iout 0 aout dc 0 ac 0
vldk ldk 0 1.5
hdrive drive_current 0 vldk 1

xamp vdd 0 ib_amp pd aout loop_amp
xdriver vdd 0 ib_driver aout gate gate_driver
xsink gate ldk 0 0 sense sink

* drive limit as the load it is on aout, pd and sense, its reference from a copy of the
* iset1 pin device with its drain held at vdd/11 like the pin; the copy runs at 1.4 mA, which
* puts I_max near 38 mA so that the limit stays off over the whole transfer
vpin_source pin_source 0 {vdd}
ipin pin_source pin 1.4m
epin pin_gate1 0 pin pin_target 100
vpin_target pin_target 0 {vdd/11}
xpin pin pin_gate1 0 0 sg13_hv_nmos w=850u l=2u ng=34
xlimit vdd 0 0 ib_driver sense pin_gate1 pin aout pd engaged drive_limit
cengaged engaged 0 20f

* wire loads of the top level
cw_aout aout 0 15f
cw_gate gate 0 150f
cw_sense sense 0 20f

* the isolbox p-well diode can lure newton into a false point, so gate and the follower bias start near their solution
.nodeset v(gate)={pd_level} v(aout)={pd_level + 0.8} v(ib_driver)=0.85

.control
set num_threads=1

dc vpd 0.5 1.5 0.5m
let vin = v(pd) - v(xamp.vref)
let isink = -i(vldk)
wrdata loop_amp_dc.txt vin v(aout) v(gate) isink i(vpd)
set transfer = $curplot

foreach target 4.6m 10m 15m 20m 27m
  setplot $transfer
  meas dc pd_at find v(pd) when isink=$target
  set level = "$&pd_at"
  alterparam pd_level=$level
  reset
  op
  let vref_now = v(xamp.vref)
  let aout_now = v(aout)
  let gate_now = v(gate)
  let sink_now = -i(vldk)
  echo "op_{$target} = $&vref_now $&aout_now $&gate_now $&sink_now"
  ac dec 20 10k 10g
  wrdata gain_{$target}.txt v(aout) v(pd) v(xamp.vref) i(vpd)
  alter vpd ac=0
  alter iout ac=1
  ac dec 20 10k 10g
  wrdata impedance_{$target}.txt v(aout)
  alter iout ac=0
  alter vpd ac=1
  noise v(drive_current) vpd dec 20 10k 1g
  setplot previous
  wrdata noise_{$target}.txt inoise_spectrum
  noise v(pd_current) vpd dec 20 10k 1g
  setplot previous
  wrdata pd_noise_{$target}.txt onoise_spectrum
end
.endc
.end
