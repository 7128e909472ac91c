drive_limit supply current and pull-down currents by operating point, sink held at 26.9 mA and at 10 mA
.include spice/drive_limit.spice
.include spice/sink.spice

vsupply vdd 0 {vdd}

* bias as gate_driver's diode takes it from the bias block
vbias_source bias_source 0 {vdd}
iib bias_source ib 10u
xib_diode ib ib 0 0 sg13_hv_nmos w=4u l=1u

* xpin1 of set_inputs at its tested current, its drain held at vdd/11 like the pin
vpin_source pin_source 0 {vdd}
ipin pin_source pin 1.0325m
epin pin_gate1 0 pin pin_target 100
vpin_target pin_target 0 {vdd/11}
xpin pin pin_gate1 0 0 sg13_hv_nmos w=850u l=2u ng=34

* sink as a diode, its drain current forced
isink sink_source ldk 26.9m
vsink_source sink_source 0 {vdd}
xsink ldk ldk 0 0 sense sink

* loop amplifier output and pd held at their levels while limiting
vaout aout 0 2.1
vpd pd 0 1.0
xlimit vdd 0 0 ib sense pin_gate1 pin aout pd engaged drive_limit
cengaged engaged 0 20f

.options method=gear reltol=1e-4 rshunt=1e10

.control
set num_threads=1
op
let supply_ua = -i(vsupply) * 1e6
let pull_ua = -i(vaout) * 1e6
let pd_sink_ua = -i(vpd) * 1e6
let sense_mv = v(sense) * 1e3
let vref_mv = v(xlimit.vref) * 1e3
echo "held_26m9_supply_ua = $&supply_ua"
echo "held_26m9_pull_ua = $&pull_ua"
echo "held_26m9_pd_sink_ua = $&pd_sink_ua"
echo "held_26m9_sense_mv = $&sense_mv"
echo "vref_mv = $&vref_mv"
alter isink dc = 10m
op
let supply_ua = -i(vsupply) * 1e6
let pull_ua = -i(vaout) * 1e6
let pd_sink_ua = -i(vpd) * 1e6
echo "held_10m_supply_ua = $&supply_ua"
echo "held_10m_pull_ua = $&pull_ua"
echo "held_10m_pd_sink_ua = $&pd_sink_ua"
.endc
.end
