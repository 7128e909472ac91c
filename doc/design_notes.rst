============
Design notes
============

portlase is built from nine leaf blocks, each a hand-written SPICE subcircuit in
``spice/`` on sg13_hv devices and the PDK's rppd, rhigh and cap_cmim. Devices are
sized from the gm/ID tables in ``design/gmid/``, which ``design/gmid/gmid.py``
generates from ngspice sweeps. The sections below give each block's circuit, its
figures at the four corners from the design runs under ``design/`` (recorded
with their commands in ``design/results/``), and every design failure met on
the way, with its cause and fix.

.. contents::
   :local:
   :depth: 1

.. include:: design_notes/bias.rst
.. include:: design_notes/input_buffer.rst
.. include:: design_notes/data_select.rst
.. include:: design_notes/set_inputs.rst
.. include:: design_notes/steering.rst
.. include:: design_notes/loop_amp.rst
.. include:: design_notes/gate_driver.rst
.. include:: design_notes/sink.rst
.. include:: design_notes/window.rst

Test sequencer
==============

The sequencer (``rtl/sequencer.sv``) runs in the VDDL domain from TCLK. TEST low
clears it asynchronously, and the reset is released through two flops, so TMODE
rises on the second TCLK edge after TEST. TDATA is then high for 36 cycles, of
which the last 4 sample IN_WINDOW through a two-flop synchroniser. TDATA low
repeats the 36 cycles, and DONE rises after them with PASS high only if all
eight samples were high. The sequence takes 75 cycles, 7.5 us at 10 MHz.

In ngspice the sequencer is compiled by ``ngspice vlnggen`` into a library that
a d_cosim instance loads (``spice/sequencer.spice``). The wrapper
``rtl/sequencer_cosim.v`` gives it one input vector (IN_WINDOW, TCLK, TEST) and
one output vector (DONE, PASS, TDATA, TMODE), because vlnggen reorders separate
ports. Bridges at sg13g2 standard-cell levels join it to the VDDL pins and to
the level shifters of data_select and window.

Integration
===========

The blocks are joined in ``spice/portlase.spice``, which also holds the
estimated wire loads of every net that leaves a block. The benches include it
and take the leaf blocks from the sign-off configuration.

Design failures met at integration
----------------------------------

- The plan's set-current inputs were common-gate NMOS devices with their
  sources at the pins. The bench resistors return to a 2.5 V reference, so the
  set current flows into the pin, which such a source cannot take. Each pin is
  now held by a flipped voltage follower whose common-gate device keeps the
  plan's replica-biased gate and equal current density (see steering).
- The whole-chip operating point failed at tt. Gmin stepping stopped on a
  singular matrix inside an rppd and source stepping gave NaN. A shunt of
  10 GOhm on every node (``rshunt=1e10``, under 0.4 nA) lets gmin stepping
  finish, so it is set in every bench and in the sign-off options.
- ``ngspice vlnggen`` names its library after the first ``.v`` file and named
  it ``.so`` when given only ``.sv`` files. The thin cosim wrapper is a ``.v``
  file.
- d_cosim maps the first node of each list to the most significant bit of the
  vector port. The first trial read TEST as IN_WINDOW. The lists in
  ``spice/sequencer.spice`` are written most significant bit first.
- In the ngspice control language ``>`` inside ``let`` redirects output to a
  file. The testmode bench compares with ``gt`` and ``lt``.
- The jitter bench's ``save`` list left the noise analysis with no vectors, and
  its input source needs an AC magnitude. The bench saves everything and puts
  ``ac 1`` on vdd.
- The laser bench model's forward voltage rose with temperature when its diode
  used the silicon band gap, because the 1.2 V junction sits above 1.11 V.
  With a band gap of 1.6 V it falls from 1.80 V at -40 C to 1.50 V at 105 C
  (30 mA).
- The start-up runs on 100 us and 1 ms ramps stopped at tt with 'timestep too
  small' in the isolbox junction of gate_driver when the largest time step was
  40 ns or 10 ns. With a 2 ns step, as in the 5 us bench, they finish at every
  corner, so the step stays at 2 ns (``time_step`` in ``benches/startup.sp``).
