gate_driver follower gain, gate pole and current, loaded by the sink

.include spice/gate_driver.spice
.include spice/sink.spice

vdrv vdd_drv 0 {vdd}
vldk ldk 0 1.5
idrv vdd_drv ib_drv 10u
vaout aout 0 dc {level} ac 1
.param level=2.0

xdrv vdd_drv 0 ib_drv aout gate gate_driver
xsink gate ldk 0 0 sense sink

* estimated wire load of the top level
cw_gate gate 0 150f

* the isolbox p-well diode can lure newton into a false point with the diode in breakdown,
* so the gate and the follower bias start near their solution
.nodeset v(gate)={level - 0.8} v(ib_drv)=0.85

.control
set num_threads=1
dc vaout 1.0 3.0 1m
let isink = -i(vldk)
meas dc a_4m6 find v(aout) when isink=4.6m
meas dc a_15m find v(aout) when isink=15m
meas dc a_27m find v(aout) when isink=27m
set a1 = "$&a_4m6"
set a2 = "$&a_15m"
set a3 = "$&a_27m"
foreach level $a1 $a2 $a3
  alterparam level=$level
  reset
  op
  let supply = -i(vdrv)
  let gm = @n.xdrv.xfollower.nsg13_hv_nmos[gm]
  let vgs = v(aout) - v(gate)
  let vov = vgs - @n.xdrv.xfollower.nsg13_hv_nmos[vth]
  let ifollow = @n.xdrv.xfollower.nsg13_hv_nmos[ids]
  let isink = -i(vldk)
  let check = supply - ifollow - 10u
  echo "RESULT op isink" $&isink "aout" $level "gate" $&v(gate) "unaccounted" $&check "i_follower" $&ifollow "supply" $&supply "gm" $&gm "vgs" $&vgs "vov" $&vov
  ac dec 40 1k 10g
  let asf = abs(v(gate))
  meas ac asf_lf find asf at=10k
  let cut = asf_lf/sqrt(2)
  meas ac f_gate when asf=cut fall=1
  let ph = 180/pi*cph(v(gate))
  meas ac ph_50m find ph at=50meg
  echo "RESULT ac asf" $&asf_lf "gate_pole" $&f_gate "phase_50mhz" $&ph_50m
end
.endc
.end
