portlase limit: I_max with a weak laser, then the pull-down current with the sink held at the worst in-range '1'
.param monitor_gain=0.03

.include spice/portlase.spice
.include build/rtl/sequencer_model.spice
.include benches/models/laser.spice
.include benches/models/board.spice

* the limit's outputs opened through probes, every loop closed
xchip vdd 0 0 vddl din iset1 iset0 pd ldk test tclk pass done
+ aout aout fvf1 fvf1 fvf0 fvf0 reg1 reg1 reg0 reg0 limit_aout limit_pd portlase_core
vprobe_aout aout limit_aout 0
vprobe_pd pd limit_pd 0

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vanode anode 0 {vdd}
xlaser anode ldk pd laser eta={monitor_gain}
vdin din_source 0 {vdd}
vtest test_source 0 0
vtclk tclk_source 0 0

* the weak laser alone drives the sink to the limit until 2 us; then the monitor current is
* topped up to 1.03 mA times (1 + servo) drive/26.9 mA, so the loop holds the sink near
* 26.9 mA times I(ISET1)/1.03 mA, which is what the worst in-range '1' needs at the corner's pin current
vhold hold 0 pwl(0 0 2u 0 2.05u 1)
bhold pd 0 i = v(hold) * (1.03m * (1 + v(servo)) * i(v.xlaser.vdrive) / 26.9m - i(v.xlaser.vmonitor))

* from 2.2 us a servo integrates the drive's error with a 200 ns time constant, so a mirror
* error of a mismatch sample does not move the held current off its target; its capacitor is
* 1 pF, because a 1 F one stalled the time step at ff_hot
vservo_on servo_on 0 pwl(0 0 2.15u 0 2.2u 1)
bservo 0 servo i = v(servo_on) * (i(v.xlaser.vdrive) * 1.03m / (26.9m * i(vset1)) - 1) * 1p / 200n
cservo servo 0 1p

* the isolbox p-well diode can lure newton into a false point, so the follower starts near its solution
.nodeset v(xchip.gate)=1.4 v(aout)=2.2 v(xchip.ib_driver)=0.85

* drive_hold released, as after power-up, as the operating point's first guess, and finer gmin steps
* (gminfactor 3); without them mismatch sample 27 fell to ngspice's transient fallback, which left the
* clamp level half-way up, and the run crept on to the time-out. Sample 28 still fails its operating
* point with them, and every set of hints and gmin factors tried left one sample without one
.nodeset v(xchip.xhold.clamp)={vdd} v(xchip.xhold.late)={vdd} v(xchip.xhold.active)=0 v(xchip.xhold.delay)={vdd} v(xchip.xhold.hold)=0
.options method=gear reltol=1e-4 rshunt=1e10 gminfactor=3
.tran 0.5n 4u

.control
save i(v.xlaser.vmonitor) i(vset1) i(vset0) i(v.xlaser.vdrive) i(vprobe_aout) i(vprobe_pd)
run
wrdata limit.txt i(v.xlaser.vmonitor) i(vset1) i(vset0) i(v.xlaser.vdrive) i(vprobe_aout) i(vprobe_pd)
.endc

.include benches/models/pins_tran.spice
.end
