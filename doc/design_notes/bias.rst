bias
====

The bias block is a constant-gm reference that gives each of the six consumers one 10 uA current, sourced from
vdd into the consumer's ib pin. Each consumer takes it in an sg13_hv NMOS diode and scales it as it needs. A
VDD-level output, bias_good, is high while the core runs.

Design
------

The core is a beta multiplier. An NMOS diode (xdiode, 24u/2u) and an NMOS four times as wide (xwide) with a
7.6 kOhm rppd resistor in its source share a gate, and a 1:1 PMOS mirror (28u/2u) forces equal currents in the
two branches. The current then makes the gm of xdiode about 1/R, so the gain of every stage that is loaded by an
rppd resistor and biased from this block depends on resistor ratios rather than on process. The current itself
moves with process, temperature and the resistor corner, as a constant-gm current does.

The six outputs are copies of the PMOS diode with 40u/1u cascodes. The cascode gate is two PMOS diodes below vdd,
the upper one equal to the mirror device, so each output device keeps about one vsg of drain voltage. The outputs
stay within 1 % of their current up to 2.7 V at 3.0 V, well above the 0.6 to 1.0 V of the consumer diodes.

Start-up and bias_good
~~~~~~~~~~~~~~~~~~~~~~

The core also has a state with no current, and it can rest there with the supply up. The start-up is therefore
level-sensitive. xsense, half a copy of xdiode, compares the core current with a reference of about 2 uA at tt
from three 0.5u/8u PMOS devices in series with their gates at vss. While the core carries less than about twice
that reference, the sense node stays high, the inverter output bias_good is low, and xtrickle, a 0.5u/8u PMOS
with its gate on bias_good, feeds several microamperes into nbias. The core's own loop gain takes it from there.
Once the copy wins, the sense node falls, bias_good rises and the trickle is off with its gate at vdd, so the
start-up puts no current into the running core. The reference keeps flowing through xsense, which adds 1.2 to
3.1 uA to the supply current of the block.

bias_good rises when the core current passes 21 to 56 % of its value at the corner (the good_threshold run
below), and it is high over the whole supply range above 3.0 V. At a supply below about 1 V the sense node is
not driven and bias_good follows vdd. Nothing downstream can drive the laser there, and drive_hold counts only
a bias that carries current.

Ports
-----

============= ========= =========================================
pin           direction function
============= ========= =========================================
vdd, vss      supply    3.0 to 3.6 V and ground
ib_buffer     output    10 uA into input_buffer
ib_steering   output    10 uA into steering
ib_amp        output    10 uA into loop_amp
ib_driver     output    10 uA into gate_driver
ib_window     output    10 uA into window
ib_hold       output    10 uA into drive_hold
bias_good     output    VDD level, high while the core runs
============= ========= =========================================

Figures
-------

Schematic, each output into an NMOS diode like its consumer's, 40 fF of wire load on each output (``make
bias_runs``, ``design/results/bias_op.txt``, ``bias_startup.txt``, ``bias_good_threshold.txt`` and
``bias_compliance.txt``). The fast and hot column is the ff libraries at 105 C and 3.0 V
(``design/run_deck.sh design/bias/op_fast_hot.sp ff_cold`` and ``startup_fast_hot.sp``). The restart and sweep
rows come from ``signoff sim signoff/portlase.toml bias_restart bias_sweep`` at the four corners and from ``make
crossings`` (``design/results/crossings_bias_restart.txt``) for the fast and hot case.

=================================== ======= ======= ======= ======= ==========
figure                              tt      ss_hot  ss_cold ff_cold fast, hot
=================================== ======= ======= ======= ======= ==========
output current, uA                  10.01   10.34   7.54    10.25   13.41
supply current, uA                  92.5    94.5    69.8    96.1    122.7
90 % of output, 5 us ramp, us       2.8     3.0     3.2     2.6     2.7
90 % of output, 100 us ramp, us     45      40      53      54      38
90 % of output, 1 ms ramp, us       450     397     530     541     381
vdd at 90 % of output, V            1.5-1.8 1.2-1.8 1.6-1.9 1.9     1.1-1.6
outputs within 1 % up to, V         3.02    2.69    2.74    3.34
bias_good rises at, % of the core   36      21      45      56      19
restart to 1 % after release, us    0.37    0.48    0.38    0.27    0.42
bias_good after release, us         0.10    0.15    0.11    0.07    0.12
=================================== ======= ======= ======= ======= ==========

The outputs agree to 0.001 % in the schematic. At tt the current is 9.86 uA at 3.0 V and 10.18 uA at 3.6 V, so
the supply moves it by 5 % per volt. The supply current counts the six outputs and the start-up reference. The
rising and falling DC sweeps of the supply agree within 0.0005 % above 3.0 V at every corner and crossing, and
bias_good stays at VDD over both. At the crossings bias_good rises at 19 to 64 % of the core current (slow and
cold at 3.6 V highest).

The restart bench holds nbias at ground through a bench switch with the supply up, which leaves every output at
about 2 nA, and lets go after 1 us. The same two benches on the earlier block, whose start-up only a supply
edge triggered (``make bias_previous``), show why the sweep alone is not enough. The earlier block's outputs
stay at 2 nA after the release at every corner, while its DC sweeps agree as well as the present ones, since
ngspice follows the subthreshold loop gain of the core into the running point at about 1 V of the rising sweep.

Design failures
---------------

* The first start-up was a 150 fF cap_cmim that lifted the gate of a start device while vdd rose. With the
  supply up and the core stopped, nothing restarted it, and a slow ramp worked only because the node held its
  charge. It is replaced by the trickle above.
* The first source resistor (l = 50 um) gave 12.5 uA at tt. The current scales as about the 1.4th power of the
  resistance in this moderate-inversion core, and l = 58.5 um gives 10.0 uA.
