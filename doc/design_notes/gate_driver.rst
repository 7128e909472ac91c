gate_driver
===========

Design
------

gate_driver is an NMOS source follower (200u/0.45u, ten fingers) from aout to
GATE, biased by a 1.0 mA NMOS current sink that mirrors the 10 uA from ib by
100 (4u/1u diode, 400u/1u sink, equal 4 um fingers). The follower's body is
tied to its source in an isolated p-well, so it has no body effect and its
gain stays near 0.97. The well is modelled by the kit's isolbox placed as the
layout draws it: isosub (the p-well) at gate, NWell (the deep n-well ring) at
vdd, bn at vss. It adds the p-well junctions and the deep n-well to substrate
junction. A 3.7 pF cap_cmim holds ib, because the sink's gate-drain capacitance
couples the 0.3 V gate swing of a bit change into it.

Ports
-----

====== ========= ==================================================
pin    direction function
====== ========= ==================================================
vdd    supply    3.0 to 3.6 V, follower drain and deep n-well
vss    ground    substrate
ib     input     10 uA from the bias block into an NMOS diode
aout   input     from loop_amp
gate   output    to the sink gate, about 3 pF
====== ========= ==================================================

Figures
-------

Loaded by the sink (ldk at 1.5 V) and 150 fF of wire, ideal 10 uA bias. The
ranges cover sink currents of 4.6 to 27 mA.

=================== ============== ============== ============== ==============
figure              tt             ss_hot         ss_cold        ff_cold
=================== ============== ============== ============== ==============
gm (mS)             9.7 to 9.9     8.1 to 8.3     10.6 to 10.9   11.1 to 11.4
Asf                 0.969 to 0.971 0.969 to 0.971 0.970 to 0.971 0.967 to 0.971
gate pole (MHz)     374 to 442     318 to 371     425 to 507     421 to 505
vgs (V)             0.77 to 0.78   0.82 to 0.84   0.87 to 0.89   0.70 to 0.72
overdrive (V)       0.18           0.20           0.18           0.17
supply current (mA) 1.00 to 1.05   1.01 to 1.05   1.01 to 1.06   1.00 to 1.05
=================== ============== ============== ============== ==============

With loop_amp at its top and a weak laser, GATE reaches 2.48 V at tt, 2.14 V
at ss_hot, 2.09 V at ss_cold and 2.83 V at ff_cold. That is 528 mV or more
above the sink's gate voltage at 32 mA.

Operating point
---------------

Newton, gmin stepping and source stepping can all end on a false operating
point in which the isolbox p-well diode (0.5 MOhm series resistance, 9.7 V
breakdown with an emission coefficient of 0.1) reports a breakdown current of
1e16 A and the follower carries several milliamperes. No simulator option
cured it at every corner. A nodeset on gate (aout less about 0.8 V) and on the
ib node did, in every design deck. A bench that contains this block should set
them and check that the vdd current of the block matches its follower current.

Unmet targets
-------------

- The overdrive is 0.17 to 0.21 V against 0.1 V. Halving it would double the
  width, and the gate-drain overlap would lower the loop_amp output pole that
  the follower loads. GATE's top still has over 0.5 V of margin at the ss
  corners.

Design failures met
-------------------

- A 120u follower gave a gate pole of 243 MHz at ss_hot. The width is now
  200u, which changed the loop's phase margin by under 0.5 degree.
- The first '0' bit at ss_hot was low by a further 0.6% while the sink's gate
  recovered from the gate swing. ib now carries the 3.7 pF cap_cmim.
- Operating points on the false isolbox point (above), fixed with nodesets in
  the decks.
