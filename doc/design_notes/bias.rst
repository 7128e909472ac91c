bias
====

The bias block is a constant-gm reference that gives each of the five consumers one 10 uA current, sourced from
vdd into the consumer's ib pin. Each consumer takes it in an sg13_hv NMOS diode and scales it as it needs.

Design
------

The core is a beta multiplier. An NMOS diode (xdiode, 24u/2u) and an NMOS four times as wide (xwide) with a
7.6 kOhm rppd resistor in its source share a gate, and a 1:1 PMOS mirror (28u/2u) forces equal currents in the
two branches. The current then makes the gm of xdiode about 1/R, so the gain of every stage that is loaded by an
rppd resistor and biased from this block depends on resistor ratios rather than on process. The current itself
moves with process, temperature and the resistor corner, as a constant-gm current does.

The five outputs are copies of the PMOS diode with 40u/1u cascodes. The cascode gate is two PMOS diodes below vdd,
the upper one equal to the mirror device, so each output device keeps about one vsg of drain voltage. The outputs
stay within 1 % of their current up to 2.7 V at 3.0 V, well above the 0.6 to 1.0 V of the consumer diodes.

The core also has a state with no current. At power-up a 150 fF cap_cmim lifts the kick node with vdd, and xstart
then pulls pbias down into nbias until both branches conduct. Once nbias is up, xsense discharges the kick node
and xstart sits at a gate-source voltage of -0.7 V. Nothing flows in the start-up circuit while the core runs. The
capacitor holds the kick node for the slowest ramp tested (1 ms) because only the leakage of xsense discharges it.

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
============= ========= =========================================

Figures
-------

Schematic, each output into an NMOS diode like its consumer's, 40 fF of wire load on each output. The fast and hot
column is the ff libraries at 105 C and 3.0 V.

=================================== ======= ======= ======= ======= ==========
figure                              tt      ss_hot  ss_cold ff_cold fast, hot
=================================== ======= ======= ======= ======= ==========
output current, uA                  10.01   10.34   7.54    10.25   13.41
supply current, uA                  80.5    83.0    60.4    82.8    107.9
90 % of output, 5 us ramp, us       2.4     2.5     3.0     2.4     2.1
90 % of output, 100 us ramp, us     45      40      53      54      38
90 % of output, 1 ms ramp, us       450     397     530     541     381
vdd at 90 % of output, V            1.5-1.6 1.2-1.5 1.6-1.8 1.8-1.9 1.1-1.3
outputs within 1 % up to, V         3.02    2.69    2.74    3.34
=================================== ======= ======= ======= ======= ==========

The outputs agree to 0.001 % in the schematic. At tt the current is 9.86 uA at 3.0 V and 10.18 uA at 3.6 V, so
the supply moves it by 5 % per volt. The start node returns to 0 V in every start-up run. The same ramps with the
gate of xstart tied to vss leave the core at 0.1 nA after the 5 us and 100 us ramps at tt, which shows that the
start-up is needed.

Design failures
---------------

* The first source resistor (l = 50 um) gave 12.5 uA at tt. The current scales as about the 1.4th power of the
  resistance in this moderate-inversion core, and l = 58.5 um gives 10.0 uA.
