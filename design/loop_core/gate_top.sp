gate_top, gate voltage with loop_amp at its top against the sink's gate voltage at 32 mA

.include spice/loop_amp.spice
.include spice/gate_driver.spice
.include spice/sink.spice
.include benches/models/laser.spice

vamp vdd_amp 0 {vdd}
vdrv vdd_drv 0 {vdd}
vlaser anode 0 {vdd}
iamp vdd_amp ib_amp 10u
idrv vdd_drv ib_drv 10u

* weak laser, so the loop runs to its top and pd sits well above vref
vpd pd 0 {0.3*vdd + 0.4}
xamp vdd_amp 0 ib_amp pd aout loop_amp
xdrv vdd_drv 0 ib_drv aout gate gate_driver
xsink gate ldk 0 0 sink
xlaser anode ldk monitor laser eta=0.03
vmonitor monitor 0 0

* second sink alone for its gate voltage at 32 mA, drain at 1.2 V
vgate_ref gate_ref 0 1.4
vldk_ref ldk_ref 0 1.2
xsink_ref gate_ref ldk_ref 0 0 sink

* estimated wire loads of the top level
cw_aout aout 0 15f
cw_gate gate 0 150f

* the isolbox p-well diode can lure newton into a false point with the diode in breakdown,
* so the gate and the follower bias start near their solution
.nodeset v(aout)={vdd} v(gate)={vdd - 0.9} v(ib_drv)=0.85

.control
set num_threads=1
op
let isink_top = -i(vlaser)
let gate_top = v(gate)
let aout_top = v(aout)
set gate_top = "$&gate_top"
set aout_top = "$&aout_top"
set isink_top = "$&isink_top"
dc vgate_ref 0.8 2.2 1m
let iref = -i(vldk_ref)
meas dc vg_32m find v(gate_ref) when iref=32m
let margin = $gate_top - vg_32m
echo "RESULT aout_top" $aout_top "gate_top" $gate_top "isink_top" $isink_top "vgate_32ma" $&vg_32m "margin" $&margin
.endc
.end
