* sink unit cell for the replica, kept equal to the sink's own unit
.param replica_w=30u replica_ng=2 replica_l=0.45u
.param replica_rw=2u replica_rl=10.5u

.subckt window vdd vss vddl ib iwin tmode gate engaged pd in_window

* iwin diode, 32 units of 8 uA, gm/id 8
xwin_diode iwin iwin vss vss sg13_hv_nmos w=6.6u l=2u ng=1 m=32
* one unit to the pmos diode, its drain lowered by a diode to match the master's vds
xwin_copy feed_low iwin vss vss sg13_hv_nmos w=6.6u l=2u ng=1
xwin_level feed feed feed_low vss sg13_hv_nmos w=6.6u l=2u ng=1

* pmos diode and output, 4 uA units, gm/id 8
xfeed_diode feed feed vdd vdd sg13_hv_pmos w=5u l=1u ng=1 m=2
xfeed_low threshold_low feed vdd vdd sg13_hv_pmos w=5u l=1u ng=1 m=5

* sink replica at 2 mA
xreplica_low threshold_low threshold_low source_low vss sg13_hv_nmos w={replica_w} l={replica_l} ng={replica_ng}
xdegen_low source_low vss vss rppd w={replica_rw} l={replica_rl}

* comparator bias, switched by tmode, 5 uA at gm/id 10
xbias ib ib vss vss sg13_hv_nmos w=10u l=1u ng=1
xbias_copy bias_switch ib vss vss sg13_hv_nmos w=5u l=1u ng=1
xbias_enable bias_p tmode bias_switch vss sg13_hv_nmos w=2u l=0.45u ng=1
xbias_p bias_p bias_p vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xtail_low tail_low bias_p vdd vdd sg13_hv_pmos w=10u l=1u ng=1

* comparator, output low while gate is above threshold_low
xlow_ref low_diode threshold_low tail_low tail_low sg13_hv_pmos w=4u l=0.45u ng=1
xlow_gate low_out gate tail_low tail_low sg13_hv_pmos w=4u l=0.45u ng=1
xlow_mirror low_diode low_diode vss vss sg13_hv_nmos w=2u l=1u ng=1
xlow_load low_out low_diode vss vss sg13_hv_nmos w=2u l=1u ng=1

* second stage, rail to rail, low while gate is below the threshold
* twice the mirror width at twice its current for no systematic offset
xlow_stage above_low low_out vss vss sg13_hv_nmos w=4u l=1u ng=1
xlow_stage_load above_low bias_p vdd vdd sg13_hv_pmos w=10u l=1u ng=1

* out-of-regulation threshold on pd, 4/9 of vdd, 0.14 vdd above the loop amplifier's vref
* nine rhigh units of about 45 kOhm, some 8 uA in test mode
* switched at the top, so the string idles at vss and pd reads out of regulation until the tap has risen
xpd_switch pd_enable tmode_b vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1
xpd_top1 pd_enable pd_top1 vss rhigh w=1u l=30u
xpd_top2 pd_top1 pd_top2 vss rhigh w=1u l=30u
xpd_top3 pd_top2 pd_top3 vss rhigh w=1u l=30u
xpd_top4 pd_top3 pd_top4 vss rhigh w=1u l=30u
xpd_top5 pd_top4 threshold_pd vss rhigh w=1u l=30u
xpd_bottom1 threshold_pd pd_bottom1 vss rhigh w=1u l=30u
xpd_bottom2 pd_bottom1 pd_bottom2 vss rhigh w=1u l=30u
xpd_bottom3 pd_bottom2 pd_bottom3 vss rhigh w=1u l=30u
xpd_bottom4 pd_bottom3 vss vss rhigh w=1u l=30u

* nmos bias, 2.5 uA from bias_p so that it is off with tmode low, copied twice
xpd_feed bias_n bias_p vdd vdd sg13_hv_pmos w=5u l=1u ng=1
xpd_bias bias_n bias_n vss vss sg13_hv_nmos w=2.5u l=1u ng=1
xpd_tail tail_pd bias_n vss vss sg13_hv_nmos w=5u l=1u ng=1

* comparator on pd, an nmos pair for the threshold near half of vdd, output high while pd is above it
xpd_in pd_mirror pd tail_pd vss sg13_hv_nmos w=4u l=0.45u ng=1
xpd_ref pd_out threshold_pd tail_pd vss sg13_hv_nmos w=4u l=0.45u ng=1
xpd_mirror pd_mirror pd_mirror vdd vdd sg13_hv_pmos w=4u l=1u ng=1
xpd_load pd_out pd_mirror vdd vdd sg13_hv_pmos w=4u l=1u ng=1

* second stage, high while pd is below the threshold
xpd_stage regulated pd_out vdd vdd sg13_hv_pmos w=8u l=1u ng=1
xpd_stage_load regulated bias_n vss vss sg13_hv_nmos w=5u l=1u ng=1

* parked while off, so no gate below floats and nothing is read as inside
xmode_inv_p tmode_b tmode vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xmode_inv_n tmode_b tmode vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xbias_off bias_p tmode vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xlow_park low_out tmode_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xlow_stage_park above_low tmode_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
* pd_out parked at vdd reads out of regulation, so regulated can rise only once the pair has decided
xpd_park pd_out tmode vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xpd_bias_park bias_n tmode_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xpd_stage_park regulated tmode_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* upper decision, the drive limit's engaged state
xlimit_inv_p free engaged vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xlimit_inv_n free engaged vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* decision
xand_p1 inside_b free vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xand_p2 inside_b above_low vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xand_p3 inside_b regulated vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xand_p4 inside_b tmode vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xand_n1 inside_b free and_mid vss sg13_hv_nmos w=1.5u l=0.45u ng=1
xand_n2 and_mid above_low and_low vss sg13_hv_nmos w=1.5u l=0.45u ng=1
xand_n3 and_low regulated and_bottom vss sg13_hv_nmos w=1.5u l=0.45u ng=1
xand_n4 and_bottom tmode vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1
xinside_p inside inside_b vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xinside_n inside inside_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* shift down to vddl, hv pull-downs against lv keepers
xdown_pull shift_x inside vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xdown_pull_b shift_y inside_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xdown_keep shift_x shift_y vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1
xdown_keep_b shift_y shift_x vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1
xout_p in_window shift_x vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xout_n in_window shift_x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends window
