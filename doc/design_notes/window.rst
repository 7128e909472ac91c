window
======

The window comparator tells the test sequencer whether the sink gate lies between two thresholds. Each threshold is
the gate voltage of a 1/100 replica of the sink at a known current, so it tracks the sink over process, supply and
temperature. The upper threshold corresponds to 32 mA in the sink, between the 26.9 mA an in-range laser needs and
the 38 mA a weak laser needs. The lower one corresponds to 2 mA, below the smallest in-range '0' of 4.6 mA.
in_window is high while the lower threshold < GATE < the upper threshold, and only in test mode.

Circuit
-------

In test mode the steering block sources Iset1/4 (257.5 uA at the tested Iset1) into iwin, where it flows in an NMOS
diode of 32 units (l 2 um). One unit copies 8 uA into a PMOS diode of two units, and PMOS copies of 80 and 5 units
give 322 uA and 20.1 uA, 1.25 and 0.078 times iwin. A diode-connected NMOS in series with the copying unit lowers
its drain towards the diode's own voltage, which halves its channel-length error.

Each current flows in a diode-connected replica unit of the sink (one sg13_hv NMOS unit with one rppd unit to vss).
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

Two comparators have sg13_hv PMOS input pairs (w 4 um, l 0.45 um, bodies tied to their tails) with NMOS mirror
loads and a common-source second stage each, all at 5 uA from the 10 uA bias. PMOS pairs suit the low
threshold near 0.7 V, and the sweep from 0.4 V to 2.0 V gave correct decisions at every corner. The second stages
give rail-to-rail levels to a three-input NAND of the two decisions and tmode. A cross-coupled stage of sg13_hv NMOS pull-downs and sg13_lv PMOS keepers on VDDL, followed by an lv
inverter, shifts the result down to in_window.

With tmode low the bias branch is switched off, its PMOS gate is pulled to VDD, both comparator outputs and both
second stages are parked low, and the NAND holds in_window low. iwin is zero in that state, so the block draws only
leakage.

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
     - sink gate, about 5 fF of load
   * - in_window
     - output
     - VDDL-level, high while GATE lies between the thresholds in test mode

Performance
-----------

The thresholds come from an operating point with iwin at 257.5 uA. The equivalent sink current is that of a
100-unit sink with the same parameters, its gate at the threshold and its drain at 1 V. The transient run drives
GATE from 150 Ohm with 3 pF, ramps it at 0.08 V/us across both thresholds, and steps it between 0.4 V, 1.1 V and
2.0 V. Response is the delay from a GATE step, or from tmode rising with GATE inside, to in_window.

.. list-table:: Design runs
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - upper threshold (V)
     - 1.453
     - 1.573
     - 1.564
     - 1.338
   * - upper threshold as sink current (mA)
     - 32.5
     - 31.9
     - 31.6
     - 33.3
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
   * - upper trip on the ramps, up and down (V)
     - 1.458, 1.448
     - 1.578, 1.567
     - 1.568, 1.559
     - 1.343, 1.334
   * - lower trip on the ramps, up and down (V)
     - 0.700, 0.691
     - 0.720, 0.710
     - 0.806, 0.797
     - 0.663, 0.655
   * - response to tmode rising (ns)
     - 150
     - 145
     - 119
     - 147
   * - slowest response to a GATE step (ns)
     - 16.4
     - 15.8
     - 15.1
     - 16.8
   * - current in test mode (uA)
     - 379
     - 372
     - 370
     - 388
   * - current with tmode low (nA)
     - 0.06
     - 1.4
     - 0.7
     - 0.4
   * - GATE disturbance at tmode rising (mV)
     - 0.24
     - 0.21
     - 0.17
     - 0.21

The ramp trips lie about 5 mV either side of the operating-point thresholds. This is the comparators' delay of
about 60 ns at 0.08 V/us, since there is no hysteresis. The currents exclude iwin and the 10 uA bias. With the first
replica unit (w 20 um, rppd l 11.35 um, 1.5 kOhm) the upper threshold was 1.553 V at tt and 1.690 V at ss_hot, for
31.5 mA to 33.2 mA, so the thresholds must be rerun whenever the sink's unit changes.

Limitations
-----------

The test-mode current is 379 uA at tt against 0.35 mA. The two replicas alone carry 344 uA, so the budget leaves
6 uA for the mirrors and both comparators, which need about 35 uA.

The equivalent lower-threshold current is 2.1 mA to 2.3 mA rather than 2 mA. The replica runs at 20 uA in weak
inversion with its drain at its gate, while the sink's drain sits higher, and drain-induced barrier lowering raises
the sink's current at the same gate voltage.

Design notes
------------

The first version used a single-stage comparator followed by an inverter. With GATE at 0.4 V the lower comparator's
output rose only to its tail, about 1.3 V, below the inverter's threshold, so in_window read high below the lower
threshold. A common-source second stage on each comparator now gives rail-to-rail levels.

In the same version the output parking released before the comparators were biased, and in_window pulsed high for
13 ns when tmode rose. The second stages are now parked low, so the NAND sees "outside" until both comparators have
decided.
