ceiling threshold against the drive limit's I_max, by a dc sweep of the follower input, laser forward voltage 1.4 to 2.0 V
.include spice/gate_driver.spice
.include spice/sink.spice
.include spice/drive_limit.spice
.include spice/ceiling.spice

vsupply vdd 0 {vdd}

* bias as gate_driver's diode takes it from the bias block
vbias_source bias_source 0 {vdd}
iib bias_source ib 10u

* xpin1 of set_inputs at its tested current, its drain held at vdd/11 like the pin
vpin_source pin_source 0 {vdd}
ipin pin_source pin 1.0325m
epin pin_gate1 0 pin pin_target 100
vpin_target pin_target 0 {vdd/11}
xpin pin pin_gate1 0 0 sg13_hv_nmos w=850u l=2u ng=34

* follower and sink, the follower input swept and ldk held at the laser's forward voltage under vdd
vdrive drive 0 2.2
vldk vdd ldk 1.6
xdriver vdd 0 ib drive gate gate_driver
xsink gate ldk 0 0 sense sink

* both outputs held at the follower input's level while limiting, so their currents can be read
vlimit_aout limit_aout 0 2.2
vceiling_aout ceiling_aout 0 2.2
vpd pd 0 1.0
xlimit vdd 0 0 ib sense pin_gate1 pin limit_aout pd engaged vref drive_limit
xceiling vdd 0 0 ib vref sense drive ceiling_aout pd ldk ceiling

.nodeset v(gate)=1.4 v(drive)=2.2
.options method=gear reltol=1e-4 rshunt=1e10

.control
set num_threads=1
foreach forward 1.4 1.6 1.8 2.0
  alter vldk dc = $forward
  dc vdrive 1.9 2.6 1m
  let isink = i(vldk)
  let limit_ua = -i(vlimit_aout) * 1e6
  let ceiling_ua = -i(vceiling_aout) * 1e6
  meas dc limit_10u find isink when limit_ua=10
  meas dc ceiling_1u find isink when ceiling_ua=1
  meas dc ceiling_100u find isink when ceiling_ua=100
  meas dc ceiling_at_limit find ceiling_ua when limit_ua=10
  let limit_ma = limit_10u * 1e3
  let ceiling_1u_ma = ceiling_1u * 1e3
  let ceiling_100u_ma = ceiling_100u * 1e3
  echo "RESULT forward $forward V sink_ma limit_10u $&limit_ma ceiling_1u $&ceiling_1u_ma ceiling_100u $&ceiling_100u_ma ceiling_ua_at_limit $&ceiling_at_limit"
end
.endc
.end
