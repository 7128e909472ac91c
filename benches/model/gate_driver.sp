model block run: gate_driver follower transfer, gain and gate pole, loaded by the sink
.param level=2.0

vdd vdd 0 {vdd}

* bias block, its other outputs into diodes like their blocks' own
xbias vdd 0 ib_buffer ib_steering ib_amp ib_driver ib_window ib_hold bias_good bias
xbuffer_diode ib_buffer ib_buffer 0 0 sg13_hv_nmos w=2u l=1u
xsteering_diode ib_steering ib_steering 0 0 sg13_hv_nmos w=32u l=4u ng=2
xamp_diode ib_amp ib_amp 0 0 sg13_hv_nmos w=2u l=0.6u
xwindow_diode ib_window ib_window 0 0 sg13_hv_nmos w=10u l=1u

vaout aout 0 dc {level} ac 1
vldk ldk 0 1.5
xdriver vdd 0 ib_driver aout gate gate_driver
xsink gate ldk 0 0 sense sink

* wire loads of the top level
cw_gate gate 0 150f
cw_sense sense 0 20f

* the isolbox p-well diode can lure newton into a false point, so gate and the follower bias start near their solution
.nodeset v(gate)={level - 0.8} v(ib_driver)=0.85

.control
set num_threads=1

dc vaout 0.8 3.0 2m
let isink = -i(vldk)
wrdata gate_driver_dc.txt v(gate) isink
set transfer = $curplot

foreach target 4.6m 10m 15m 20m 27m
  setplot $transfer
  meas dc aout_at find v(aout) when isink=$target
  set level = "$&aout_at"
  alterparam level=$level
  reset
  op
  let aout_now = v(aout)
  let gate_now = v(gate)
  let sink_now = -i(vldk)
  echo "op_{$target} = $&aout_now $&gate_now $&sink_now"
  ac dec 20 10k 10g
  wrdata follower_{$target}.txt v(gate)
end
.endc
.end
