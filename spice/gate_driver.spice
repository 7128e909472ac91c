.subckt gate_driver vdd vss ib aout gate

* bias diode, 10 uA at gm/id about 8
xdiode ib ib vss vss sg13_hv_nmos w=4u l=1u

* 100 times the diode, 1.0 mA
xsink gate ib vss vss sg13_hv_nmos w=400u l=1u ng=100

* about 3.7 pF, holds ib against the gate swing coupled through the sink's gate-drain capacitance
xhold ib vss cap_cmim w=50u l=50u

* follower, gm 8 to 11 mS at 1 mA for a gate pole of 318 MHz or more
xfollower vdd aout gate gate sg13_hv_nmos w=200u l=0.45u ng=10

* isolated p-well under the follower, deep n-well at vdd
xwell gate vdd vss isolbox w=26u l=22u

.ends gate_driver
