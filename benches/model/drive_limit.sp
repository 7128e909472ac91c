model block run: drive limit pull-down and pd copy against the sink current, with the board's set resistors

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

* steering in the '1' state into pd held at 0.3 vdd
vpd pd 0 {0.3 * vdd}
vone sel_one_b 0 0
vzero sel_zero_b 0 {vdd}
vtmode tmode 0 0
xwindow_input iwin iwin 0 0 sg13_hv_nmos w=6.6u l=2u m=32
xinputs vdd 0 ib_steering iset1 iset0 pref mirror1 mirror0 clamp_gate
+ fvf1 pin_gate1 fvf0 pin_gate0 reg1 pass_gate1 reg0 pass_gate0 set_inputs
xsteering vdd 0 pref mirror1 mirror0 clamp_gate pd sel_one_b sel_zero_b tmode iwin steering
* follower loops closed as in portlase
vjoin1 fvf1 pin_gate1 0
vjoin0 fvf0 pin_gate0 0
vjoin2 reg1 pass_gate1 0
vjoin3 reg0 pass_gate0 0

* sink as a diode with its current forced, aout held where it sits near the limit,
* and the limit's pd copy on a source of its own at the pd level
isink sink_source ldk 20m
vsink_source sink_source 0 {vdd}
xsink ldk ldk 0 0 sense sink
vaout aout 0 2.1
vcopy copy 0 {0.3 * vdd}
xlimit vdd 0 0 ib_driver sense pin_gate1 iset1 aout copy engaged drive_limit
cengaged engaged 0 20f

* wire loads of the top level
cw_sense sense 0 20f
cw_pref pref 0 20f
cw_mirror1 mirror1 0 30f
cw_mirror0 mirror0 0 30f
cw_iset1 iset1 0 40f
cw_iset0 iset0 0 40f

.control
set num_threads=1
op
let pins = i(vset1)
let pins0 = i(vset0)
echo "pins = $&pins $&pins0"
dc isink 2m 31m 20u
wrdata drive_limit_dc.txt i(vaout) i(vcopy)
.endc
.end
