.subckt drive_hold vdd vss ib bias_good pin_gate1 aout pd

* bias, 10 uA into an nmos diode and a pmos mirror
xib_diode ib ib vss vss sg13_hv_nmos w=4u l=1u
xpref_sink pref ib vss vss sg13_hv_nmos w=4u l=1u
* gm/id about 8 at 10 uA
xpref pref pref vdd vdd sg13_hv_pmos w=8u l=1u

* divider, eleven 30 kOhm units, clamp_base at 3/11 of vdd, 2.7 % of vdd under vref, and detect at 4/11
xdiv1 vdd div1 vss rppd w=1u l=115u
xdiv2 div1 div2 vss rppd w=1u l=115u
xdiv3 div2 div3 vss rppd w=1u l=115u
xdiv4 div3 div4 vss rppd w=1u l=115u
xdiv5 div4 div5 vss rppd w=1u l=115u
xdiv6 div5 div6 vss rppd w=1u l=115u
xdiv7 div6 detect vss rppd w=1u l=115u
xdiv8 detect clamp_base vss rppd w=1u l=115u
xdiv9 clamp_base div9 vss rppd w=1u l=115u
xdiv10 div9 div10 vss rppd w=1u l=115u
xdiv11 div10 vss vss rppd w=1u l=115u

* supply low while detect is below the vgs of 2 uA
xsupply_sense supply_low detect vss vss sg13_hv_nmos w=2u l=2u
xsupply_load supply_low pref vdd vdd sg13_hv_pmos w=1.6u l=1u

* iset1 low while a 1/68 copy of xpin1 carries less than 5 uA, a third of its 15 uA
xiset_copy iset_low pin_gate1 vss vss sg13_hv_nmos w=12.5u l=2u
xiset_load iset_low pref vdd vdd sg13_hv_pmos w=4u l=1u

xgood_p good_b bias_good vdd vdd sg13_hv_pmos w=1u l=0.45u
xgood_n good_b bias_good vss vss sg13_hv_nmos w=0.5u l=0.45u

* delay, 2.5 pF charged by 1 uA while nothing is low, kept at vdd once released; about 4 us,
* so that the loop amplifier's filtered vref has followed vdd before the clamp lets go
xdelay_cap delay vss cap_cmim w=41u l=41u
xdelay_source delay pref vdd vdd sg13_hv_pmos w=0.8u l=1u
xdelay_keep delay hold vdd vdd sg13_hv_pmos w=0.5u l=2u
xclear_good delay good_b vss vss sg13_hv_nmos w=1u l=0.45u
xclear_supply delay supply_low vss vss sg13_hv_nmos w=1u l=0.45u
xclear_iset delay iset_low vss vss sg13_hv_nmos w=1u l=0.45u

* hold, high until delay passes half of vdd, valid from about 0.8 V of vdd
xhold_p hold delay vdd vdd sg13_hv_pmos w=2u l=0.45u
xhold_n hold delay vss vss sg13_hv_nmos w=1u l=0.45u

* pulls aout to ground while held, since the loop amplifier's loads lift it with vdd before the amplifier works
xhold_aout aout hold vss vss sg13_hv_nmos w=10u l=0.45u

* clamp level, held at clamp_base while held, then rising at about 0.045 V/us
* 5 pF, with about 2 pF of the pair's gate
xclamp_cap clamp vss cap_cmim w=58u l=58u
xclamp_source clamp pref vdd vdd sg13_hv_pmos w=0.5u l=3u
xclamp_reset clamp hold clamp_base vss sg13_hv_nmos w=1u l=0.45u

* late once the clamp level passes half of vdd
xactive_p active clamp vdd vdd sg13_hv_pmos w=3.5u l=2u
xactive_n active clamp vss vss sg13_hv_nmos w=1u l=2u
* weak pull-up, so the tail switch turns off over about a microsecond; a fast edge on the tail coupled
* 2 mV into pd through the pair's gate capacitance
xlate_p late active vdd vdd sg13_hv_pmos w=0.5u l=8u
xlate_n late active vss vss sg13_hv_nmos w=0.5u l=0.45u
* then, while released, takes the clamp level to vdd, which ends the crossing current of the inverter
xlate_keep keep_mid active vdd vdd sg13_hv_pmos w=0.5u l=2u
xlate_released clamp hold keep_mid vdd sg13_hv_pmos w=0.5u l=2u

* pd clamp, a 200 uA pair whose clamp side, less 40 uA, is mirrored 20 times into a sink on pd,
* so that the pair is balanced near Iset1 and the sink stops 80 mV above it
* tail off once late
xlate_switch tail_top late vdd vdd sg13_hv_pmos w=40u l=0.45u ng=4
xtail tail pref tail_top vdd sg13_hv_pmos w=160u l=1u ng=16
* gm/id about 13
xin_pd vss pd tail tail sg13_hv_pmos w=400u l=1u ng=40
xin_clamp mirror clamp tail tail sg13_hv_pmos w=400u l=1u ng=40
xsubtract mirror ib vss vss sg13_hv_nmos w=16u l=1u ng=4
xmirror mirror mirror vss vss sg13_hv_nmos w=4u l=1u
xpd_sink pd mirror vss vss sg13_hv_nmos w=80u l=1u ng=20

.ends drive_hold
