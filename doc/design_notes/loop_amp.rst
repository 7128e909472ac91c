loop_amp
========

Design
------

loop_amp is a resistively loaded folded cascode. A PMOS pair (640u/0.45u each,
bodies on the tail) takes 0.8 mA from a PMOS tail and folds into two 0.7 mA
NMOS sinks. NMOS cascodes carry the difference into rppd loads of 4.8 kOhm to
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

Loaded by gate_driver and sink, ideal 10 uA bias, sink at 15 mA. The input
difference is pd - vref for the stated sink current.

========================== ======= ======= ======= =======
figure                     tt      ss_hot  ss_cold ff_cold
========================== ======= ======= ======= =======
gain A                     10.4    8.8     11.2    9.9
-3 dB frequency (MHz)      262     232     259     294
output pole (MHz)          267     237     263     295
folding pole (MHz)         987     906     1111    977
input difference, 4.6 mA   -34 mV  30 mV   27 mV   -97 mV
input difference, 27 mA    21 mV   105 mV  79 mV   -46 mV
output range (V)           0.30 to 0.21 to 0.15 to 0.76 to
                           3.30    3.00    3.00    3.60
supply current (mA)        1.456   1.442   1.414   1.467
========================== ======= ======= ======= =======

Inside the loop A ranges from 7.8 (ss_hot, '1' at eta 0.08, aout near the
top) to 11.9 (ss_cold) with the ideal bias, and from 7.8 to 10.4 with the bias
block, whose constant-gm current falls to 7.5 uA at ss_cold. The input
difference sets the static error of the '0' level (difference over R2 plus the
return divider), at most 0.7% of 95 uA at ff_cold.

Unmet targets
-------------

- The output pole is 237 to 295 MHz against 350 MHz and the folding pole 0.91
  to 1.11 GHz against 1.5 GHz. The input pair needs its width for gm at
  0.4 mA, and its drain capacitance sets the folding pole. Both poles are in
  the loop runs, whose phase margin is 66.7 degrees or more.
- The gain spread is 1.28 over corners with the ideal bias and 1.33 with the
  bias block, against 1.1. The needed aout is referred to ground (gate plus
  the follower's vgs) while the balance point hangs from vdd, so at ss_hot
  (3.0 V, hot laser) the pair runs far from balance.
- The supply current is 1.456 mA at tt against 1.40 mA.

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
