============
Design notes
============

portlase is built from eleven analog leaf blocks, each a hand-written SPICE subcircuit in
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
.. include:: design_notes/drive_limit.rst
.. include:: design_notes/drive_hold.rst
.. include:: design_notes/model.rst

Test sequencer
==============

The sequencer (``rtl/sequencer.sv``) runs in the VDDL domain from TCLK. TEST low
clears it asynchronously, and the reset is released through two flops, so TMODE
rises on the second TCLK edge after TEST. TDATA is then high for 36 cycles, of
which the last 4 sample IN_WINDOW through a two-flop synchroniser. TDATA low
repeats the 36 cycles, and DONE rises after them with PASS high only if all
eight samples were high. The sequence takes 75 cycles, 7.5 us at 10 MHz.

The testmode bench raises TEST at 0.5 us and stops at 10 us, 2 us after DONE. A sequence longer than 9.5 us
therefore prints no done_us and fails test_time rather than passing it. Against the earlier 20 us run the bench
gave the same pass and fail at every corner and monitor gain of the locked rows, with done_us within 0.007 %
(``design/results/testmode_length.txt``), and a run takes about 1.9 min against 3.1 min.

In ngspice the sequencer is compiled by ``ngspice vlnggen`` into a library that
a d_cosim instance loads (``spice/sequencer.spice``). The wrapper
``rtl/sequencer_cosim.v`` gives it one input vector (IN_WINDOW, TCLK, TEST) and
one output vector (DONE, PASS, TDATA, TMODE), because vlnggen reorders separate
ports. Bridges at sg13g2 standard-cell levels join it to the VDDL pins and to
the level shifters of data_select and window.

The '1' level is held for the start cycle and its 36 counted cycles, and the
'0' level for its 36 cycles alone, so the '0' samples read IN_WINDOW 31 to 34
cycles after TDATA falls, one cycle earlier than the '1' samples after TMODE
rises. Both levels settle for more than 3 us, against some 30 ns that the
window needs. In simulation an unknown IN_WINDOW at a sample leaves the result
unchanged, because the comparison skips an x condition, so the benches drive
IN_WINDOW from the first cycle.

.. include:: design_notes/sequencer_verification.rst
.. include:: design_notes/sequencer_flow.rst

Integration
===========

The blocks are joined in ``spice/portlase.spice``, which also holds the
estimated wire loads of every net that leaves a block. portlase_core has the
breaks of every loop that a bench opens on ports of its own: the main loop
between loop_amp and gate_driver (aout and driver_in), the four follower
loops of set_inputs, and the drive limit's two outputs (limit_aout and
limit_pd), which the limit benches open through probes. portlase joins each
pair, so the loop-gain benches and
the benches that run the closed chip read one netlist. The benches include it
and take the leaf blocks from the sign-off configuration.

The drawn core (loop_amp and steering) is simulated extracted in every bench.
``make extracted`` runs Magic's extraction through ``signoff extract`` and
``layout/merge_fingers.py`` writes each device's fingers back as one instance
with the summed width and junction geometry, keeping every capacitor.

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
- The testmode bench first bonded the laser's cathode to LDK through 1 mOhm, so that one parameter could leave it
  open. With an in-range laser at ss_cold (eta 0.08) gmin stepping, source stepping and the transient fallback all
  failed at the operating point. The bond is now 50 mOhm, about that of a bond wire, and every corner converges.
- The start-up runs on 100 us and 1 ms ramps stopped at tt with 'timestep too
  small' in the isolbox junction of gate_driver when the largest time step was
  40 ns or 10 ns. With a 2 ns step, as in the 5 us bench, they finish at every
  corner, so the step stays at 2 ns (``time_step`` in ``benches/startup.sp``).
- The loop bench combined its two injections with the current ratio
  i(vinject)/(1 + i(vinject)). At tt, eta 0.16, '1' its loop gain predicted a
  closed-loop response of +2.6 dB at 150 MHz where a current injected at PD
  with the loop closed gave -6.9 dB, and the phase margin read 73.8 degrees
  against 67.4. The ratio is negated, the combination is one control block
  (``benches/models/double_injection.spice``) with a known-answer test
  (``tests/test_loop_gain.py``), and the loop bench prints the largest
  difference between L/(1+L) and the closed-loop response, at most 0.084 dB
  over the 16 cases.
- The extracted core, with one PSP instance for every finger (351 in loop_amp
  and 162 in steering against 14 and 43 devices), made every transient bench
  about three times slower (a track run at tt took 133 s against 41 s). The
  fingers are merged after extraction, which gives the same tracking error to
  0.002 %.
- The limit bench's operating point, with the weak laser driving the sink to
  the limit from the start, ended at ff_cold on the false isolbox point that
  the gate_driver notes describe. It sets nodesets on GATE, the loop
  amplifier output and the gate_driver bias.
- One of 30 mismatch samples of the limit bench held the sink at 27.19 mA
  instead of 26.9 mA, since the bench topped up the monitor current against
  the ISET1 pin current while the loop locks to the mirror's output. A slow
  servo on the top-up now holds the sink at 26.9 mA in every sample. Its first
  integrating capacitor was 1 F, which held the time step near 0.1 ns at
  fast and hot and made a 4 us run take over ten minutes. A 1 pF capacitor
  with a scaled current gives the same servo in about a minute.
- With the level-sensitive bias start-up and drive_hold in the core, four runs of the sign-off lost their
  operating point: a track and a limit mismatch sample, the loop bench at tt, eta 0.16, '0', and the testmode
  bench with the high forward voltage laser at tt. Gmin and source stepping failed, and ngspice's transient
  fallback either stopped on a time step too small or, in 10 us, left drive_hold's clamp level at 1.25 V,
  half-way up its ramp, so the limit run crept on to the 30 minute time-out. Runs with the earlier bias and
  bias_good held high, or with drive_hold's bias_good input held high, all converged, so the steps of
  bias_good and of drive_hold's delay and clamp during gmin stepping are the cause. Hints of the released
  state on drive_hold's nodes, in the benches that failed, and finer gmin steps (gminfactor 3) in the loop,
  testmode and limit benches let them converge, except limit mismatch sample 28, which now fails its
  operating point at once. Such hints in drive_hold's own netlist, a longer transient fallback (optran),
  other gmin factors, hints on PD, LDK and the sense node, and a limit run that starts from a '0' each
  left one or more runs without an operating point, so they were not kept. The operating points were
  screened with an op-only copy of each run of the sign-off; the limit_*_mismatch rows stay listed in
  signoff/pending until the operating point of the whole chip is made robust in drive_hold and the bias.

