loop_core loop gain by double injection at the follower input, biased by the bias block

.include spice/loop_amp.spice
.include spice/gate_driver.spice
.include spice/sink.spice
.include spice/bias.spice
.include benches/models/laser.spice

.param eta=0.08 iset=1.03m gate_guess=1.1

* supplies, laser anode on its own supply
vamp vdd_amp 0 {vdd}
vdrv vdd_drv 0 {vdd}
vlaser anode 0 {vdd}

* bias block, its other outputs into diodes like their consumers'
vbias vdd_bias 0 {vdd}
xbias vdd_bias 0 ib_buffer ib_steering ib_amp ib_drv ib_window ib_hold bias_good bias
xload_buffer ib_buffer ib_buffer 0 0 sg13_hv_nmos w=2u l=1u
xload_steering ib_steering ib_steering 0 0 sg13_hv_nmos w=2u l=1u
xload_window ib_window ib_window 0 0 sg13_hv_nmos w=2u l=1u
.nodeset v(xbias.nbias)=0.8 v(xbias.pbias)={vdd - 1}

* steering stand-in, set current into pd
iset 0 pd {iset}
* external photodiode capacitance and pin
cpd pd 0 202p
vmon pd monitor 0

xamp vdd_amp 0 ib_amp pd amp_out loop_amp
* voltage injection between loop_amp and the follower, current injection on the amplifier side
vinj drv_in amp_out dc 0 ac 1
iinj 0 amp_out dc 0 ac 0
xdrv vdd_drv 0 ib_drv drv_in gate gate_driver
xsink gate ldk 0 0 sink
xlaser anode ldk monitor laser eta={eta}

* estimated wire loads of the top level
cw_pd pd 0 60f
cw_amp_out amp_out 0 15f
cw_gate gate 0 150f
cw_ldk ldk 0 200f

* compliance of the steering source and forward bias of the photodiode, missing from the ideal sources
dclamp_high pd vdd_amp clamp
dclamp_low 0 pd clamp
.model clamp d is=1e-15

* the isolbox p-well diode can lure newton into a false point with the diode in breakdown,
* so the gate and the follower bias start near their solution
.nodeset v(pd)={0.3*vdd} v(amp_out)={gate_guess + 0.8} v(drv_in)={gate_guess + 0.8} v(gate)={gate_guess} v(ib_drv)=0.85

.control
set num_threads=1
foreach etav 0.08 0.16
  foreach isetv 1.03m 95u
    alterparam eta=$etav
    alterparam iset=$isetv
    reset
    alter vinj ac=1
    alter iinj ac=0
    op
    let ilaser = -i(vlaser)
    let vgate = v(gate)
    let vaout = v(amp_out)
    let imon = i(vmon)
    let drv_check = -i(vdrv) - @n.xdrv.xfollower.nsg13_hv_nmos[ids] - 10u
    echo "RESULT op eta $etav iset $isetv ilaser" $&ilaser "gate" $&vgate "aout" $&vaout "imon" $&imon "unaccounted_driver_current" $&drv_check
    ac dec 40 10 10g
    set vplot = $curplot
    let tv = -v(amp_out)/v(drv_in)
    let amp_gain = v(amp_out)/(v(pd) - v(xamp.vref))
    let asf = v(gate)/v(drv_in)
    let gm_eff = -i(vlaser)/v(gate)
    let product = abs(amp_gain*asf*gm_eff)
    meas ac a_lf find product at=100k
    meas ac amp_lf find amp_gain at=100k
    meas ac asf_lf find asf at=100k
    meas ac gm_lf find gm_eff at=100k
    echo "RESULT budget eta $etav iset $isetv product_s" $&a_lf "a" $&amp_lf "asf" $&asf_lf "gm_eff" $&gm_lf
    alter vinj ac=0
    alter iinj ac=1
    ac dec 40 10 10g
    let ifwd = -i(vinj)
    let ti = (1 - ifwd)/ifwd
    let tv = {$vplot}.tv
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tmag = db(t)
    let tph = 180/pi*cph(t)
    meas ac t_lf_db find tmag at=10
    let t_re = real(t)
    meas ac t_lf_re find t_re at=10
    meas ac f_c when tmag=0 fall=1
    meas ac ph_c find tph when tmag=0 fall=1
    meas ac f_180 when tph=-180 fall=1
    meas ac gm_db find tmag when tph=-180 fall=1
    let pm = 180 + ph_c
    let gmargin = -gm_db
    let sign = t_lf_re/abs(t_lf_re)
    echo "RESULT loop eta $etav iset $isetv pm" $&pm "fc" $&f_c "gain_margin_db" $&gmargin "lf_db" $&t_lf_db "lf_sign" $&sign
  end
end
.endc
.end
