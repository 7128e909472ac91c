.subckt input_buffer vdd vss din ib data data_b

* bias diode, gm/id 12 at 10 uA
xbias ib ib vss vss sg13_hv_nmos w=10u l=1u ng=1

* tail, 4x the bias diode for 40 uA
xtail tail ib vss vss sg13_hv_nmos w=10u l=1u ng=1 m=4

* threshold divider at vdd/2, four equal segments
xdivider_top vdd top_mid vss rppd w=1u l=100u
xdivider_top2 top_mid threshold vss rppd w=1u l=100u
xdivider_bottom threshold bottom_mid vss rppd w=1u l=100u
xdivider_bottom2 bottom_mid vss vss rppd w=1u l=100u

* equal caps to both rails keep the ratio on supply steps
xfilter_top vdd threshold cap_cmim w=14u l=14u
xfilter_bottom threshold vss cap_cmim w=14u l=14u

* input pair, gm/id 14 at 20 uA each
xpair_in left din tail vss sg13_hv_nmos w=10u l=0.45u ng=2
xpair_ref right threshold tail vss sg13_hv_nmos w=10u l=0.45u ng=2

* pmos loads and their copies, gm/id 8 at 20 uA
xload_left left left vdd vdd sg13_hv_pmos w=10u l=0.45u ng=2
xload_right right right vdd vdd sg13_hv_pmos w=10u l=0.45u ng=2
xcopy_left_out compare left vdd vdd sg13_hv_pmos w=10u l=0.45u ng=2
xcopy_right_out compare_b right vdd vdd sg13_hv_pmos w=10u l=0.45u ng=2
xcopy_left_turn turn_left left vdd vdd sg13_hv_pmos w=10u l=0.45u ng=2
xcopy_right_turn turn_right right vdd vdd sg13_hv_pmos w=10u l=0.45u ng=2

* nmos turnaround mirrors, gm/id 10 at 20 uA
xturn_left turn_left turn_left vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xturn_right turn_right turn_right vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xsink_out compare turn_right vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xsink_out_b compare_b turn_left vss vss sg13_hv_nmos w=4u l=0.45u ng=1

* output buffers, two equal chains, pmos 2.5x the nmos for equal edges
xfirst_p first compare vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xfirst_n first compare vss vss sg13_hv_nmos w=0.8u l=0.45u ng=1
xout_p data first vdd vdd sg13_hv_pmos w=6u l=0.45u ng=1
xout_n data first vss vss sg13_hv_nmos w=2.4u l=0.45u ng=1

xfirst_p_b first_b compare_b vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xfirst_n_b first_b compare_b vss vss sg13_hv_nmos w=0.8u l=0.45u ng=1
xout_p_b data_b first_b vdd vdd sg13_hv_pmos w=6u l=0.45u ng=1
xout_n_b data_b first_b vss vss sg13_hv_nmos w=2.4u l=0.45u ng=1

.ends input_buffer
