==================
portlase datasheet
==================

portlase is a DC to 10 Mb/s laser diode driver for IHP SG13G2 (sg13_hv devices, 3.0 V to 3.6 V, -40 C to
105 C), made for an industrial fiber link in place of an RS485 copper hop. An automatic peak-to-peak control loop
forces the back-facet monitor photodiode current to Iset1 during a '1' and to Iset0 during a '0', within each
bit, so the extinction ratio follows the ratio of the two set resistors (10.35 dB at the tested currents) with no
line coding and no average-power loop. A drive limit keeps the laser current at or below I_max, a fixed multiple
of Iset1, in every mode. A TEST pin and a 10 MHz tester clock run a production test that tells whether the sink
can serve the laser.

Function
========

The data bit selects Iset1 or Iset0, which the steering block sources into the PD pin. The photodiode takes the
monitor current out of the same node, and the difference flows in R2 (100 kOhm on chip) and the external CPD
(200 pF), which set the loop's dominant pole. The loop amplifier compares PD with VREF and drives a source-degenerated
sink through a source follower until the monitor current equals the selected set current. The drive limit senses
the sink current across its degeneration, Kelvin to PGND, and pulls the amplifier output down once it passes
I_max.

At power-up and on the return from a supply dip, drive_hold keeps the amplifier output low until the bias is good,
the ISET1 copy carries current and VDD is above 2.1 to 2.4 V, then waits about 3 us and lets PD rise under
a clamp level that climbs at about 0.045 V/us, so the drive rises at a rate that the drive limit follows. The bias starts
from any state with the supply up, since a trickle into its core runs until a copy of the core current turns it
off.

::

   DIN --> input_buffer --> data_select --> steering ==Iset1 or Iset0==> PD --+-- CPD 200 pF, photodiode
                                ^             ^    ^                          |
                    TMODE,TDATA |         ISET1    ISET0                   R2 +--> (+)
                                |                                             |      loop_amp --> gate_driver --> GATE
   TEST,TCLK --> sequencer -----+                                     VREF ---+--> (-)   ^                       |
   PASS,DONE <-- sequencer <-- IN_WINDOW <-- window <-- engaged -- drive_limit --+        |                       |
                                                ^                     ^                   +-- pull-down           |
                                                +--------------- GATE +-- sense <-- sink <------------------------+
                                                                                      |
                                                                                     LDK (laser cathode), PGND

Pins
====

.. list-table::
   :header-rows: 1

   * - pin
     - domain
     - function
   * - VDD, VSS
     - 3.0 V to 3.6 V
     - analog supply and ground
   * - PGND
     -
     - sink return, bonded apart from VSS
   * - VDDL
     - 1.08 V to 1.32 V
     - sequencer and level shifters
   * - DIN
     - VDD
     - data, threshold at VDD/2
   * - ISET1, ISET0
     - about VDD/11
     - set currents, from external resistors to a reference
   * - PD
     - VDD
     - photodiode cathode and CPD
   * - LDK
     - VDD
     - laser cathode, at most I_max
   * - TEST, TCLK
     - VDDL
     - production test enable (low resets the sequencer) and 10 MHz tester clock
   * - PASS, DONE
     - VDDL
     - test result, valid while DONE is high

Operating conditions
====================

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - unit
   * - VDD
     - 3.0
     - 3.3
     - 3.6
     - V
   * - VDDL
     - 1.08
     - 1.2
     - 1.32
     - V
   * - junction temperature
     - -40
     - 27
     - 105
     - C
   * - Iset1
     -
     - 1.03
     -
     - mA
   * - Iset0
     -
     - 95
     -
     - uA
   * - CPD
     - 200
     - 200
     -
     - pF
   * - laser drive, in range
     - 4.6
     -
     - 26.9
     - mA
   * - data rate
     - 0
     -
     - 10
     - Mb/s

The loop is specified with CPD at 200 pF. The ``make cpd_min`` runs use the schematic core (60.2 degrees at tt with
140 pF, ``design/results/cpd_min_*.txt``). With the extracted core, 140 pF fails the specification's 60 degree
phase-margin limit at tt, so no lower CPD is supported.

Set currents
============

Each ISET pin is held at VDD/11 (0.300 V at 3.3 V, 0.273 V to 0.327 V over supply) by a flipped voltage follower
that sinks the pin current. With a resistor R from a reference VR,

    Iset = (VR - VDD/11) / R

so the tested currents come from 2136 Ohm and 23160 Ohm to 2.5 V. The pin voltage follows the supply, so Iset
moves by 1.25 % at each end of the supply range. The extinction ratio is Iset1/Iset0, the ratio of the two
resistors' currents.

The drive limit and the window are fixed multiples of the ISET1 pin current.

.. list-table::
   :header-rows: 1

   * - quantity
     - relation
     - at the tested Iset1
   * - I_max
     - 27.22 to 27.36 times I(ISET1) over the corners
     - 27.69 mA to 28.53 mA
   * - window, lower threshold
     - the gate voltage of a 1/100 sink replica at 0.0195 times I(ISET1)
     - 2.14 mA to 2.34 mA of sink current with LDK at 1 V, 2.40 mA to 2.65 mA with LDK at 1.5 V
   * - window, upper decision
     - the drive limit engaged
     - I_max
   * - window, out-of-regulation decision
     - PD above 4/9 of VDD, 0.14 VDD above VREF
     - 0.43 V to 0.52 V above VREF

An open ISET1 pin leaves I_max at about 70 uA, so the laser stays dark. The I_max figures come from the limit bench
of ``signoff run signoff/portlase.toml``, the thresholds with LDK at 1 V and the PD threshold from the window
design runs (``design/results/window_thresholds.txt``, ``make window_regulation``) and those at 1.5 V from the
model's block runs (``design/results/model_parameters.txt``).

Electrical characteristics
==========================

The tables come from ``signoff run signoff/portlase.toml`` (in ``bash .ci/run`` of a clean clone of commit 1051b2a) at the corners tt (3.3 V, 27 C), ss_hot (3.0 V,
105 C), ss_cold (3.0 V, -40 C) and ff_cold (3.6 V, -40 C), with the drawn core (loop_amp and steering) extracted
for capacitance and the other blocks as schematics, and are written by ``python3 -m portlase.datasheet`` from that
run's values (``make datasheet_table``). Min and max are taken over every run of the row, and typ is
the median of the tt runs. The bench laser has a threshold of 4 mA at -40 C to 14 mA at 105 C and a monitor gain
(eta) of 0.08 or 0.16 mA/mA, and a weak laser has 0.03 mA/mA. The settled errors are measured on the track
pattern (ten '1' bits, then 0100110001110100, at 10 Mb/s), at 80 % of each bit from the tenth on, and hold for
that pattern only.

.. include:: characteristics.rst

DIN's threshold is half the supply, so a TTL source (0.4 V to 2.4 V) is cut above its 1.4 V midpoint and each '1'
is shortened, most at 3.6 V (ff_cold), where the pulse-width distortion reaches 10.8 ns against 0.68 ns with
rail-to-rail levels. The TTL row is printed only and gates nothing.

The two '0' to '1' edge rows of the drive limit are above 30 mA. The limit's loop catches a slow rise within a
fraction of a milliampere, but a weak laser's edge rises at about 1 mA/ns and passes I_max before the limit acts.
Three designs of a ceiling on the follower input were tried beside the limit (``make ceiling_attempts``), and none
kept both edges under 30 mA without drawing current from an in-range '1', so the product has none.

The mismatch rows of the drive limit have 29 of 30 samples, because sample 28 finds no operating point (see the
design notes). In the other 29, I_max is 27.50 to 28.76 mA and the pull-down at the worst in-range '1' 0.036 to
0.110 uA.

Monitor overshoot with an in-range laser (eta 0.08) on the start-up ramp (``startup`` bench, same run) is 0.24 % at
tt, 0.08 % at ss_hot, 0.10 % at ss_cold and 20.5 % at ff_cold, and 22.8 % at ff_cold with the laser anode already
up (``startup_anode``). In the supply dip (VDD from its corner value to 1.2 V for 20 us and back in 5 us) it is 0.24 %
at tt, 0.08 % at ss_hot, 0.10 % at ss_cold and 48.2 % at ff_cold. The drive stays at most 28.9 mA (ss_hot, eta 0) in
all of them, because drive_hold releases the drive at a rate that the limit follows. A weak or missing monitor
current (eta 0.03 or 0) never reaches Iset1, and the drive then rests at I_max.

Production test
===============

TEST high starts the sequence. The sequencer forces a '1' and then a '0' and reads IN_WINDOW, which is high while
GATE is above the lower threshold, the drive limit is not engaged and PD is below the out-of-regulation threshold.

.. list-table::
   :header-rows: 1

   * - step
     - TCLK cycles
     - time at 10 MHz
   * - TEST synchronised, TMODE high, TDATA = 1
     - 2
     - 0.2 us
   * - settle, then IN_WINDOW high for 4 consecutive samples
     - 32 + 4
     - 3.6 us
   * - TDATA = 0, settle and sample
     - 32 + 4
     - 3.6 us
   * - DONE high, PASS high only if all eight samples were high
     - 1
     - 7.5 us in all

TEST must rise only after the drive has locked, at least 20 us after the start of a 5 us supply ramp (lock takes
at most 14.0 us in the lock time row). A test started sooner can read PASS high for a weak laser. DIN should be high
when TEST rises. With DIN low, the test's first forced '1' is a '0' to '1' edge, and with a weak laser the drive
then passes 30 mA, as in the '0' to '1' edge rows.

TEST low resets the sequencer at once. An in-range laser reads PASS high, and a weak laser, an open photodiode or
a dead laser engages the limit at '1' and reads PASS low, both with DONE high. A laser that the sink cannot serve
below I_max, such as an open cathode or a laser whose forward voltage leaves the sink out of regulation, lets the
monitor current fall short, so PD rises to VDD and the test reads PASS low.

.. image:: test_sequence_tt.png

Layout
======

.. list-table::
   :header-rows: 1

   * - block
     - area
     - source
   * - loop_amp
     - 34,883 um2
     - ``signoff run signoff/loop_amp.toml``, drawn by ``layout/core.py``
   * - steering
     - 29,255 um2
     - ``signoff run signoff/steering.toml``, drawn by ``layout/steering.py``
   * - sequencer
     - 63 cells, 1,227 um2 in a 94.7 um square
     - ``make sequencer_flow`` (stock ORFS flow)

The other blocks are not drawn yet.

.. image:: layout_loop_amp.png

.. image:: layout_steering.png

Plots
=====

Drive and monitor current on PRBS7 at tt, eta 0.08 (``make main``, schematic core):

.. image:: prbs7_tt.png

Loop gain at the case with the lowest phase margin, tt, eta 0.16, '1' (``make plots``, extracted core):

.. image:: loop_gain_tt.png

Start-up on the 5 us supply ramp at ss_hot, where the drive peaks highest (``make plots``, extracted core):

.. image:: startup_ss_hot.png
