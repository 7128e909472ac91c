.subckt ceiling vdd vss pgnd ib vref sense drive pull pd ldk

* bias, 10 uA copies of the gate_driver diode
xbias_n pbias ib vss vss sg13_hv_nmos w=4u l=1u
xbias_p pbias pbias vdd vdd sg13_hv_pmos w=12u l=1u

* replica driver on the follower input
* a tenth of the follower at 100 uA, one 20u finger like each of its own, in an isolated well like the follower
xrep_follower vdd drive rep_gate rep_gate sg13_hv_nmos w=20u l=0.45u
xrep_well rep_gate vdd vss isolbox w=12u l=8u
xrep_bias rep_gate ib vss vss sg13_hv_nmos w=40u l=1u ng=10
* one unit of the sink and of its degeneration, so rep_sense runs a gate pole ahead of sense
xrep_unit rep_drain rep_gate rep_sense vss sg13_hv_nmos w=30u l=0.45u ng=2
xrep_degen rep_sense pgnd vss rppd w=2u l=10.5u

* the unit's drain held at ldk by a pmos follower and an nmos cascode of equal vgs, both without body effect,
* because the sink gains 1.2 mA per volt of ldk
xrep_casc vdd ldk_up rep_drain rep_drain sg13_hv_nmos w=36u l=0.45u ng=4
xcasc_well rep_drain vdd vss isolbox w=14u l=10u
xldk_up ldk_up pbias vdd vdd sg13_hv_pmos w=12u l=1u
xldk_follower vss ldk ldk_up ldk_up sg13_hv_pmos w=4u l=0.45u

* comparator, 200 uA pmos pair at gm/id 10 with a mirror load
* the replica side is wider by 16 to 15, so out rises with rep_sense about 6 mV, or 0.45 mA, over vref
xtail tail pbias vdd vdd sg13_hv_pmos w=240u l=1u ng=20
xin_rep mirror rep_sense tail tail sg13_hv_pmos w=96u l=0.45u ng=16
xin_ref out vref tail tail sg13_hv_pmos w=90u l=0.45u ng=15
* l=1u for about 70 kOhm at out
xmirror mirror mirror vss vss sg13_hv_nmos w=36u l=1u ng=4
xmirror_out out mirror vss vss sg13_hv_nmos w=36u l=1u ng=4

* out waits just below conduction, held by a follower whose gate is a 0.2 uA
* replica diode stacked on a replica of the pull-down
xclamp vdd clamp_gate out vss sg13_hv_nmos w=10u l=0.45u
xclamp_src clamp_gate pbias vdd vdd sg13_hv_pmos w=1u l=4u
xclamp_rep clamp_gate clamp_gate clamp_mid vss sg13_hv_nmos w=5u l=0.45u
xpull_rep clamp_mid clamp_mid vss vss sg13_hv_nmos w=40u l=0.45u ng=4

* pull-down on the follower input, its current held to 400 uA, a little above the loop amplifier's
* largest push, so that a full swing of out cannot throw aout to ground
xpull pull out pull_limit vss sg13_hv_nmos w=40u l=0.45u ng=4
xpull_cap pull_limit ib vss vss sg13_hv_nmos w=160u l=1u ng=40

.ends ceiling
