steering
========

The steering block takes the two set currents in at the ISET1 and ISET0 pins, copies each into a PMOS cascode
mirror and sends one of the two copies into PD, as the select lines from data_select ask. In test mode it also
sources a quarter of Iset1 into the window's iwin pin.

Set-current inputs
------------------

Each pin is held near 0.3 V by a flipped voltage follower. A common-gate NMOS (xcg1, xcg0) has its source at the
pin and its gate at gate_ref, and a 2.5 uA PMOS source feeds its drain. That drain drives the gate of the pin
device (xpin1, xpin0), which sinks Iset plus the 2.5 uA. The pin then sits one common-gate Vgs below gate_ref,
whatever Iset, supply and temperature are. gate_ref is made by a replica of the common-gate device, at the same
size and current, whose source sits on the pin reference. Both inputs run their common-gate devices at the same
current density, so the two pins agree to the mismatch of those devices. A 1.35 pF cap_cmim from the follower node
to the pin splits the two poles of each loop, and a small NMOS (xstart1, xstart0) pulls the follower node up while
the pin is still high at power-up.

The pin reference is vdd/11 from eleven equal rppd units (330 kOhm). It is a ratio of like resistors, so neither
process nor temperature moves it, and it follows the supply by 27 mV at each end of 3.0 to 3.6 V, which moves the
pin currents by 1.25 %. The other two sources considered were a zero-temperature-coefficient NMOS Vgs divided by
3.4, whose spread at fixed current density is about +-55 mV in the gm/ID tables (+-16 mV at the pin, before the
bias current moves it), and a bandgap on npn13G2, which would add a second self-biased circuit and its start-up
for a few millivolts. The replica's 2.5 uA is returned from the tap by xtap_sink, whose vds matches that of the
reference sink through xref_casc, so the tap stays within 0.7 mV of vdd/11.

Each pin device has a copy (xcopy1, xcopy0) whose drain is held at the pin voltage by a second follower loop: a
common-gate NMOS like xcg1 senses the copy's drain and drives a PMOS pass device (xpass1, xpass0) between the
mirror input and the copy. The pass device carries Iset plus the fixed current of the pin loop less the fixed
current of the copy loop, so the mirror input receives Iset alone. The pin and copy devices are long (l = 2 um and
4 um) because the kit models a 3 nm length mismatch that does not shrink with area.

Mirrors and switches
--------------------

The two PMOS mirrors (gm/ID 4, l = 2 um) have the same current density, so one cascode gate serves both. The
cascode gate is set by a replica chain carrying Iset1/400: an rppd drop of 0.6 V and a PMOS at the cascode's
density below vdd. Each mirror device therefore keeps 0.6 V of vsd at every corner, and the input cascode keeps the
rest of the input device's vsg.

The output of each mirror is steered by a PMOS pair that acts as the output cascode. The pair's on level is the
rail, a node held at the cascode gate voltage, so the conducting switch is always a saturated cascode and the
mirror output (top1, top0) does not follow PD. The dump switch therefore goes straight to vss and no dump node
near PD is needed. Each switch gate has its own driver: a PMOS pull-up to vdd, a pull-down through a PMOS clamp
biased like the rail, which slows as the gate nears the rail, and an NMOS keeper to the rail that finishes the
edge and holds the gate there. The clamp takes most of the gate charge to vss, so the 5 pF rail moves by about
20 mV at a bit change. A 2 pF cap_cmim on top1 (0.19 pF on top0) takes up the remaining gate kicks.

sel_one_b low turns on the Iset1 switch to PD and the Iset0 switch to vss, sel_zero_b low the other two. Both
select lines pass one inverter and one driver, so data_select's make-before-break order reaches the switches
unchanged. While both lines are low each switch of a pair carries half of its mirror's current.

The window current comes from a quarter-size copy of the Iset1 mirror whose cascode is switched by tmode in the
same way. With tmode low its gate is at vdd and iwin carries only leakage.

Ports
-----

============ ========= ==============================================================
pin          direction function
============ ========= ==============================================================
vdd, vss     supply    3.0 to 3.6 V and ground
ib           input     10 uA from the bias block into a 32u/4u NMOS diode
iset1        input     Iset1 flowing in, pin held at vdd/11
iset0        input     Iset0 flowing in, pin held at vdd/11
pd           output    Iset1 or Iset0, sourced from vdd
sel_one_b    input     low selects Iset1 into pd, 16u and 8u inverter gates
sel_zero_b   input     low selects Iset0 into pd, 16u and 8u inverter gates
tmode        input     high sources Iset1/4 into iwin
iwin         output    Iset1/4 into the window's NMOS diode, nothing when tmode is low
============ ========= ==============================================================

Figures
-------

Schematic, bias block in place, ISET1 and ISET0 fed from an ideal 2.5 V reference through 2136 Ohm and
23160 Ohm with 2 pF on each pin, PD held at 1.0 V by a source. The fast and hot column is the ff libraries at
105 C and 3.0 V. Errors are the PD current against the pin current.

============================== ========= ========= ========= ========= ==========
figure                         tt        ss_hot    ss_cold   ff_cold   fast, hot
============================== ========= ========= ========= ========= ==========
supply current, mA             2.290     2.314     2.307     2.266
ISET1 pin, mV                  300.1     273.0     272.4     327.4     273.3
ISET0 pin, mV                  299.9     272.7     272.2     327.1     272.9
ISET1 current against 1.03 mA  -0.01 %   +1.22 %   +1.25 %   -1.25 %   +1.21 %
ISET0 current against 95 uA    0.00 %    +1.23 %   +1.25 %   -1.24 %   +1.22 %
PD error, Iset1 selected       +0.04 %   0.00 %    -0.05 %   +0.05 %   +0.13 %
PD error, Iset0 selected       +0.04 %   +0.04 %   0.00 %    +0.05 %   +0.13 %
output resistance, Iset1, MOhm 10        4         7         10        3
output resistance, Iset0, MOhm 95        53        77        111       30
PD within 1 % up to, V         2.80      2.40      2.54      3.17
PD fall, 10-90 %, ns           1.43      1.41      1.43      1.44
PD rise, 10-90 %, ns           1.39      1.56      1.44      1.27
top1 excursion, mV             +26 -123  +31 -128  +25 -111  +24 -117
top0 excursion, mV             +14 -119  +22 -128  +20 -108  +11 -113
iwin over Iset1, test mode     0.2502    0.2501    0.2500    0.2502    0.2505
PD within 1 % at power-up, us  4.3       4.7       5.7       3.9
============================== ========= ========= ========= ========= ==========

The supply current excludes ib. At tt the pins move to 272.7 mV at 3.0 V and 327.5 mV at 3.6 V, and the PD errors
stay within 0.06 %. The output resistances are read from the change of PD current between 0.9 V and 1.1 V and
carry the resolution of the printed currents. The PD edges are timed from the first select edge, 1 ns edges and
0.5 ns between the two lines. A 50 mV step of the bench reference lifts the pins by 11 to 13 mV for some 100 ns and
the PD current settles to 1 % in 140 to 320 ns with no overshoot, so both input loops are well damped.

Over 30 mismatch samples at tt the pins have a standard deviation of 1.9 mV (ISET1) and 1.7 mV (ISET0) and differ
from each other by 1.2 mV (largest 3.1 mV). The PD error has a standard deviation of 0.37 % with Iset1 selected
(largest 0.84 %) and 0.43 % with Iset0 selected (largest 0.90 %).

Targets not met
---------------

* The mirror output should move less than 100 mV at a bit change. It sits 108 to 128 mV low for as long as both
  select lines are low, because each switch then carries half the current at a smaller vsg. Wider switches
  (260 um) reduce the dip to about 95 mV but raise the kicks above the resting level to about 65 mV.
* The pins should stay within 0.300 V +- 25 mV. The vdd/11 reference gives +-27.4 mV at the supply ends, so the
  pin currents stay within 1.25 % of their tested values against the 2 % limit of the benches.
* The supply current is 20 uA above the 2.27 mA budgeted for the block, most of it in the 10 uA pin divider.

Layout
------

xpin1 and xcopy1, xpin0 and xcopy0, xin1, xout1 and xwin, and xin0 and xout0 are the matched groups and are drawn
common-centroid with dummies. xreplica, xcg1, xcg0, xcgn1 and xcgn0 share one array. The bodies of the mirror
cascodes and switches are tied to their sources, so each pair sits in its own n-well.

Design failures
---------------

* Switch gates pulled down through a clamp with only a 2.5 uA hold could not be pulled back up. The switch's
  gate-source capacitance dragged the on gate down with the mirror output, which fell 650 mV at a bit change. The
  on level became a rail with a keeper on each gate.
* Drivers pulling straight to the rail put about 0.35 pC into it at each edge, and the rail took 20 ns to recover
  from a 50 mV step. The charge now goes to vss through the clamp, which was narrowed after a wide clamp pulled the
  gates below the rail and dragged the rail down by 60 mV.
* The gate kicks of the switches still lifted top1 by up to 184 mV, so a 2 pF filter was added on top1 and
  0.19 pF on top0.
* A cascode gate derived from ib left the input cascode with 0.16 V of vsd at the fast and hot crossing, and the
  PD current was 0.58 % high. The cascode gate now follows Iset1 through the rppd drop and the cascode replica.
* With the mirror at l = 0.6 um and the Iset1 pin device at l = 1 um the PD error had a standard deviation of
  1.0 % over 30 mismatch samples, from the kit's fixed 3 nm length mismatch. Both went to l = 2 um. The replica and
  common-gate devices went from 8u/2u to 16u/4u, halving the pin spread to 1.9 mV.
* A 100 um pass device needed so much vsg at 3.0 V that the copy loop's common-gate device lost its vds, and the
  PD error reached -0.9 %. It is now 400 um.
* The reference cascode was first gated from gate_ref, which needs the reference current itself, and the block did
  not start at ss_cold (PD at 2 % of the pin current 20 us after a 5 us ramp). Its gate now comes from the divider.
  The follower node then took 11 us to charge 17 pF of pin-device gate from 2.5 uA, which xstart1 and xstart0
  cut to 5.7 us.
* Without a cascode the tap sink saw a different vds from the reference sink and the tap sat 5.5 mV above vdd/11.
