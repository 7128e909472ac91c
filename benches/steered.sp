portlase steered: current steered into PD in the '1' and '0' states

.include spice/bias.spice
.include spice/set_inputs.spice

vdd vdd 0 {vdd}

* set currents from the board's 2.5 V reference and resistors (benches/models/board.spice)
vreference reference 0 2.5
rset1 reference set1_sense 2135.9
vset1 set1_sense iset1 0
cset1 iset1 0 2p
rset0 reference set0_sense 23158
vset0 set0_sense iset0 0
cset0 iset0 0 2p

* bias block, its other outputs into the input diodes of their blocks
xbias vdd 0 ib_buffer ib_steering ib_amp ib_driver ib_window ib_hold bias_good bias
xbuffer_diode ib_buffer ib_buffer 0 0 sg13_hv_nmos w=10u l=1u
xamp_diode ib_amp ib_amp 0 0 sg13_hv_nmos w=2u l=0.6u
xdriver_diode ib_driver ib_driver 0 0 sg13_hv_nmos w=2u l=1u
xwindow_bias ib_window ib_window 0 0 sg13_hv_nmos w=2u l=1u

* set-current inputs with their follower loops closed
xinputs vdd 0 ib_steering iset1 iset0 pref mirror1 mirror0 clamp_gate
+ fvf1 fvf1 fvf0 fvf0 reg1 reg1 reg0 reg0 set_inputs
xdut vdd 0 pref mirror1 mirror0 clamp_gate pd sel_one_b sel_zero_b tmode iwin steering

* pd held at the loop's level, with the board's 200 pF and pin
vpd pd_source 0 1.0
rpd pd_source pd 10
cpd pd 0 200p
cpd_pin pd 0 2p

* select lines as data_select drives them: sel_zero_b falls, then sel_one_b rises 2 ns
* later; its nor pair is about 2.7 kOhm high and 0.36 kOhm low at tt
vzero zero_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vone one_source 0 pwl(0 0 1.002u 0 1.003u {vdd})
rzero zero_source sel_zero_b 1k
rone one_source sel_one_b 1k
vtmode tmode_source 0 0
rtmode tmode_source tmode 1k

* the window's iwin diode
xwindow_diode iwin iwin 0 0 sg13_hv_nmos w=6.6u l=2u m=32

* wire loads between the blocks
cw_ib_steering ib_steering 0 40f
cw_pref pref 0 20f
cw_mirror1 mirror1 0 30f
cw_mirror0 mirror0 0 30f
cw_clamp_gate clamp_gate 0 20f
cw_sel_one_b sel_one_b 0 25f
cw_sel_zero_b sel_zero_b 0 25f
cw_tmode tmode 0 40f
cw_iwin iwin 0 30f
cw_pd pd 0 60f
cw_iset1 iset1 0 40f
cw_iset0 iset0 0 40f

.options method=gear reltol=1e-4 rshunt=1e10
.tran 1n 2u

.control
set num_threads=1
save i(vpd) i(vset1) i(vset0)
run
set steered_probe = i(vpd)
set one_from = 0.6u
set one_to = 0.95u
set zero_from = 1.6u
set zero_to = 1.95u
.endc

.include benches/models/steered_ratio.spice
.include benches/models/pins_tran.spice
.end
