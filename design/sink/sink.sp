sink transconductance, gate voltage at 32 mA, drain headroom and gate capacitance

.include spice/sink.spice

vgate gate 0 dc 1.0 ac 1
vldk ldk 0 1.2
xsink gate ldk 0 0 sense sink

.control
set num_threads=1

* gm_eff against current, ldk at its lowest 1.2 V
dc vgate 0.4 2.2 1m
let isink = -i(vldk)
let gm_eff = deriv(isink)
meas dc gm_4m6 find gm_eff when isink=4.6m
meas dc gm_7m7 find gm_eff when isink=7.7m
meas dc gm_14m6 find gm_eff when isink=14.6m
meas dc gm_16m9 find gm_eff when isink=16.9m
meas dc gm_20m find gm_eff when isink=20m
meas dc gm_27m find gm_eff when isink=27m
meas dc vg_32m find v(gate) when isink=32m
meas dc vg_30m find v(gate) when isink=30m
meas dc vg_15m find v(gate) when isink=15m
echo "RESULT gm_eff_ms 4.6mA" $&gm_4m6 "7.7mA" $&gm_7m7 "14.6mA" $&gm_14m6 "16.9mA" $&gm_16m9 "20mA" $&gm_20m "27mA" $&gm_27m
echo "RESULT vgate_32ma" $&vg_32m "vgate_30ma" $&vg_30m
set vg30 = "$&vg_30m"
set vg15 = "$&vg_15m"

* headroom, gate held at its 30 mA value
alter vgate dc=$vg30
op
let vds = @n.xsink.xmain.nsg13_hv_nmos[vds]
let vdsat = @n.xsink.xmain.nsg13_hv_nmos[vdss]
echo "RESULT at_30ma_ldk_1v2 vds" $&vds "vdsat" $&vdsat
dc vldk 0.2 3.0 5m
let isink = -i(vldk)
meas dc v_knee find v(ldk) when isink=29.7m
meas dc i_2v0 find isink at=2.0
echo "RESULT ldk_for_29m7" $&v_knee "i_at_2v0" $&i_2v0

* gate capacitance at 15 mA, ldk at ac ground
alter vgate dc=$vg15
op
let rdeg = v(sense)/(-i(vldk))
echo "RESULT degeneration_ohm" $&rdeg
ac lin 1 1meg 1meg
let cgate = -imag(i(vgate))/(2*pi*1e6)
echo "RESULT cgate_pf" $&cgate
.endc
.end
