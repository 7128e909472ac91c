window
======

The window tells the test sequencer whether the laser can be served. Its lower decision compares the sink gate with
the gate voltage of a 1/100 replica of the sink at 2 mA, below the smallest in-range '0' of 4.6 mA, so the threshold
tracks the sink over process, supply and temperature. Its upper decision is the drive limit's engaged flag. A laser
that needs more than the limit engages it at '1' and reads outside the window at every corner. in_window is high
while GATE is above the lower threshold and the limit is not engaged, and only in test mode.

An earlier version had a second comparator on GATE against a replica at 32 mA. With the drive limit placed near
28.5 mA, such a threshold would have to sit in a gap of about 35 mV of GATE, against replica chains that spread by
5% over the corners and by some 17 mV with mismatch, so it was removed.

Circuit
-------

In test mode the steering block sources Iset1/4 (257.5 uA at the tested Iset1) into iwin, where it flows in an NMOS
diode of 32 units (l 2 um). One unit copies 8 uA into a PMOS diode of two units, and a PMOS copy of 5 units gives
20.1 uA, 0.078 times iwin. A diode-connected NMOS in series with the copying unit lowers its drain towards the
diode's own voltage, which halves its channel-length error.

The current flows in a diode-connected replica unit of the sink (one sg13_hv NMOS unit with one rppd unit to vss).
The unit is set by parameters at the top of the netlist, which must equal the sink's own unit:

.. list-table:: Replica unit
   :header-rows: 1

   * - parameter
     - value
     - meaning
   * - replica_w, replica_ng, replica_l
     - 30 um, 2, 0.45 um
     - NMOS unit, 1/100 of the sink
   * - replica_rw, replica_rl
     - 2 um, 10.5 um
     - rppd unit, 100 times the sink's degeneration (1.4 kOhm)

The comparator has an sg13_hv PMOS input pair (w 4 um, l 0.45 um, bodies tied to the tail) with an NMOS mirror
load and a common-source second stage, both at 5 uA from the 10 uA bias. A PMOS pair suits the threshold near
0.7 V. The second stage gives a rail-to-rail level to a three-input NAND of the lower decision, the inverted engaged
flag and tmode. A cross-coupled stage of sg13_hv NMOS pull-downs and sg13_lv PMOS keepers on VDDL, followed by an lv
inverter, shifts the result down to in_window.

With tmode low the bias branch is switched off, its PMOS gate is pulled to VDD, the comparator output and the
second stage are parked low, and the NAND holds in_window low. iwin is zero in that state, so the block draws only
leakage. The engaged flag is a VDD-level output of drive_limit that is low unless the limit sinks more than about
10 uA, so it is read only through the NAND in test mode.

.. list-table:: Ports
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 3.0 V to 3.6 V and ground
   * - vddl
     - supply
     - 1.08 V to 1.32 V, output level
   * - ib
     - bias
     - 10 uA sourced into the block's NMOS diode
   * - iwin
     - current input
     - Iset1/4 from steering in test mode, zero otherwise
   * - tmode
     - input
     - VDD-level test mode
   * - gate
     - input
     - sink gate, about 3 fF of load
   * - engaged
     - input
     - VDD-level, high while the drive limit is engaged
   * - in_window
     - output
     - VDDL-level, high in test mode while GATE is above the threshold and the limit is not engaged

Performance
-----------

The threshold comes from an operating point with iwin at 257.5 uA and the engaged flag low. The equivalent sink
current is that of a 100-unit sink with the same parameters, its gate at the threshold and its drain at 1 V. The
transient run drives GATE from 150 Ohm with 3 pF, ramps it at 0.08 V/us from 0.4 V to 2.0 V and back, steps it,
and drives the engaged flag high from 50 us to 52 us with GATE inside. Response is the delay from a GATE step, from
tmode rising with GATE inside or from an edge of the engaged flag, to in_window. The figures are those of
``design/results/window_engaged.txt``.

.. list-table:: Design runs
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - lower threshold (V)
     - 0.695
     - 0.715
     - 0.802
     - 0.659
   * - lower threshold as sink current (mA)
     - 2.24
     - 2.18
     - 2.14
     - 2.34
   * - lower trip on the ramps, up and down (V)
     - 0.700, 0.691
     - 0.720, 0.710
     - 0.806, 0.797
     - 0.663, 0.655
   * - response to tmode rising (ns)
     - 12.7
     - 13.3
     - 13.4
     - 12.0
   * - slowest response to a GATE step (ns)
     - 12.3
     - 13.2
     - 14.1
     - 11.2
   * - response to the engaged flag, slowest edge (ns)
     - 1.6
     - 1.8
     - 1.7
     - 1.5
   * - current in test mode (uA)
     - 41.0
     - 39.9
     - 40.2
     - 42.5
   * - current with tmode low (nA)
     - 0.008
     - 0.15
     - 0.98
     - 0.05
   * - GATE disturbance at tmode rising (mV)
     - 0.17
     - 0.15
     - 0.12
     - 0.15

The ramp trips lie about 5 mV either side of the operating-point threshold. This is the comparator's delay of about
60 ns at 0.08 V/us, since there is no hysteresis. The currents exclude iwin and the 10 uA bias, so the block draws
about 300 uA in test mode with iwin, within the 0.35 mA budgeted. The threshold must be rerun whenever the sink's
unit changes.

Limitations
-----------

The equivalent threshold current is 2.1 mA to 2.3 mA rather than 2 mA. The replica runs at 20 uA in weak inversion
with its drain at its gate, while the sink's drain sits higher, and drain-induced barrier lowering raises the sink's
current at the same gate voltage.

Design notes
------------

The first version used a single-stage comparator followed by an inverter. With GATE at 0.4 V the lower comparator's
output rose only to its tail, about 1.3 V, below the inverter's threshold, so in_window read high below the lower
threshold. A common-source second stage on each comparator now gives rail-to-rail levels.

In the same version the output parking released before the comparators were biased, and in_window pulsed high for
13 ns when tmode rose. The second stages are now parked low, so the NAND sees "outside" until both comparators have
decided.
