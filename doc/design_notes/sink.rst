sink
====

Design
------

The sink is 100 identical units of an sg13_hv_nmos (w=30u, l=0.45u, ng=2)
with an rppd degeneration of w=2u, l=10.5u per unit (1.39 kOhm at tt), written
as m=100 on both kit devices. The common source resistor is therefore 13.9 Ohm
at tt to PGND, and the body is at vss. The window block copies one unit as its
1/100 replica.

The degeneration keeps gm_eff, the sink current's slope against GATE, within
31 to 48 mS over the currents an in-range laser needs at each corner (7.7 to
20 mA at tt, 14.6 to 26.9 mA at ss_hot, 4.6 to 16.9 mA cold). That holds the
loop product A Asf gm_eff inside 0.29 to 0.48 S.

Ports
-----

====== ========= ==================================================
pin    direction function
====== ========= ==================================================
gate   input     from gate_driver
ldk    output    sink drain, to the laser cathode
pgnd   ground    source return, bonded apart from vss
vss    ground    body and resistor substrate
sense  output    top of the degeneration, the drive limit's input
====== ========= ==================================================

Figures
-------

ldk at 1.2 V, the lowest it sees at 30 mA from a 3.0 V laser supply.

============================== ======= ======= ======= =======
figure                         tt      ss_hot  ss_cold ff_cold
============================== ======= ======= ======= =======
gm_eff at 4.6 mA (mS)          31.1    26.8    31.3    35.6
gm_eff at 14.6 mA (mS)         41.4    36.2    40.1    46.9
gm_eff at 27 mA (mS)           45.8    40.2    43.7    51.8
degeneration (Ohm)             13.9    15.5    15.2    12.5
gate voltage at 32 mA (V)      1.436   1.569   1.565   1.307
gate capacitance at 15 mA (pF) 2.95    2.90    2.80    3.04
vds / vdsat at 30 mA (V)       0.78 /  0.74 /  0.75 /  0.83 /
                               0.24    0.29    0.22    0.21
ldk for 99% of 30 mA (V)       0.99    1.00    0.98    1.00
============================== ======= ======= ======= =======

Unmet targets
-------------

gm_eff misses 34 to 50 mS over the full 4.6 to 27 mA range. At 4.6 mA it is
26.8 mS at ss_hot, 31.1 at tt and 31.3 at ss_cold, and at 27 mA it is 51.8 mS
at ff_cold. One degeneration cannot meet both ends, because the device adds
about 22 Ohm of 1/gm at 4.6 mA and 105 C but 7 Ohm at 27 mA and -40 C, and the
rppd corners move the resistor the same way. Over the in-range currents only
ss_cold at 4.6 mA is under 34 mS, by 8%. The loop runs keep the product inside
its budget at every corner and state.

Design failures met
-------------------

- 100 units of 30u on 2u x 11u resistors gave 26 to 35 mS at 4.6 mA, under
  34 mS at every corner but ff_cold. The resistor was shortened to 10.5u,
  which centres the in-range spread on the loop budget but does not close the
  full-range miss.
