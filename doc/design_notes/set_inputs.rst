set_inputs
==========

set_inputs takes the two set currents in at the ISET1 and ISET0 pins and hands each to its steering mirror as a
current sunk from the mirror's input (mirror1, mirror0). It also gives steering the 2.5 uA PMOS reference (pref)
and the Iset1/400 current of the cascode-gate chain (clamp_gate). It was part of steering until the mirrors were
drawn, and is kept apart so that the compensation of the pin loops can change without touching the drawn leaf.

Pin loops
---------

Each pin is held near 0.3 V by a flipped voltage follower. A common-gate NMOS (xcg1, xcg0) has its source at the
pin and its gate at gate_ref, and a 2.5 uA PMOS source feeds its drain. That drain (fvf1, fvf0) drives the gate of
the pin device (xpin1, xpin0), which sinks Iset plus the 2.5 uA. The pin then sits one common-gate Vgs below
gate_ref, whatever Iset, supply and temperature are. gate_ref is made by a replica of the common-gate device, at
the same size and current, whose source sits on the pin reference. Both inputs run their common-gate devices at the
same current density, so the two pins agree to the mismatch of those devices. A small NMOS (xstart1, xstart0)
pulls the follower node up while the pin is still high at power-up.

The pin reference is vdd/11 from eleven equal rppd units (330 kOhm). It is a ratio of like resistors, so neither
process nor temperature moves it, and it follows the supply by 27 mV at each end of 3.0 to 3.6 V, which moves the
pin currents by 1.25 %. The other two sources considered were a zero-temperature-coefficient NMOS Vgs divided by
3.4, whose spread at fixed current density is about +-55 mV in the gm/ID tables (+-16 mV at the pin, before the
bias current moves it), and a bandgap on npn13G2, which would add a second self-biased circuit and its start-up
for a few millivolts. The replica's 2.5 uA is returned from the tap by xtap_sink, whose vds matches that of the
reference sink through xref_casc, so the tap stays within 0.7 mV of vdd/11.

Each pin device has a copy (xcopy1, xcopy0) whose drain is held at the pin voltage by a second follower loop: a
common-gate NMOS like xcg1 senses the copy's drain and drives a PMOS pass device (xpass1, xpass0) between the
mirror input and the copy. The pass device carries Iset plus the fixed current of the pin loop less the fixed
current of the copy loop, so the mirror input receives Iset alone. The pin and copy devices are long (l = 2 um and
4 um) because the kit models a 3 nm length mismatch that does not shrink with area.

Compensation
------------

Each follower is a two-stage loop. The common-gate device is the first stage (gm of about 32 uS at 2.5 uA), the
pin device the second, and the pin capacitance the second stage's load. A Miller capacitor from the follower node
to the pin sets the crossover near gm_cg/Cc and moves the pin pole to about gm_pin/C_pin. The pin device of ISET0
runs at 95 uA, so its gm is about an eighth of that of ISET1 against the same pin, and it needs the larger
capacitor. Both are sized for 50 pF on the pin: 3 pF on ISET1 (xcomp1) and 8 pF on ISET0 (xcomp0). The copy loops
see only the mirror input and keep 0.9 pF (xcompn1, xcompn0).

The loops are opened for their benches at port pairs of the block (fvf1 and pin_gate1, fvf0 and pin_gate0, reg1
and pass_gate1, reg0 and pass_gate0), which portlase joins. The benches iset1_loop, iset0_loop, copy1_loop and
copy0_loop measure each loop by double injection with the same control block as the main loop bench.

Figures
-------

Schematic, whole chip with DIN high, from ``signoff sim signoff/portlase.toml BENCH --corner CORNER``.

==================================== ======= ======= ======= =======
phase margin, deg                    tt      ss_hot  ss_cold ff_cold
==================================== ======= ======= ======= =======
ISET1 loop, 2 pF on the pin          119.1   134.2   116.0   116.2
ISET1 loop, 50 pF on the pin         91.4    102.6   96.1    85.3
ISET0 loop, 2 pF on the pin          90.1    91.9    90.2    89.1
ISET0 loop, 50 pF on the pin         69.7    73.0    74.5    65.6
ISET1 copy loop                      122.3   132.4   122.9   121.3
ISET0 copy loop                      120.9   123.9   120.9   118.6
==================================== ======= ======= ======= =======

With 50 pF on both pins, a 50 mV step of the bench reference lifts ISET1 by 7 mV and ISET0 by 2.6 mV above their
final levels, with no ringing, and the PD current settles to 1 % of its step in 73 to 401 ns
(``make pin_step``, ``design/results/pin_step.txt``). The 5 us start-up ramp locks at 7.1 us at ss_cold and 4.6 us
at ff_cold with the larger capacitors, against 6.1 us before.

Design failures
---------------

* With 1.35 pF on both pins the ISET0 loop had 24.5 degrees of phase margin at tt with 50 pF on the pin, and the
  ISET1 loop 59.7 degrees at ff_cold. The capacitors are now 3 pF and 8 pF.
