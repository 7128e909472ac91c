loop_core transient, a '1' to '0' step and back with 100 ns bits, biased by the bias block

.include spice/loop_amp.spice
.include spice/gate_driver.spice
.include spice/sink.spice
.include spice/bias.spice
.include benches/models/laser.spice

.param eta=0.08

vamp vdd_amp 0 {vdd}
vdrv vdd_drv 0 {vdd}
vlaser anode 0 {vdd}

* bias block, its other outputs into diodes like their consumers'
vbias vdd_bias 0 {vdd}
xbias vdd_bias 0 ib_buffer ib_steering ib_amp ib_drv ib_window ib_hold bias_good bias
xload_buffer ib_buffer ib_buffer 0 0 sg13_hv_nmos w=2u l=1u
xload_steering ib_steering ib_steering 0 0 sg13_hv_nmos w=2u l=1u
xload_window ib_window ib_window 0 0 sg13_hv_nmos w=2u l=1u
.nodeset v(xbias.nbias)=0.8 v(xbias.pbias)={vdd - 1}

* steering stand-in, '1' until 200 ns, three '0' bits, then '1', 2 ns edges
iset 0 pd pwl(0 1.03m 200n 1.03m 202n 95u 500n 95u 502n 1.03m)
cpd pd 0 202p
vmon pd monitor 0

xamp vdd_amp 0 ib_amp pd aout loop_amp
xdrv vdd_drv 0 ib_drv aout gate gate_driver
xsink gate ldk 0 0 sink
xlaser anode ldk monitor laser eta={eta}

* estimated wire loads of the top level
cw_pd pd 0 60f
cw_aout aout 0 15f
cw_gate gate 0 150f
cw_ldk ldk 0 200f

* compliance of the steering source and forward bias of the photodiode, missing from the ideal sources
dclamp_high pd vdd_amp clamp
dclamp_low 0 pd clamp
.model clamp d is=1e-15

* the isolbox p-well diode can lure newton into a false point with the diode in breakdown,
* so the gate and the follower bias start near their solution
.nodeset v(pd)={0.3*vdd} v(aout)=2.0 v(gate)=1.2 v(ib_drv)=0.85

.options method=gear reltol=1e-4

.control
set num_threads=1
save i(vmon) i(vlaser) v(gate) v(aout) v(pd) i(vamp) i(vdrv)
foreach etav 0.08 0.16
  alterparam eta=$etav
  reset
  tran 0.1n 800n 0 0.2n
  let imon = i(vmon)
  meas tran i0_first find imon at=280n
  meas tran i0_last find imon at=480n
  meas tran i1_first find imon at=580n
  meas tran i1_last find imon at=780n
  meas tran i_low min imon from=200n to=500n
  meas tran i1_before find imon at=180n
  let err0 = 100*(i0_first - 95u)/95u
  let err0_last = 100*(i0_last - 95u)/95u
  let err1 = 100*(i1_first - 1.03m)/1.03m
  let err1_last = 100*(i1_last - 1.03m)/1.03m
  let err1_start = 100*(i1_before - 1.03m)/1.03m
  let under = 100*(95u - i_low)/(1.03m - 95u)
  meas tran amp_avg avg i(vamp) from=0 to=800n
  meas tran drv_avg avg i(vdrv) from=0 to=800n
  meas tran gate_min min v(gate) from=0 to=800n
  meas tran gate_max max v(gate) from=0 to=800n
  echo "RESULT track eta $etav err0_pct" $&err0 "err0_last" $&err0_last "err1_pct" $&err1 "err1_last" $&err1_last "err1_start" $&err1_start "lowest_ua" $&i_low "undershoot_pct" $&under
  echo "RESULT supply eta $etav loop_amp" $&amp_avg "gate_driver" $&drv_avg "gate_min" $&gate_min "gate_max" $&gate_max
end
.endc
.end
