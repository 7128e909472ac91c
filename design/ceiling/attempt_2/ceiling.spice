.subckt ceiling vdd vss pgnd ib vref sense drive pull pd

* bias, 10 uA copies of the gate_driver diode
xbias_n pbias ib vss vss sg13_hv_nmos w=4u l=1u
xbias_p pbias pbias vdd vdd sg13_hv_pmos w=12u l=1u

* follower replica on the follower input, 40 uA
xreplica vdd drive fast vss sg13_hv_nmos w=8u l=0.45u
xreplica_sink fast ib vss vss sg13_hv_nmos w=16u l=1u ng=4

* input, sense below about 20 MHz and the follower replica above, so that the
* comparison skips the gate pole; 39 kOhm against the 0.3 pF of the node
xslow sense in vss rppd w=1u l=150u
xfast fast in cap_cmim w=14u l=14u
* 0.3 uA out of in, 12 mV under sense, so the threshold sits about 0.85 mA above I_max
xthreshold in ib vss vss sg13_hv_nmos w=1u l=8u

* integrating branch, 60 uA pair against the drive limit's reference
xtail tail pbias vdd vdd sg13_hv_pmos w=72u l=1u ng=6
xin_sense in_drain in tail tail sg13_hv_pmos w=40u l=0.5u ng=4
xin_ref out vref tail tail sg13_hv_pmos w=40u l=0.5u ng=4
* wide-swing cascode mirror, so both mirror devices see the same vds
xmirror_casc in_drain casc_gate mirror_in vss sg13_hv_nmos w=8u l=0.45u
xmirror mirror_in in_drain vss vss sg13_hv_nmos w=4u l=0.45u
xmirror_out_casc out casc_gate mirror_out vss sg13_hv_nmos w=8u l=0.45u
xmirror_out mirror_out in_drain vss vss sg13_hv_nmos w=4u l=0.45u
xcasc_src casc_gate pbias vdd vdd sg13_hv_pmos w=12u l=1u
xcasc_diode casc_gate casc_gate vss vss sg13_hv_nmos w=1u l=2u
* 0.3 uA, keeps out at its clamp until the pair's difference passes it
xoffset out ib vss vss sg13_hv_nmos w=1u l=8u

* integrator
xzero out integ vss rppd w=2u l=4u
xinteg integ vss cap_cmim w=18u l=18u

* out waits just below conduction, held by a follower whose gate is a 0.2 uA
* replica diode stacked on a replica of the pull-down
xclamp vdd clamp_gate out vss sg13_hv_nmos w=10u l=0.45u
xclamp_src clamp_gate pbias vdd vdd sg13_hv_pmos w=1u l=4u
xclamp_rep clamp_gate clamp_gate clamp_mid vss sg13_hv_nmos w=5u l=0.45u
xpull_rep clamp_mid clamp_mid vss vss sg13_hv_nmos w=20u l=0.45u

* integrating pull-down on aout; above about 300 MHz its gate follows the
* follower replica, so once it conducts it loads aout like a diode and moves
* the aout pole of the ceiling's loop up
xpull pull pull_gate vss vss sg13_hv_nmos w=20u l=0.45u
xpull_dc out pull_gate vss rppd w=1u l=28u
xpull_hf fast pull_gate cap_cmim w=7u l=7u

* fast branch, 40 uA pair; each half of the difference, less a 0.8 uA dead
* zone, flows into a diode, q for aout and qpd for pd
xtail_fast tail_fast pbias vdd vdd sg13_hv_pmos w=48u l=1u ng=4
xin_sense_fast fast_drain in tail_fast tail_fast sg13_hv_pmos w=20u l=0.5u ng=2
xin_ref_fast q vref tail_fast tail_fast sg13_hv_pmos w=10u l=0.5u
xin_ref_fast_pd qpd vref tail_fast tail_fast sg13_hv_pmos w=10u l=0.5u
xfast_mirror fast_drain fast_drain vss vss sg13_hv_nmos w=2u l=0.45u ng=2
xfast_mirror_out q fast_drain vss vss sg13_hv_nmos w=1u l=0.45u
xfast_mirror_pd qpd fast_drain vss vss sg13_hv_nmos w=1u l=0.45u
xqdiode q q vss vss sg13_hv_nmos w=1u l=0.45u
xqdead q ib vss vss sg13_hv_nmos w=1u l=3u
xqpd_diode qpd qpd vss vss sg13_hv_nmos w=1u l=0.45u
xqpd_dead qpd ib vss vss sg13_hv_nmos w=1u l=3u

* q and qpd wait just below conduction, like out
xqclamp vdd qclamp_gate q vss sg13_hv_nmos w=10u l=0.45u
xqpd_clamp vdd qclamp_gate qpd vss sg13_hv_nmos w=10u l=0.45u
xqclamp_src qclamp_gate pbias vdd vdd sg13_hv_pmos w=1u l=4u
xqclamp_rep qclamp_gate qclamp_gate qclamp_mid vss sg13_hv_nmos w=5u l=0.45u
* 3/4 of the fast pull-down, which then leaks under 1 uA at 26.9 mA
xq_rep qclamp_mid qclamp_mid vss vss sg13_hv_nmos w=18u l=0.45u ng=3

* fast pull-down, 24 times q, and its copy into pd, which stops pd while the
* ceiling holds
xpull_fast pull q vss vss sg13_hv_nmos w=24u l=0.45u ng=4
xpd_fast pd qpd vss vss sg13_hv_nmos w=24u l=0.45u ng=2

.ends ceiling
