window
======

The window tells the test sequencer whether the laser can be served. Its lower decision compares the sink gate with
the gate voltage of a 1/100 replica of the sink at 2 mA, below the smallest in-range '0' of 4.6 mA, so the threshold
tracks the sink over process, supply and temperature. Its upper decision is the drive limit's engaged flag. A laser
that needs more than the limit engages it at '1' and reads outside the window at every corner.

The out-of-regulation decision catches a laser that the sink cannot serve below I_max, such as an unbonded cathode
or a laser whose forward voltage leaves the sink in triode. The sink then carries less than the loop asks for, the
limit never engages and GATE rises to its top, so the other two decisions read inside. The monitor current falls
short of the set current, and the difference charges CPD until PD reaches VDD. The window compares PD with 4/9 of
VDD, which lies 0.14 VDD above the loop amplifier's VREF (0.3 VDD). In regulation PD stays less than 0.15 V above
VREF, edges included, and out of regulation it sits within about 0.1 V of VDD, so the threshold needs no matching
to the loop amplifier.

in_window is high while GATE is above the lower threshold, the limit is not engaged and PD is below the
out-of-regulation threshold, and only in test mode.

An earlier version had a second comparator on GATE against a replica at 32 mA. With the drive limit placed near
28.5 mA, such a threshold would have to sit in a gap of about 35 mV of GATE, against replica chains that spread by
5% over the corners and by some 17 mV with mismatch, so it was removed. A GATE threshold above I_max was not used
for the out-of-regulation decision either, because the ceiling on the loop amplifier output that the portlase
architecture plans (Beyond the specification) would hold GATE below it.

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

The lower comparator has an sg13_hv PMOS input pair (w 4 um, l 0.45 um, bodies tied to the tail) with an NMOS
mirror load and a common-source second stage, both at 5 uA from the 10 uA bias. A PMOS pair suits the threshold
near 0.7 V.

The PD threshold is the tap of a string of nine rhigh units (w 1 um, l 30 um, about 45 kOhm each), four below the
tap and five above it, with a PMOS switch at the top. The string takes about 8 uA in test mode. The PD comparator
has an NMOS input pair (w 4 um, l 0.45 um) with a PMOS mirror load, because its threshold lies near half of VDD,
and a PMOS common-source second stage whose output (regulated) is high while PD is below the threshold. Its tail
and its second-stage load are 5 uA copies of an NMOS diode that a PMOS copy of the switched bias feeds with 2.5 uA,
so they are off with tmode low. PD sees only the gate of one input device, about 3 fF against the 200 pF of CPD.

The second stages give rail-to-rail levels to a four-input NAND of the lower decision, the inverted engaged flag,
regulated and tmode. A cross-coupled stage of sg13_hv NMOS pull-downs and sg13_lv PMOS keepers on VDDL, followed by
an lv inverter, shifts the result down to in_window.

With tmode low the bias branch is switched off, its PMOS gate is pulled to VDD, and every output that could read
inside is parked at "outside". The lower comparator's output and second stage are parked low. The PD comparator's
first-stage output is parked at VDD, which holds its second stage low, and the NMOS bias and regulated are parked
low. The PD threshold string idles at vss, so after tmode rises PD reads out of regulation until the tap has risen
above it. The NAND holds in_window low. iwin is zero in that state, so the block draws only leakage. The engaged
flag is a VDD-level output of drive_limit that is low unless the limit sinks more than about 10 uA, so it is read
only through the NAND in test mode. The sg13_hv and sg13_lv subcircuits of the PDK compute every device's junction
areas and perimeters from w and ng, and the threshold run prints the smallest area of the devices that the PD
decision added (0.17 um2, so none is left at zero).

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
     - sink gate, about 4 fF of load
   * - engaged
     - input
     - VDD-level, high while the drive limit is engaged
   * - pd
     - input
     - PD node, about 3 fF of load
   * - in_window
     - output
     - VDDL-level, high in test mode while GATE is above the threshold, the limit is not engaged and PD is below
       its threshold

Performance
-----------

The thresholds come from an operating point with iwin at 257.5 uA, the engaged flag low and PD at 0.3 VDD, beside
a loop amplifier on its own supply for its VREF. The equivalent sink current is that of a 100-unit sink with the
same parameters, its gate at the threshold and its drain at 1 V. The transient run drives GATE from 150 Ohm with
3 pF, ramps it at 0.08 V/us from 0.4 V to 2.0 V and back, steps it, and drives the engaged flag high from 50 us to
52 us with GATE inside. PD is driven from 1 kOhm with 2 pF, ramped at 0.04 V/us from 0.3 VDD to 0.8 V above it and
back, and stepped to 30 mV below VDD. Response is the delay from a GATE or PD step, from tmode rising with GATE
and PD inside or from an edge of the engaged flag, to in_window. A third run starts from the operating point with
tmode low, GATE 0.9 V below VDD and PD 30 mV below VDD on 200 pF, as an open cathode leaves them, and raises
tmode. The figures are those of ``design/results/window_thresholds.txt``, ``design/results/window_sweep.txt`` and
``design/results/window_start.txt`` (``make window_regulation``).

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
   * - PD threshold (V)
     - 1.462
     - 1.327
     - 1.330
     - 1.596
   * - PD threshold above VREF (mV)
     - 472
     - 427
     - 430
     - 516
   * - PD trip on the ramps, up and down (V)
     - 1.464, 1.460
     - 1.330, 1.324
     - 1.332, 1.327
     - 1.598, 1.594
   * - response to tmode rising (ns)
     - 27.0
     - 28.7
     - 31.3
     - 26.7
   * - slowest response to a GATE step (ns)
     - 12.4
     - 13.3
     - 14.2
     - 11.3
   * - response to a PD step, leaving and entering (ns)
     - 16.8, 11.4
     - 16.4, 12.1
     - 16.0, 11.9
     - 17.1, 10.6
   * - response to the engaged flag, slowest edge (ns)
     - 1.6
     - 1.8
     - 1.7
     - 1.5
   * - highest in_window after tmode rises with PD high (V)
     - 0
     - 0
     - 0
     - 0
   * - current in test mode (uA)
     - 64.6
     - 61.3
     - 59.5
     - 69.5
   * - current with tmode low (nA)
     - 0.011
     - 0.20
     - below 0.001
     - 0.079
   * - GATE disturbance at tmode rising (mV)
     - 0.15
     - 0.14
     - 0.16
     - 0.14
   * - PD disturbance at tmode rising, 1 kOhm and 2 pF (mV)
     - 0.28
     - 0.25
     - 0.49
     - 0.54

The ramp trips lie about 5 mV either side of the operating-point threshold for GATE and 2.5 mV for PD. This is the
comparators' delay at the ramp rates, since there is no hysteresis. The response to tmode rising includes the rise
of the PD threshold string. The currents exclude iwin and the 10 uA bias, so the block draws about 335 uA in test
mode with iwin, within the 0.35 mA budgeted. The PD disturbance is that of a 2 pF node and is under 10 uV on the
200 pF of CPD. The thresholds must be rerun whenever the sink's unit changes.

The production test of an in-range laser, run on the whole chip through the sequencer with the core as
schematics (``design/runs/test_regulation.sp``, ``design/results/test_regulation_0.08.txt`` and
``design/results/test_regulation_0.16.txt``), keeps PD below the threshold over both levels and their edges, from
the first rise of regulated after tmode until DONE. The lowest margin comes at the '0' to '1' edge at the start of
the test.

.. list-table:: PD threshold less PD in the production test (mV)
   :header-rows: 1

   * - laser, level
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - eta 0.08, '1'
     - 416
     - 277
     - 361
     - 526
   * - eta 0.08, '0'
     - 478
     - 324
     - 421
     - 595
   * - eta 0.16, '1'
     - 432
     - 298
     - 379
     - 542
   * - eta 0.16, '0'
     - 495
     - 346
     - 439
     - 611

regulated stays high for the whole test at every corner and both monitor gains (0 ns read out of regulation).
The testmode bench with the cathode open and with a laser of 2 V more forward voltage reads PASS low with DONE
high at every corner, where the window without the PD decision read PASS high
(``design/results/window_regulation_attempt_0.txt``).

Limitations
-----------

The equivalent threshold current is 2.1 mA to 2.3 mA rather than 2 mA. The replica runs at 20 uA in weak inversion
with its drain at its gate, while the sink's drain sits higher, and drain-induced barrier lowering raises the sink's
current at the same gate voltage.

PD climbs by the monitor deficit over CPD, about 207 pF. A laser that misses its '1' by less than about 30 uA of
monitor current (3% of Iset1) does not lift PD by the 0.43 V of the threshold within the 3.2 us before the '1'
samples, and reads inside.

Design notes
------------

The first version used a single-stage comparator followed by an inverter. With GATE at 0.4 V the lower comparator's
output rose only to its tail, about 1.3 V, below the inverter's threshold, so in_window read high below the lower
threshold. A common-source second stage on each comparator now gives rail-to-rail levels.

In the same version the output parking released before the comparators were biased, and in_window pulsed high for
13 ns when tmode rose. The second stages are now parked low, so the NAND sees "outside" until both comparators have
decided.

The first PD comparator copied the lower one, a PMOS pair with its bodies on the tail, with the threshold string
switched at its bottom and its first-stage output parked at VDD. With tmode low the block drew 28 uA to 113 uA,
because VDD on that drain forward-biased its junction into the floating tail, whose other device then conducted
into the mirror (``design/results/window_regulation_attempt_1.txt``). With the first-stage output and regulated
parked low instead, in_window rose to VDDL for a few nanoseconds after tmode with PD near VDD, at every corner
(``design/results/window_regulation_attempt_2.txt``). The string idled at VDD, so the tap started above PD, and
the second stage's load came up before the slow tail of the PMOS pair had charged. Switching the string at its
top, so that the tap starts at vss, left the pulse at every corner, and the sweep's operating point failed at
ss_cold (``design/results/window_regulation_attempt_3.txt``). The NMOS pair, whose first-stage output parks at VDD
without a forward junction, holds in_window low until it has decided. Its regulated output rises by at most 6% of
VDD meanwhile.
