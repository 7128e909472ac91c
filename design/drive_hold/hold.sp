drive_hold alone: supply and ISET1 thresholds, the pd clamp while held, and the release after bias_good rises
.include spice/drive_hold.spice
.options method=gear reltol=1e-4 rshunt=1e10

vsupply vdd 0 {vdd}
* 10 uA from the bias block
iib vdd ib 10u
* low in the operating point and the sweeps, high from 1 us in the transient
vgood bias_good 0 dc 0 pwl(0 0 1u 0 1.01u {vdd})

* xpin1 of set_inputs as a diode at the pin current, which stands in for its follower loop
vpin_source pin_source 0 {vdd}
ipin pin_source pin_gate1 1.03m
xpin pin_gate1 pin_gate1 0 0 sg13_hv_nmos w=850u l=2u ng=34

* loop amplifier load on aout, about Iset1 and R2 on pd; a resistor feeds pd, so it stays
* below vdd once the clamp lets go
xload vdd aout 0 rppd w=2u l=34u
vpd_source vdd pd_source 0
rset pd_source pd 2.38k
cpd pd 0 200p
rr2 pd 0 100k
xdut vdd 0 ib bias_good pin_gate1 aout pd drive_hold

.control
save v(pd) v(aout) v(bias_good) v(vdd) v(pin_gate1) i(vsupply) i(vpd_source) i(vpin_source) v(xdut.clamp) v(xdut.clamp_base) v(xdut.hold) v(xdut.late) v(xdut.supply_low) v(xdut.iset_low)

* held, bias_good low
op
let clamp_offset_mv = (v(pd) - v(xdut.clamp_base)) * 1e3
let base_pct = v(xdut.clamp_base) / v(vdd) * 100
let held_aout = v(aout)
let corner_vdd = v(vdd)
echo "held_aout_v = $&held_aout"
echo "clamp_base_pct = $&base_pct"
echo "clamp_offset_mv = $&clamp_offset_mv"

* release
tran 10n 40u
let half = v(vdd)[0] / 2
meas tran hold_fall when v(xdut.hold)=$&half fall=1
let low_level = v(xdut.clamp_base)[0] + 0.05
let high_level = v(xdut.clamp_base)[0] + 0.15
meas tran ramp_from when v(xdut.clamp)=$&low_level rise=1
meas tran ramp_to when v(xdut.clamp)=$&high_level rise=1
meas tran done_rise when v(xdut.late)=$&half rise=1
meas tran supply_after find i(vsupply) at=39u
meas tran pd_feed find i(vpd_source) at=39u
let delay_us = (hold_fall - 1u) * 1e6
let ramp_v_per_us = 0.1 / (ramp_to - ramp_from) * 1e-6
let done_us = (done_rise - 1u) * 1e6
* the block's own current, with the 10 uA of ib and without the feed of pd
let supply_ua = -(supply_after + pd_feed) * 1e6
echo "delay_us = $&delay_us"
echo "ramp_v_per_us = $&ramp_v_per_us"
echo "done_us = $&done_us"
echo "supply_after_ua = $&supply_ua"

* supply threshold, vdd swept up
dc vsupply 0 3.6 5m
meas dc supply_good find v(vdd) when v(xdut.supply_low)=0.5 fall=last
echo "supply_good_v = $&supply_good"

* ISET1 threshold, the pin current swept up at the corner's vdd
alter vsupply dc = $&op1.corner_vdd
dc ipin 0 1.2m 1u
let iset_half = v(vdd)[0] / 2
meas dc iset_good find i(vpin_source) when v(xdut.iset_low)=$&iset_half fall=1
let iset_good_pct = -iset_good / 1.03m * 100
echo "iset_good_pct = $&iset_good_pct"
.endc
.end
