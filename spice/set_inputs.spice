.subckt set_inputs vdd vss ib iset1 iset0 pref mirror1 mirror0 clamp_gate
+ fvf1 pin_gate1 fvf0 pin_gate0 reg1 pass_gate1 reg0 pass_gate0

* bias diode, gm/id 10 at 10 uA, l=4u for 0.2% copies
xib_diode ib ib vss vss sg13_hv_nmos w=32u l=4u ng=2
* 2.5 uA copies, a quarter of the diode
xref_sink pref_low ib vss vss sg13_hv_nmos w=8u l=4u
xtap_sink tap ib vss vss sg13_hv_nmos w=8u l=4u
* holds pref_low near the tap voltage so both copies see the same vds
xref_casc pref div7 pref_low vss sg13_hv_nmos w=16u l=4u

* pmos reference, gm/id 8.5 at 2.5 uA
xpref pref pref vdd vdd sg13_hv_pmos w=16u l=4u
* 2.5 uA copies, long channel for matched fixed currents
xrep_source gate_ref pref vdd vdd sg13_hv_pmos w=16u l=4u
xfix1 fvf1 pref vdd vdd sg13_hv_pmos w=16u l=4u
xfix0 fvf0 pref vdd vdd sg13_hv_pmos w=16u l=4u
xfixn1 reg1 pref vdd vdd sg13_hv_pmos w=16u l=4u
xfixn0 reg0 pref vdd vdd sg13_hv_pmos w=16u l=4u

* pin reference, vdd/11 from eleven 30 kOhm units
xdiv1 vdd div1 vss rppd w=1u l=115u
xdiv2 div1 div2 vss rppd w=1u l=115u
xdiv3 div2 div3 vss rppd w=1u l=115u
xdiv4 div3 div4 vss rppd w=1u l=115u
xdiv5 div4 div5 vss rppd w=1u l=115u
xdiv6 div5 div6 vss rppd w=1u l=115u
xdiv7 div6 div7 vss rppd w=1u l=115u
xdiv8 div7 div8 vss rppd w=1u l=115u
xdiv9 div8 div9 vss rppd w=1u l=115u
xdiv10 div9 tap vss rppd w=1u l=115u
xdiv11 tap vss vss rppd w=1u l=115u

* replica of the common-gate devices, its 2.5 uA returned by tap_sink
xreplica gate_ref gate_ref tap vss sg13_hv_nmos w=16u l=4u

* iset1 input
* common gate at gm/id 13, same size and current as the replica
xcg1 fvf1 gate_ref iset1 vss sg13_hv_nmos w=16u l=4u
* sinks iset1 at gm/id 8 with vds 0.3 V, l=2u against the 3 nm length mismatch
xpin1 iset1 pin_gate1 vss vss sg13_hv_nmos w=850u l=2u ng=34
* 3 pF miller compensation, 60 degrees with 50 pF on the pin at ff_cold
xcomp1 fvf1 iset1 cap_cmim w=45u l=45u
* pulls fvf1 up while the pin is high at power-up, off once the pin is near 0.3 V
xstart1 vdd iset1 fvf1 vss sg13_hv_nmos w=2u l=0.45u
* copy of xpin1, its drain held at the pin voltage by xcgn1 and xpass1
xcopy1 copy1 pin_gate1 vss vss sg13_hv_nmos w=850u l=2u ng=34
* same as xcg1
xcgn1 reg1 gate_ref copy1 vss sg13_hv_nmos w=16u l=4u
* passes iset1 into the mirror, gm/id 7
xpass1 copy1 pass_gate1 mirror1 vdd sg13_hv_pmos w=400u l=0.45u ng=20
* miller compensation of the copy loop
xcompn1 reg1 copy1 cap_cmim w=20u l=20u

* iset0 input
* same as xcg1
xcg0 fvf0 gate_ref iset0 vss sg13_hv_nmos w=16u l=4u
* sinks iset0 at gm/id 10, l=4u for area against vth mismatch
xpin0 iset0 pin_gate0 vss vss sg13_hv_nmos w=300u l=4u ng=12
* 8 pF, as xpin0 has an eighth of the gm of xpin1 against the same pin capacitance
xcomp0 fvf0 iset0 cap_cmim w=73u l=73u
* same as xstart1
xstart0 vdd iset0 fvf0 vss sg13_hv_nmos w=2u l=0.45u
* copy of xpin0
xcopy0 copy0 pin_gate0 vss vss sg13_hv_nmos w=300u l=4u ng=12
* same as xcg1
xcgn0 reg0 gate_ref copy0 vss sg13_hv_nmos w=16u l=4u
* passes iset0 into the mirror, gm/id 7
xpass0 copy0 pass_gate0 mirror0 vdd sg13_hv_pmos w=40u l=0.45u ng=2
* miller compensation of the copy loop
xcompn0 reg0 copy0 cap_cmim w=20u l=20u

* cascode bias for steering
* xpin1 scaled by 1/400
xclamp_sink clamp_gate pin_gate1 vss vss sg13_hv_nmos w=2.125u l=2u

.ends set_inputs
