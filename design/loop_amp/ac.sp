loop_amp gain, poles, offset and range, loaded by gate_driver and sink

.include spice/loop_amp.spice
.include spice/gate_driver.spice
.include spice/sink.spice

* supplies, one per block for the current
vamp vdd_amp 0 {vdd}
vdrv vdd_drv 0 {vdd}
vldk ldk 0 1.5

* bias stand-ins, 10 uA into each ib pin
iamp vdd_amp ib_amp 10u
idrv vdd_drv ib_drv 10u

* pd driven directly, ac 1 for the gain run
vpd pd 0 dc {pd_level} ac 1
.param pd_level=1.0
* current injection at aout for the impedance run
iout 0 aout dc 0 ac 0

xamp vdd_amp 0 ib_amp pd aout loop_amp
xdrv vdd_drv 0 ib_drv aout gate gate_driver
xsink gate ldk 0 0 sense sink

* estimated wire loads of the top level
cw_aout aout 0 15f
cw_gate gate 0 150f

* the isolbox p-well diode can lure newton into a false point with the diode in breakdown,
* so the gate and the follower bias start near their solution
.nodeset v(gate)={pd_level} v(aout)={pd_level + 0.8} v(ib_drv)=0.85

.control
set num_threads=1

* transfer and range
dc vpd 0.4 1.6 1m
let diff = v(pd) - v(xamp.vref)
let isink = -i(vldk)
meas dc aout_min min v(aout)
meas dc aout_max max v(aout)
meas dc pd_mid find v(pd) when isink=15m
meas dc aout_mid find v(aout) when isink=15m
meas dc offset_lo find diff when isink=4.6m
meas dc offset_mid find diff when isink=15m
meas dc offset_hi find diff when isink=27m
echo "RESULT aout_min" $&aout_min "aout_max" $&aout_max "aout_15m" $&aout_mid
echo "RESULT offset_4m6" $&offset_lo "offset_15m" $&offset_mid "offset_27m" $&offset_hi

* small signal at the 15 mA point
set pd_mid = "$&pd_mid"
alterparam pd_level=$pd_mid
reset
op
let drv_check = -i(vdrv) - @n.xdrv.xfollower.nsg13_hv_nmos[ids] - 10u
echo "RESULT unaccounted_driver_current" $&drv_check
echo "RESULT supply_a" $&vamp#branch "vref" $&v(xamp.vref) "fold_ref" $&v(xamp.fold_ref)
ac dec 40 1k 10g
set gainplot = $curplot
let h = v(aout)/(v(pd) - v(xamp.vref))
let hmag = abs(h)
meas ac gain find hmag at=10k
let hcut = gain/sqrt(2)
meas ac f_3db when hmag=hcut fall=1
echo "RESULT gain" $&gain "f_3db" $&f_3db

alter vpd ac=0
alter iout ac=1
ac dec 40 1k 10g
let zmag = abs(v(aout))
meas ac z_lf find zmag at=10k
let zcut = z_lf/sqrt(2)
meas ac f_out when zmag=zcut fall=1
let gm = {$gainplot}.h/v(aout)
let gdeg = 180/pi*cph(gm)
meas ac f_fold when gdeg=-45 fall=1
echo "RESULT r_out" $&z_lf "f_out" $&f_out "f_fold" $&f_fold
.endc
.end
