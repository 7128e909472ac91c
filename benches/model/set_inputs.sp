model block run: current steered into pd in both states against the pd voltage, with the board's set resistors

vdd vdd 0 {vdd}

* bias block, its other outputs into diodes like their blocks' own
xbias vdd 0 ib_buffer ib_steering ib_amp ib_driver ib_window ib_hold bias_good bias
xbuffer_diode ib_buffer ib_buffer 0 0 sg13_hv_nmos w=2u l=1u
xamp_diode ib_amp ib_amp 0 0 sg13_hv_nmos w=2u l=0.6u
xdriver_diode ib_driver ib_driver 0 0 sg13_hv_nmos w=4u l=1u
xwindow_diode ib_window ib_window 0 0 sg13_hv_nmos w=10u l=1u

* set resistors from the 2.5 V reference, as on the test board
vreference reference 0 2.5
rset1 reference set1_sense 2135.9
vset1 set1_sense iset1 0
cset1 iset1 0 2p
rset0 reference set0_sense 23158
vset0 set0_sense iset0 0
cset0 iset0 0 2p

* pd held, its current as a voltage for the noise run
vpd pd 0 dc {0.3 * vdd} ac 1
hpd pd_current 0 vpd 1
vone sel_one_b 0 0
vzero sel_zero_b 0 {vdd}
vtmode tmode 0 0
* window input diode on iwin, 32 units like the window's
xwindow_input iwin iwin 0 0 sg13_hv_nmos w=6.6u l=2u m=32

xinputs vdd 0 ib_steering iset1 iset0 pref mirror1 mirror0 clamp_gate
+ fvf1 fvf1 fvf0 fvf0 reg1 reg1 reg0 reg0 set_inputs
xsteering vdd 0 pref mirror1 mirror0 clamp_gate pd sel_one_b sel_zero_b tmode iwin steering

* wire loads of the top level
cw_pref pref 0 20f
cw_mirror1 mirror1 0 30f
cw_mirror0 mirror0 0 30f
cw_clamp_gate clamp_gate 0 20f
cw_iwin iwin 0 30f
cw_iset1 iset1 0 40f
cw_iset0 iset0 0 40f

.control
set num_threads=1

* '1' selected: sel_one_b low
op
let pins = i(vset1)
let pins0 = i(vset0)
echo "pins = $&pins $&pins0"
let supply_v = v(vdd)
set supply = "$&supply_v"
dc vpd 0.6 1.4 0.05
wrdata set_one_dc.txt i(vpd)
ac lin 1 1meg 1meg
wrdata set_one_ac.txt i(vpd)
noise v(pd_current) vpd dec 20 10k 1g
setplot previous
wrdata set_one_noise.txt onoise_spectrum

* '0' selected
alter vone dc = $supply
alter vzero dc = 0
op
dc vpd 0.6 1.4 0.05
wrdata set_zero_dc.txt i(vpd)
ac lin 1 1meg 1meg
wrdata set_zero_ac.txt i(vpd)
noise v(pd_current) vpd dec 20 10k 1g
setplot previous
wrdata set_zero_noise.txt onoise_spectrum
.endc
.end
