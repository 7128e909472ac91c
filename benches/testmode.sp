portlase testmode: production test through the sequencer, 10 MHz tester clock
.param monitor_gain=0.08 laser_extra_v=0 cathode_open=0

.include spice/portlase.spice
.include build/rtl/sequencer_model.spice
.include benches/models/laser.spice
.include benches/models/board.spice
.include benches/models/chip.spice

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vanode anode 0 {vdd}
* forward voltage beyond the bench laser's, zero unless a row asks for more
vextra anode laser_anode {laser_extra_v}
xlaser laser_anode cathode pd laser eta={monitor_gain}
* cathode bonded to LDK (50 mOhm), or left open with 1 GOhm of leakage to ground
rbond cathode ldk {cathode_open > 0.5 ? 1e12 : 0.05}
rleak cathode 0 1g
vdata din_source 0 0

* TEST rises at 0.5 us, tester clock from 50 ohm with 2 ns edges
vtest test_source 0 pwl(0 0 0.5u 0 0.502u {vddl})
vtclk tclk_source 0 pulse(0 {vddl} 0.05u 2n 2n 48n 100n)

* the run ends 2 us after DONE, so a sequence longer than 9.5 us prints no done_us and fails test_time
* drive_hold released, as after power-up, as the operating point's first guess; without it gmin and
* source stepping failed in some runs and ngspice's transient fallback stopped with the clamp level half-way up,
* and finer gmin steps (gminfactor 3) let every case but one finish by gmin stepping (the fallback of the
* high forward voltage laser at ss_hot finishes, and that laser's PD sits near VDD in any case)
.nodeset v(xchip.xcore.xhold.clamp)={vdd} v(xchip.xcore.xhold.late)={vdd} v(xchip.xcore.xhold.active)=0 v(xchip.xcore.xhold.delay)={vdd} v(xchip.xcore.xhold.hold)=0
.options method=gear reltol=1e-4 rshunt=1e10 gminfactor=3
.tran 1n 10u

.control
save v(test) v(pass) v(done) v(vddl) i(vset1) i(vset0)
run

meas tran logic_supply find v(vddl) at=10u
let half = logic_supply / 2
meas tran test_rise when v(test)=$&half rise=1
let done_rise = -1
meas tran done_rise when v(done)=$&half rise=1
meas tran pass_end find v(pass) at=10u
meas tran done_end find v(done) at=10u
let done_high = done_end gt half
let pass = done_high and (pass_end gt half)
let fail = done_high and (pass_end lt half)
echo "pass = $&pass"
echo "fail = $&fail"
if done_rise gt 0
  let done_us = (done_rise - test_rise) * 1e6
  echo "done_us = $&done_us"
else
  echo "note: DONE never rose within the run"
end
.endc

.include benches/models/pins_tran.spice
.end
