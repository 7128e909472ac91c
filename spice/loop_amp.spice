.subckt loop_amp vdd vss ib pd aout

* bias diode, 10 uA at gm/id about 8
xdiode ib ib vss vss sg13_hv_nmos w=2u l=0.6u

* 20 uA into the pmos reference, cascoded from the divider at vdd/2 to match the diode's vds
xpref_sink pref_drain ib vss vss sg13_hv_nmos w=4u l=0.6u ng=2
xpref_casc pref half pref_drain vss sg13_hv_nmos w=4u l=0.6u ng=2
* pmos reference, 20 uA at gm/id about 6
xpref pref pref vdd vdd sg13_hv_pmos w=8u l=0.6u ng=2

* 2.4 pF each, holds the bias nodes against the folding and tail swing coupled
* through gate-drain capacitance, which otherwise settles over some 100 ns
xhold_ib ib vss cap_cmim w=40u l=40u
xhold_pref pref vdd cap_cmim w=40u l=40u
xhold_casc casc vss cap_cmim w=40u l=40u

* tail, 40 times the reference, 0.8 mA
xtail tail pref vdd vdd sg13_hv_pmos w=320u l=0.6u ng=80

* input pair, 0.4 mA each at gm/id about 12, bodies on the tail
xin_pd fold_pd pd tail tail sg13_hv_pmos w=640u l=0.45u ng=32
xin_ref fold_ref vref tail tail sg13_hv_pmos w=640u l=0.45u ng=32

* folding sinks, 77 times the diode for 0.7 mA at their lower vds
xfold_pd fold_pd ib vss vss sg13_hv_nmos w=154u l=0.6u ng=77
xfold_ref fold_ref ib vss vss sg13_hv_nmos w=154u l=0.6u ng=77

* cascodes, 0.3 mA each at rest, 3u fingers like the replica below
xcasc_pd drain_pd casc fold_pd vss sg13_hv_nmos w=60u l=0.45u ng=20
xcasc_ref aout casc fold_ref vss sg13_hv_nmos w=60u l=0.45u ng=20

* loads, about 4.4 kOhm for a gain of 9.6 at tt, short enough for a 10 dB gain margin at eta 0.16
xload_pd vdd drain_pd vss rppd w=2u l=34u
xload_ref vdd aout vss rppd w=2u l=34u

* cascode gate, a replica vgs on top of 10 uA in 35 kOhm, so the folding nodes sit near 0.35 V
xcasc_source casc pref vdd vdd sg13_hv_pmos w=4u l=0.6u
xcasc_diode casc casc casc_base vss sg13_hv_nmos w=3u l=0.45u
xcasc_shift casc_base vss vss rppd w=1u l=135u

* vref divider, 3 of 10 units of 20 kOhm, 16 uA at 3.3 V
xtop1 vdd top1 vss rppd w=1u l=77u
xtop2 top1 top2 vss rppd w=1u l=77u
xtop3 top2 top3 vss rppd w=1u l=77u
xtop4 top3 top4 vss rppd w=1u l=77u
xtop5 top4 half vss rppd w=1u l=77u
xtop6 half top6 vss rppd w=1u l=77u
xtop7 top6 vref vss rppd w=1u l=77u
xbottom1 vref bottom1 vss rppd w=1u l=77u
xbottom2 bottom1 bottom2 vss rppd w=1u l=77u
xbottom3 bottom2 vss vss rppd w=1u l=77u
* 18 pF, 0.8 us with the divider's 42 kOhm, large against the input pair's gate capacitance
xfilter vref vss cap_cmim w=110u l=110u

* r2 returns to a second divider of the same units, because its current
* changes by about 0.3 uA between bits and would move the filtered vref by
* 12 mV, which pd would then follow with the filter's 0.8 us time constant
xreturn_top1 vdd return1 vss rppd w=1u l=77u
xreturn_top2 return1 return2 vss rppd w=1u l=77u
xreturn_top3 return2 return3 vss rppd w=1u l=77u
xreturn_top4 return3 return4 vss rppd w=1u l=77u
xreturn_top5 return4 return5 vss rppd w=1u l=77u
xreturn_top6 return5 return6 vss rppd w=1u l=77u
xreturn_top7 return6 r2_return vss rppd w=1u l=77u
xreturn_bottom1 r2_return return7 vss rppd w=1u l=77u
xreturn_bottom2 return7 return8 vss rppd w=1u l=77u
xreturn_bottom3 return8 vss vss rppd w=1u l=77u

* r2, 100 kOhm at tt
xr2 pd r2_return vss rhigh w=1u l=67.5u

.ends loop_amp
