test_regulation: the production test of an in-range laser, pd against the window's out-of-regulation threshold
.param monitor_gain=0.08

.include spice/portlase.spice
.include build/rtl/sequencer_model.spice
.include benches/models/laser.spice
.include benches/models/board.spice
.include benches/models/chip.spice

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vanode anode 0 {vdd}
xlaser anode ldk pd laser eta={monitor_gain}
vdata din_source 0 0

* TEST rises at 0.5 us, tester clock from 50 ohm with 2 ns edges
vtest test_source 0 pwl(0 0 0.5u 0 0.502u {vddl})
vtclk tclk_source 0 pulse(0 {vddl} 0.05u 2n 2n 48n 100n)

.options method=gear reltol=1e-4 rshunt=1e10
.tran 1n 10u

.control
save v(vdd) v(vddl) v(pd) v(done) v(pass) v(xchip.xcore.tmode) v(xchip.xcore.tdata_l) v(xchip.xcore.xwindow.threshold_pd) v(xchip.xcore.xwindow.regulated) i(vset1) i(vset0)
run

let half = v(vddl)[0] / 2
let supply_half = v(vdd)[0] / 2
meas tran tmode_rise when v(xchip.xcore.tmode)=$&supply_half rise=1
meas tran regulated_rise when v(xchip.xcore.xwindow.regulated)=$&supply_half rise=1
meas tran tdata_fall when v(xchip.xcore.tdata_l)=$&half fall=1
meas tran done_rise when v(done)=$&half rise=1
let margin = v(xchip.xcore.xwindow.threshold_pd) - v(pd)
let outside = v(xchip.xcore.xwindow.regulated) lt supply_half
meas tran margin_one min margin from=$&regulated_rise to=$&tdata_fall
meas tran margin_zero min margin from=$&tdata_fall to=$&done_rise
* from 1 ns after the first rise, because the integral would count the crossing's own sample
let settled = regulated_rise + 1n
meas tran outside_time integ outside from=$&settled to=$&done_rise
meas tran pass_end find v(pass) at=10u
let regulated_ns = (regulated_rise - tmode_rise) * 1e9
let margin_one_mv = margin_one * 1e3
let margin_zero_mv = margin_zero * 1e3
let outside_ns = outside_time * 1e9
let pass = pass_end gt half
echo "regulated_ns = $&regulated_ns"
echo "margin_one_mv = $&margin_one_mv"
echo "margin_zero_mv = $&margin_zero_mv"
echo "outside_ns = $&outside_ns"
echo "pass = $&pass"
.endc

.include benches/models/pins_tran.spice
.end
