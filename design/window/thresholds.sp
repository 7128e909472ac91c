window thresholds, equivalent sink current, test-mode current and gate and pd load
.include spice/window.spice
.include spice/loop_amp.spice

vsupply vdd 0 {vdd}
vlogic vddl 0 {vddl}
vsupply_source vdd_source 0 {vdd}
ibias vdd_source ib 10u
* steering output in test mode, iset1/4 at the tested iset1
iwindow vdd_source iwin 257.5u
vmode tmode 0 {vdd}
vgate gate 0 1.2 ac 1
vengaged engaged 0 0
vpd pd 0 {0.3*vdd} ac 1
xwindow vdd 0 vddl ib iwin tmode gate engaged pd in_window window

* loop amplifier on its own supply for its vref, its input held at 0.3 vdd
vsupply_amp vdd_amp 0 {vdd}
ibias_amp vdd_amp ib_amp 10u
vamp_input amp_pd 0 {0.3*vdd}
xamp vdd_amp 0 ib_amp amp_pd aout loop_amp

* sink of 100 units for the equivalent currents, drain at 1 v
esink_low gate_low 0 xwindow.threshold_low 0 1
xsink_low drain_low gate_low source_low 0 sg13_hv_nmos w={100*replica_w} l={replica_l} ng={100*replica_ng}
xsink_low_degen source_low 0 0 rppd w={replica_rw} l={replica_rl} m=100
vdrain_low drain_low 0 1

.control
set num_threads=1
op
let threshold_low_v = v(xwindow.threshold_low)
let sink_low_ma = -i(vdrain_low)*1e3
let iwin_v = v(iwin)
let feed_low_v = v(xwindow.feed_low)
let threshold_pd_v = v(xwindow.threshold_pd)
let vref_v = v(xamp.vref)
let pd_offset_mv = (threshold_pd_v - vref_v)*1e3
let test_ua = -i(vsupply)*1e6
print threshold_low_v sink_low_ma iwin_v feed_low_v test_ua threshold_pd_v vref_v pd_offset_mv
* junction areas of the out-of-regulation devices, which the kit's subcircuits compute from w and ng
let junction_min_um2 = 1e6
let junction_count = 0
foreach junction @n.xwindow.xpd_bias.nsg13_hv_nmos[as] @n.xwindow.xpd_bias.nsg13_hv_nmos[ad] @n.xwindow.xpd_tail.nsg13_hv_nmos[as] @n.xwindow.xpd_tail.nsg13_hv_nmos[ad] @n.xwindow.xpd_in.nsg13_hv_nmos[as] @n.xwindow.xpd_in.nsg13_hv_nmos[ad] @n.xwindow.xpd_ref.nsg13_hv_nmos[as] @n.xwindow.xpd_ref.nsg13_hv_nmos[ad] @n.xwindow.xpd_stage_load.nsg13_hv_nmos[as] @n.xwindow.xpd_stage_load.nsg13_hv_nmos[ad] @n.xwindow.xpd_bias_park.nsg13_hv_nmos[as] @n.xwindow.xpd_bias_park.nsg13_hv_nmos[ad] @n.xwindow.xpd_stage_park.nsg13_hv_nmos[as] @n.xwindow.xpd_stage_park.nsg13_hv_nmos[ad] @n.xwindow.xand_n4.nsg13_hv_nmos[as] @n.xwindow.xand_n4.nsg13_hv_nmos[ad] @n.xwindow.xpd_switch.nsg13_hv_pmos[as] @n.xwindow.xpd_switch.nsg13_hv_pmos[ad] @n.xwindow.xpd_feed.nsg13_hv_pmos[as] @n.xwindow.xpd_feed.nsg13_hv_pmos[ad] @n.xwindow.xpd_mirror.nsg13_hv_pmos[as] @n.xwindow.xpd_mirror.nsg13_hv_pmos[ad] @n.xwindow.xpd_load.nsg13_hv_pmos[as] @n.xwindow.xpd_load.nsg13_hv_pmos[ad] @n.xwindow.xpd_stage.nsg13_hv_pmos[as] @n.xwindow.xpd_stage.nsg13_hv_pmos[ad] @n.xwindow.xpd_park.nsg13_hv_pmos[as] @n.xwindow.xpd_park.nsg13_hv_pmos[ad] @n.xwindow.xand_p4.nsg13_hv_pmos[as] @n.xwindow.xand_p4.nsg13_hv_pmos[ad]
  let area = 1e12 * $junction
  if area lt junction_min_um2
    let junction_min_um2 = area
  end
  let junction_count = junction_count + 1
end
print junction_min_um2 junction_count

ac lin 1 1meg 1meg
let gate_load_ff = imag(-i(vgate))/(2*pi*1e6)*1e15
let pd_load_ff = imag(-i(vpd))/(2*pi*1e6)*1e15
print gate_load_ff pd_load_ff
.endc
.end
