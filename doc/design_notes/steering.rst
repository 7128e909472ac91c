steering
========

The steering block copies the two set currents that set_inputs sinks from its mirror inputs (mirror1, mirror0)
into PMOS cascode mirrors and sends one of the two copies into PD, as the select lines from data_select ask. In
test mode it also sources a quarter of Iset1 into the window's iwin pin. It is the drawn leaf of the core, with the
mirror pairs in common-centroid arrays.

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
pref         input     2.5 uA PMOS reference gate from set_inputs
mirror1      input     Iset1 mirror input, sunk by set_inputs
mirror0      input     Iset0 mirror input, sunk by set_inputs
clamp_gate   input     Iset1/400 into the cascode-gate chain, sunk by set_inputs
pd           output    Iset1 or Iset0, sourced from vdd
sel_one_b    input     low selects Iset1 into pd, 16u and 8u inverter gates
sel_zero_b   input     low selects Iset0 into pd, 16u and 8u inverter gates
tmode        input     high sources Iset1/4 into iwin
iwin         output    Iset1/4 into the window's NMOS diode, nothing when tmode is low
============ ========= ==============================================================

Figures
-------

Schematic, bias block and set_inputs in place, ISET1 and ISET0 fed from an ideal 2.5 V reference through 2136 Ohm and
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

The steering leaf is drawn by ``layout/steering.py`` on the primitives of ``layout/core.py`` and written to
``build/layout/steering.gds`` by ``make layout``. Every transistor is a kit PCell (pmosHV, nmosHV), placed one at a
time, and so are the eight rppd units of xclamp_drop and the four cap_cmim filters. The set-current inputs
(set_inputs) are not part of this cell, so their matched groups (xpin1 and xcopy1, xpin0 and xcopy0, xreplica with
the common-gate devices) are still to be drawn.

.. image:: ../layout_steering.png

The picture is made from the GDS by
``klayout -zz -r layout/picture.py -rd gds=build/layout/steering.gds -rd png=doc/layout_steering.png``
(``make pictures``, 640 pixels wide).

Floorplan
~~~~~~~~~

The Iset1 mirror lies in the middle of the cell. Its input cascode xinc1 sits to the left in a well of its own and
the switch pair xpd1 and xdump1 to the right in one well, both centred on the channel between the two rows of the
mirror, with xwinc right of the switches. The Iset0 mirror lies below in the same arrangement: xinc0 to the left,
xpd0 and xdump0 to the right. The switch drivers, the select inverters and the hold and clamp devices of casc and
rail are placed above, in a PMOS row and an NMOS row. Their source and drain stripes drop on Metal2 to a channel of
Metal3 tracks below the row and their gates rise to a channel above it, so a stub crosses nothing but tracks. The
tracks end on Metal4 columns at both ends of the driver area, which also carry the nets that leave it: casc, vdd
and the input ports on the left, vss, rail, clamp_mid and the five switch gates on the right. The switch gates run
down on Metal4 to pads on their gate bars. The clamp drop, eight rppd units of 0.5 um by 55.5 um in series, and its
replica stand right of the driver area. xrail_filter and xcasc_filter lie over the driver rows with their vss
plates on Metal5, xtop1_filter over the right half of the Iset1 mirror and xtop0_filter over the Iset0 mirror. All
top plates are connected on TopMetal1.

The cell measures 174.2 um by 168.0 um (29,255 um2, steering.area_um2 of the run below).

Matching
~~~~~~~~

Both mirrors are rows of two-finger units (source, drain, source) at a 4.76 um pitch whose outer sources are shared
with the next unit, with a dummy unit at each end. A dummy has its gate, drain and sources on vdd.

============== ========================================= ============================================
mirror         order of the units, left to right         devices
============== ========================================= ============================================
Iset1, 2 rows  ``- ABABCABAB BABACBABA -`` in each row   A xin1, B xout1 (16 units each), C xwin (4)
Iset0, 1 row   ``- ABBA -``                               A xin0, B xout0 (2 units each)
============== ========================================= ============================================

Each row is symmetric about the centre of the array and both Iset1 rows have the same order, so every device of a
mirror has its centroid at the centre of the array. The drains of one column run on a single Metal2 strip through
both rows to their own Metal3 bus in the channel between them. The three buses span the whole array, top_in1 leaves
it to the left for xinc1 and top1 and topw to the right for the switches and xwinc, so the two matched currents see
equal bus lengths inside the array. The sources and dummies go to a Metal1 vdd bar over a well tie in the channel.
The gates are one poly and Metal1 bar over the outer side of each row, strapped to Metal2 and joined down both ends.

A common-centroid order needs an even number of units for each device. xin1 and xout1 are therefore drawn as 32
fingers of 19.22 um instead of 30 of 20.5 um, which is also the finger of xwin's 8, and xin0 and xout0 as 4
fingers of 14.25 um instead of 3 of 19 um. xrail_hold is drawn as two fingers of xcasc_hold's 16 um. In
``spice/steering.spice`` these devices now give ng = 32, 4 and 2, and every w and l is unchanged.

xinc1 and the switch pair sit at the same height on either side of the array. xpd1 and xdump1 share their middle
source stripe, so the pair is mirror symmetric about it, and xpd0 and xdump0 likewise. The wells of the mirrors,
cascodes and switches each have a closed ring of n+ ties on their own net: vdd for the mirrors, the source for each
cascode or switch well (top_in1, top1, topw, top_in0, top0) and clamp_top for the replica. The driver rows have a
tie strip above and below each row.

=========================================================== ====================================
port                                                        label
=========================================================== ====================================
vdd, vss, pref, clamp_gate, sel_one_b, sel_zero_b, tmode    Metal4, top of its spine column
mirror1, mirror0                                            Metal2, left end of the gate bar
pd                                                          Metal4, drop from the drain of xpd0
iwin                                                        Metal2, drain plate of xwinc
=========================================================== ====================================

Verification
~~~~~~~~~~~~

``signoff run signoff/steering.toml`` finds zero errors in the kit's KLayout deck and a match in LVS, and
simulates the extracted netlist (capacitance only) of steering with set_inputs and bias from their schematics in
benches/steered.sp. That bench feeds ISET1 and ISET0 from the 2.5 V reference through the board's resistors, holds
PD at 1.0 V through 10 Ohm, and drives the select lines through 1 kOhm with the make-before-break order of
data_select. The ratio is 10 log10 of the PD current in the '1' state over that in the '0' state.

=========================== ========== ========== ========== ==========
figure (extracted)          tt         ss_hot     ss_cold    ff_cold
=========================== ========== ========== ========== ==========
PD current, '1', mA         1.0304     1.0426     1.0424     1.0177
PD current, '0', uA         95.053     96.232     96.209     93.879
steered ratio, dB           10.350     10.348     10.348     10.351
=========================== ========== ========== ========== ==========

Over the 30 mismatch samples at tt the ratio lies between 10.302 dB and 10.395 dB (mean 10.352 dB, standard
deviation 0.021 dB), against the limits of 9.85 dB and 10.85 dB. Signoff still fails both rows (steered_ratio and
steered_ratio_corners), because set_inputs and bias have no layout and the rows are therefore judged on the
schematic. The planted fault ``tests/faults/steering_open_drain.patch`` leaves out the drain strap of one unit in
each mirror and is caught by LVS.

Layout failures
~~~~~~~~~~~~~~~

* With 30 fingers, xin1 and xout1 had 15 two-finger units each, and with 3 fingers xin0 and xout0 could not be cut
  into two-finger units at all. No order of odd unit counts puts both devices of a pair on one centroid. The finger
  counts went to 32 and 4 at the same width.
* The P+ diffusion in the middle of the 95 um Iset1 well lay 47 um from the ring, beyond the 20 um of LU.a. A strip
  of n+ ties under the vdd bar in the channel brings every finger within 11.2 um of a tie.
* The small driver PMOS devices, 2 um apart, left gaps of 0.76 um between their ThickGateOx layers (TGO.e asks for
  0.86 um). One ThickGateOx rectangle now covers each driver row.
* The Metal3 extensions to the cascode and switch wells started at the ring of the mirror, 0.3 um short of the bus
  ends, which left top_in1, top1, topw, top_in0 and top0 open in LVS. They now start on the buses.
* The vdd bar in the channel stopped 0.2 um short of the tie ring, so the mirror sources reached vdd only through
  the well, which signoff reports as a hidden open. The bar now runs onto the ring.
* When the driver rows were narrowed, the vss column moved left and its Metal2 jog to xdump0 crossed the drain plate
  of xpd0 and the xout0 drain strips, shorting vss to pd. vss now reaches xdump0 through a Metal4 drop right of the
  Iset0 switches.
* The 0.4 um vss track on Metal3 between the Iset1 and Iset0 rings lay 0.23 um from the 1.7 um via stack that joins
  the Iset0 ring to the top plate of the top0 filter, along the stack's whole 1.7 um. M3.e asks for 0.24 um beside a
  line wider than 0.39 um over a run of more than 1.0 um. The kit's KLayout deck (run_drc.py, deep and flat)
  reported no error on that layout. The track now lies 0.1 um higher, 0.33 um from the stack.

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
