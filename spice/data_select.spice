.subckt data_select vdd vss vddl data data_b tmode_l tdata_l tmode sel_one_b sel_zero_b

* tmode level shifter, minimum lv inverter
xmode_inv_p mode_lb tmode_l vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xmode_inv_n mode_lb tmode_l vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* pull-downs see only vddl on the gate, so they are wide against long weak pmos keepers
xmode_pull mode_x tmode_l vss vss sg13_hv_nmos w=4u l=0.45u ng=2
xmode_pull_b mode_y mode_lb vss vss sg13_hv_nmos w=4u l=0.45u ng=2
xmode_keep mode_x mode_y vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1
xmode_keep_b mode_y mode_x vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1
* tmode drives about 100 fF
xmode_out_p tmode mode_x vdd vdd sg13_hv_pmos w=3u l=0.45u ng=1
xmode_out_n tmode mode_x vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1
xmode_out_b_p tmode_b mode_y vdd vdd sg13_hv_pmos w=3u l=0.45u ng=1
xmode_out_b_n tmode_b mode_y vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1

* tdata level shifter, a copy with small output inverters
xtest_inv_p test_lb tdata_l vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xtest_inv_n test_lb tdata_l vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtest_pull test_x tdata_l vss vss sg13_hv_nmos w=4u l=0.45u ng=2
xtest_pull_b test_y test_lb vss vss sg13_hv_nmos w=4u l=0.45u ng=2
xtest_keep test_x test_y vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1
xtest_keep_b test_y test_x vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1
xtest_out_p tdata test_x vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xtest_out_n tdata test_x vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xtest_out_b_p tdata_b test_y vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xtest_out_b_n tdata_b test_y vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* mux for the true line, nand pairs, the merge stage 2x
xpick_test_p pick_test tmode vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xpick_test_p2 pick_test tdata vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xpick_test_n pick_test tmode stack_test vss sg13_hv_nmos w=1u l=0.45u ng=1
xpick_test_n2 stack_test tdata vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xpick_data_p pick_data tmode_b vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xpick_data_p2 pick_data data vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xpick_data_n pick_data tmode_b stack_data vss sg13_hv_nmos w=1u l=0.45u ng=1
xpick_data_n2 stack_data data vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmerge_p selected pick_test vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xmerge_p2 selected pick_data vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xmerge_n selected pick_test stack_merge vss sg13_hv_nmos w=2u l=0.45u ng=1
xmerge_n2 stack_merge pick_data vss vss sg13_hv_nmos w=2u l=0.45u ng=1

* mux for the complement line, a copy of the true one
xpick_test_b_p pick_test_b tmode vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xpick_test_b_p2 pick_test_b tdata_b vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xpick_test_b_n pick_test_b tmode stack_test_b vss sg13_hv_nmos w=1u l=0.45u ng=1
xpick_test_b_n2 stack_test_b tdata_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xpick_data_b_p pick_data_b tmode_b vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xpick_data_b_p2 pick_data_b data_b vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xpick_data_b_n pick_data_b tmode_b stack_data_b vss sg13_hv_nmos w=1u l=0.45u ng=1
xpick_data_b_n2 stack_data_b data_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmerge_b_p selected_b pick_test_b vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xmerge_b_p2 selected_b pick_data_b vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xmerge_b_n selected_b pick_test_b stack_merge_b vss sg13_hv_nmos w=2u l=0.45u ng=1
xmerge_b_n2 stack_merge_b pick_data_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1

* make-before-break nor pair, 2u pull-downs for 50 fF
* a line may rise only after the delayed copy of the other line is low
xone_n sel_one_b selected vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xone_n2 sel_one_b late_zero vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xone_p one_stack late_zero vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1
xone_p2 sel_one_b selected one_stack vdd sg13_hv_pmos w=4u l=0.45u ng=1
xzero_n sel_zero_b selected_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xzero_n2 sel_zero_b late_one vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xzero_p zero_stack late_one vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1
xzero_p2 sel_zero_b selected_b zero_stack vdd sg13_hv_pmos w=4u l=0.45u ng=1

* overlap delays, long channels for about 2 ns
xdelay_zero_p zero_mid sel_zero_b vdd vdd sg13_hv_pmos w=1u l=2u ng=1
xdelay_zero_n zero_mid sel_zero_b vss vss sg13_hv_nmos w=0.5u l=2u ng=1
xlate_zero_p late_zero zero_mid vdd vdd sg13_hv_pmos w=1u l=2u ng=1
xlate_zero_n late_zero zero_mid vss vss sg13_hv_nmos w=0.5u l=2u ng=1
xdelay_one_p one_mid sel_one_b vdd vdd sg13_hv_pmos w=1u l=2u ng=1
xdelay_one_n one_mid sel_one_b vss vss sg13_hv_nmos w=0.5u l=2u ng=1
xlate_one_p late_one one_mid vdd vdd sg13_hv_pmos w=1u l=2u ng=1
xlate_one_n late_one one_mid vss vss sg13_hv_nmos w=0.5u l=2u ng=1

.ends data_select
