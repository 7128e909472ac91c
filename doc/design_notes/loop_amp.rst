loop_amp
========

Design
------

loop_amp is a resistively loaded folded cascode. A PMOS pair (640u/0.45u each,
bodies on the tail) takes 0.8 mA from a PMOS tail and folds into two 0.7 mA
NMOS sinks. NMOS cascodes carry the difference into rppd loads of 4.4 kOhm to
vdd. The output aout is the cascode drain on the vref side, so a rising pd
raises aout. PD is the non-inverting input and the loop's only inversion is at
the PD node.

R2 (rhigh, 100 kOhm at tt) runs from pd to a divider at 0.3 VDD. The
amplifier's inverting input vref comes from a second, identical divider of ten
20 kOhm rppd units, filtered by an 18 pF cap_cmim (0.8 us). R2 must not return
to the filtered vref, because its current changes by about 0.3 uA between bits
and the divider's 42 kOhm would turn that into a 12 mV step that pd then
follows for microseconds.

All bias comes from the 10 uA into ib. A cascoded leg at the divider's vdd/2
tap sets 20 uA in a PMOS reference for the tail and for the cascode-gate
generator, a replica diode on 35 kOhm that holds the folding nodes near
0.35 V. Mirror devices use equal finger widths. The ib, PMOS reference and
cascode-gate nodes each carry a 2.4 pF cap_cmim, because the folding nodes
swing by about 1 V per volt of input far from balance and would otherwise
couple into them through gate-drain capacitance.

Ports
-----

====== ========= ==================================================
pin    direction function
====== ========= ==================================================
vdd    supply    3.0 to 3.6 V
vss    ground    substrate
ib     input     10 uA from the bias block into an NMOS diode
pd     input     non-inverting input, R2 to the return divider
aout   output    to the gate_driver follower
====== ========= ==================================================

Figures
-------

Loaded by gate_driver and sink, ideal 10 uA bias, sink at 15 mA, from
``make loop_amp_ac`` (``design/results/loop_amp_ac.txt``). The input
difference is pd - vref for the stated sink current.

========================== ======= ======= ======= =======
figure                     tt      ss_hot  ss_cold ff_cold
========================== ======= ======= ======= =======
gain A                     9.5     8.2     10.6    8.5
-3 dB frequency (MHz)      275     244     273     311
output pole (MHz)          281     250     278     311
folding pole (MHz)         986     910     1114    944
input difference, 4.6 mA   -49 mV  17 mV   18 mV   -120 mV
input difference, 27 mA    11 mV   97 mV   74 mV   -60 mV
output range (V)           0.43 to 0.25 to 0.19 to 0.98 to
                           3.30    3.00    3.00    3.60
supply current (mA)        1.457   1.445   1.416   1.470
========================== ======= ======= ======= =======

Inside the loop A ranges from 7.8 (ss_hot, '1' at eta 0.08, aout near the
top) to 11.9 (ss_cold) with the ideal bias, and from 7.8 to 10.4 with the bias
block, whose constant-gm current falls to 7.5 uA at ss_cold. The input
difference sets the static error of the '0' level (difference over R2 plus the
return divider), at most 0.7% of 95 uA at ff_cold.

Layout
------

The layout is drawn by draw_loop_amp in layout/core.py, which ``make layout``
runs to write build/layout/loop_amp.gds. Every device is a kit PCell from
SG13_dev (nmosHV, pmosHV, rppd, rhigh, cmim), made one at a time in the
klayout module and placed by gdstk. Gate bars, straps, ties and wiring are
drawn by the same script. The cell is 164.0 um wide and 212.7 um high
(34,883 um\ :sup:`2`), and the seven MIM units take about half of that.

.. image:: ../layout_loop_amp.png
   :width: 60%

The picture is made by
``klayout -zz -r layout/picture.py -rd gds=build/layout/loop_amp.gds -rd png=doc/layout_loop_amp.png``.

Floorplan
~~~~~~~~~

The transistors sit at the lower right in three blocks, stacked from the
bottom. The NMOS block, inside a p+ ring on vss, holds the two folding rows
and the cascode row. Above it the input pair has its own n-well on tail with
an n+ ring. The tail mirror row sits at the top in the vdd well, also inside
an n+ ring. Every row of actives lies between two ties, a ring side or a tie
strip across the block. One ThickGateOx shape covers all three blocks.

The resistors fill the lower left. The 22 divider columns stand at a 2 um
pitch, then R2, then the two loads beside the cascode row, whose drains reach
them on Metal3. casc_shift (135 um) lies along the bottom edge. The capacitors
fill the top. The vref filter is a 2 by 2 array of 55 um units and the three
40 um holds stand in a column on its right. The bottom plates of the filter,
hold_ib and hold_casc form one vss Metal5 plane. hold_pref's bottom plate is
vdd and is kept 1 um clear of that plane. Top plates leave on TopMetal1 to
Metal5 islands, and the holds are wired down the right edge on Metal4.

Metal1 and Metal2 wire the devices and the divider chains. Metal3 carries the
buses along each row, and Metal4 the connections between blocks. The ports are labelled in the
top cell.

===== ====== =================================================
port  layer  place
===== ====== =================================================
vdd   Metal4 supply line above the dividers
vss   Metal4 line at the NMOS ring's left side
ib    Metal3 ib line right of the NMOS block
pd    Metal4 line from R2's upper head to the pair's gates
aout  Metal3 cascode drain bus at xload_ref
===== ====== =================================================

Matching
~~~~~~~~

=================== =========================================================
devices             arrangement
=================== =========================================================
xin_pd, xin_ref     one row of 8-finger units, D A B B A A B B A D, common
                    centroid; the 2-finger dummies have gate, drain and source
                    on tail
xfold_pd, xfold_ref two rows of seven 11-finger units, A B A B A B A over
                    B A B A B A B, on one ib bar; the centroids agree in x and
                    lie 0.38 um apart in y; xdiode and xpref_sink end the rows
xcasc_pd, xcasc_ref A B B A of 10-finger units on one casc bar, with
                    xcasc_diode on the same bar
xtail, xpref        tail, tail, pref, tail, tail on one pref bar, xcasc_source
                    at the end
xload_pd, xload_ref side by side, same orientation, heads at equal heights
dividers            vref and return units alternate column by column, with a
                    dummy rppd at each end tied to the supply next to it
=================== =========================================================

The matched nets run on parallel Metal3 buses of equal width across their
arrays, and each unit reaches its bus through the same via stack. The fold
nodes are joined between rows by one Metal4 link each. drain_pd's bus runs
3 um further than aout's, to the outer load.

Devices drawn as units
~~~~~~~~~~~~~~~~~~~~~~

The schematic is unchanged. LVS merges the parallel units back to the
schematic's devices (xin_pd and xin_ref from four units each, the folding
sinks from seven, the cascodes from two, xtail from four). xfilter is drawn as
four parallel 55 um by 55 um cap_cmim units, because the kit allows at most
5625 um\ :sup:`2` for one MIM (MIM.g) and 110 um by 110 um is 12,100. The
area is the same, and the extracted netlist has 17.6 fF more perimeter
capacitance on vref than the schematic (0.1 %).

Verification
~~~~~~~~~~~~

All results below are from ``signoff run signoff/loop_amp.toml`` and
``signoff sim signoff/loop_amp.toml amp_ac --corner CORNER --schematic``.

===================== ===================================================
check                 result
===================== ===================================================
KLayout DRC           no violation (the kit's main and maximal decks)
LVS                   netlists match uniquely, 31 devices and 16 nets
                      after merging
extraction            capacitance only, 1049 fF of wiring, 18 fF on aout
===================== ===================================================

The amp_ac bench (benches/amp_ac.sp) closes the loop at DC with the bias
block, gate_driver, the sink and the laser model, and a 1.03 mA source into
pd stands for steering in the '1' state. The loop then sets aout and the sink
current exactly as in the IP. A small-signal current into pd drives the AC run
and the bench prints the -3 dB point of v(aout)/v(pd), which does not depend
on how pd is driven. It runs at monitor gains of 0.16 and 0.08, and both
values are judged. The measurement is in benches/models/bandwidth.spice, with
its known-answer test in tests/test_bandwidth.py.

======== ========= ============ ============ ============ ============
corner   sink (mA) schematic    extracted    schematic    extracted
         0.16/0.08 0.16 (MHz)   0.16 (MHz)   0.08 (MHz)   0.08 (MHz)
======== ========= ============ ============ ============ ============
tt       13.6/20.0 237.8        228.3        239.0        228.8
ss_hot   20.4/26.8 215.8        200.5        216.1        198.9
ss_cold  10.4/16.9 221.3        211.6        222.9        212.4
ff_cold  10.4/16.9 265.2        257.7        266.3        258.3
======== ========= ============ ============ ============ ============

The lowest extracted bandwidth is 198.9 MHz at ss_hot, against at least
177 MHz. signoff reports the row as met on the schematic, because bias,
gate_driver and sink are simulated from their SPICE netlists until they are
drawn.

Layout failures met
~~~~~~~~~~~~~~~~~~~

- The lower folding row's sources were drawn up to the upper row's tie, across
  the ib bar, because the script told the rows apart by comparing coordinates
  that differed by rounding. KLayout reported it as M1.b at the bar's end. The
  rows are now kept as lists.
- The tie pieces of each guard ring stopped 0.02 um short of one another at
  the corners (M1.b notches). Each ring now has a closed Metal1 frame.
- The reference cascode's source and drain plates were 0.20 um apart (M2.b,
  0.21 um). They are now 0.30 um apart.
- A dummy divider's upper head had a Via1 from its tie and two from the vdd
  stack (V1.b). The tie now uses the stack.
- LVS found vdd shorted to vss. hold_pref's vdd bottom plate abutted the
  filter's vss Metal5 plane. The holds moved 1 um to the right, and a Metal5
  strip joins hold_ib and hold_casc to the plane.

Unmet targets
-------------

- The output pole is 250 to 311 MHz against 350 MHz and the folding pole 0.91
  to 1.11 GHz against 1.5 GHz. The input pair needs its width for gm at
  0.4 mA, and its drain capacitance sets the folding pole. Both poles are in
  the loop runs.
- The gain spread is 1.29 over corners with the ideal bias, against 1.1. The needed aout is referred to ground (gate plus
  the follower's vgs) while the balance point hangs from vdd, so at ss_hot
  (3.0 V, hot laser) the pair runs far from balance.
- The supply current is 1.457 mA at tt against 1.40 mA.

Design failures met
-------------------

- The folding sinks carried 0.41 mA instead of 0.65 mA, because their 13 um
  fingers and the 2 um diode had different current densities. All mirrors now
  use equal finger widths.
- The PMOS reference took 24.7 uA instead of 20 uA from channel-length
  modulation (2.3 V against 0.8 V of vds). Its NMOS is now cascoded from the
  vdd/2 divider tap.
- With a 0.9 mA tail and 0.65 mA folding sinks the amplifier lost lock at
  ff_cold in the '0' state. It could not pull aout to 1.45 V at 3.6 V because
  the pd-side folding node took more current than its sink. The tail is now
  0.8 mA and the sinks 0.7 mA.
- With R2 returned to vref, the first '0' bit was 4% high and still 2.8% high
  280 ns later (R2's current stepping vref). R2 now returns to its own
  divider.
- The first '0' bit at ss_hot was 3.4% low while the bias nodes recovered
  from the folding-node swing. The bias nodes are now held by cap_cmim.
- With the core extracted, the loop's gain margin was 10.4 dB at tt with eta
  0.16 in the '1' state, against the 10 dB row, because the phase reached
  -180 degrees at 156 MHz with the loop only 10.7 dB down. The loads went from
  37 um to 34 um. The gain margin is now 11.7 dB there and the phase margin
  68.5 degrees, and the lowest crossover fell from 18.4 MHz to 16.4 MHz
  (``signoff sim signoff/portlase.toml loop`` at the four corners).
