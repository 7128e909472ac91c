.subckt steering vdd vss pref mirror1 mirror0 clamp_gate pd sel_one_b sel_zero_b tmode iwin

* iset1 mirror
* gm/id 4 at 1.03 mA, l=2u against the 3 nm length mismatch
* 32 fingers, so that xin1, xout1 and xwin share one finger width in a common-centroid array
xin1 top_in1 mirror1 vdd vdd sg13_hv_pmos w=615u l=2u ng=32
* cascode and switches at gm/id 5, bodies on their sources
xinc1 mirror1 casc top_in1 top_in1 sg13_hv_pmos w=190u l=0.45u ng=10
* same as xin1
xout1 top1 mirror1 vdd vdd sg13_hv_pmos w=615u l=2u ng=32
* same as xinc1
xpd1 pd gate_pd1 top1 top1 sg13_hv_pmos w=190u l=0.45u ng=10
xdump1 vss gate_dump1 top1 top1 sg13_hv_pmos w=190u l=0.45u ng=10
* 2 pF soaks up the gate kicks of the switches at each bit change
xtop1_filter vdd top1 cap_cmim w=52u l=26u

* iset0 mirror
* same density as the iset1 mirror, so one cascode gate serves both
* 4 fingers, two units of two for a common-centroid row with xout0
xin0 top_in0 mirror0 vdd vdd sg13_hv_pmos w=57u l=2u ng=4
xinc0 mirror0 casc top_in0 top_in0 sg13_hv_pmos w=17.5u l=0.45u
xout0 top0 mirror0 vdd vdd sg13_hv_pmos w=57u l=2u ng=4
xpd0 pd gate_pd0 top0 top0 sg13_hv_pmos w=17.5u l=0.45u
xdump0 vss gate_dump0 top0 top0 sg13_hv_pmos w=17.5u l=0.45u
* same time constant as xtop1_filter
xtop0_filter vdd top0 cap_cmim w=16u l=8u

* window current
* a quarter of xout1 and xpd1
xwin topw mirror1 vdd vdd sg13_hv_pmos w=153.75u l=2u ng=8
xwinc iwin gate_win topw topw sg13_hv_pmos w=47.5u l=0.45u ng=5

* clamp gate
* 0.6 V at iset1/400, the vsd of the mirror devices
xclamp_drop vdd clamp_top vss rppd w=0.5u l=444u
* cascode density at iset1/400
xclamp_replica clamp_mid clamp_mid clamp_top clamp_top sg13_hv_pmos w=0.475u l=0.45u
* weak inversion, same density as the clamps below
xclamp_ref clamp_gate clamp_gate clamp_mid vdd sg13_hv_pmos w=20u l=0.45u

* cascode gate of the mirror inputs
* 2.5 uA hold and a clamp at the density of xclamp_ref
xcasc_hold casc pref vdd vdd sg13_hv_pmos w=16u l=4u
xcasc_clamp vss clamp_gate casc vdd sg13_hv_pmos w=20u l=0.45u
* filter
xcasc_filter casc vss cap_cmim w=20u l=20u

* switch-on rail
* same level as casc at twice the current
* two fingers of xcasc_hold's width
xrail_hold rail pref vdd vdd sg13_hv_pmos w=32u l=4u ng=2
xrail_clamp vss clamp_gate rail vdd sg13_hv_pmos w=40u l=0.45u ng=2
* 5 pF holds the rail while the keepers hand it the last of each gate edge
xrail_filter rail vss cap_cmim w=58u l=58u

* select inverters
* minimum length, sized for the four driver inputs
xone_p one sel_one_b vdd vdd sg13_hv_pmos w=16u l=0.45u
xone_n one sel_one_b vss vss sg13_hv_nmos w=8u l=0.45u
xzero_p zero sel_zero_b vdd vdd sg13_hv_pmos w=16u l=0.45u
xzero_n zero sel_zero_b vss vss sg13_hv_nmos w=8u l=0.45u

* switch drivers
* The on level is the rail, not ground, so each switch stays a saturated cascode and
* the dump can go straight to vss. The clamp, biased like the rail, takes most of the
* gate charge to vss and the keeper finishes the edge, to keep that charge off the rail.
* iset1 drivers, pull-up slowed to 8u to limit the kick on top1
xup_pd1 gate_pd1 one vdd vdd sg13_hv_pmos w=8u l=0.45u
xclamp_pd1 low_pd1 clamp_gate gate_pd1 vdd sg13_hv_pmos w=8u l=0.45u
xdown_pd1 low_pd1 one vss vss sg13_hv_nmos w=20u l=0.45u
xkeep_pd1 gate_pd1 one rail vss sg13_hv_nmos w=8u l=0.45u
xup_dump1 gate_dump1 zero vdd vdd sg13_hv_pmos w=8u l=0.45u
xclamp_dump1 low_dump1 clamp_gate gate_dump1 vdd sg13_hv_pmos w=8u l=0.45u
xdown_dump1 low_dump1 zero vss vss sg13_hv_nmos w=20u l=0.45u
xkeep_dump1 gate_dump1 zero rail vss sg13_hv_nmos w=8u l=0.45u
* iset0 and window drivers, a tenth of the gate load
xup_pd0 gate_pd0 zero vdd vdd sg13_hv_pmos w=1u l=0.45u
xclamp_pd0 low_pd0 clamp_gate gate_pd0 vdd sg13_hv_pmos w=1u l=0.45u
xdown_pd0 low_pd0 zero vss vss sg13_hv_nmos w=2u l=0.45u
xkeep_pd0 gate_pd0 zero rail vss sg13_hv_nmos w=2u l=0.45u
xup_dump0 gate_dump0 one vdd vdd sg13_hv_pmos w=1u l=0.45u
xclamp_dump0 low_dump0 clamp_gate gate_dump0 vdd sg13_hv_pmos w=1u l=0.45u
xdown_dump0 low_dump0 one vss vss sg13_hv_nmos w=2u l=0.45u
xkeep_dump0 gate_dump0 one rail vss sg13_hv_nmos w=2u l=0.45u
xup_win gate_win tmode vdd vdd sg13_hv_pmos w=1u l=0.45u
xclamp_win low_win clamp_gate gate_win vdd sg13_hv_pmos w=1u l=0.45u
xdown_win low_win tmode vss vss sg13_hv_nmos w=2u l=0.45u
xkeep_win gate_win tmode rail vss sg13_hv_nmos w=2u l=0.45u

.ends steering
