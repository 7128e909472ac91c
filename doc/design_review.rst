=============
Design review
=============

The plan was reviewed before any circuit was designed, by working concrete
cases through it at the worst corners (headroom, range, stability and start-up
with real loads, the sequencer's timing, the CPU time of the longest run).
Each finding came with its failing case, and the plan was fixed before design
work started. The table keeps the result, with the test or run that covers
each finding and what that test gave on the present design. Figures come from
``signoff run signoff/portlase.toml`` on the schematic unless a design run
under ``design/results/`` is named.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 20 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - present result
   * - R1
     - PD on the inverting input made the loop positive: a dark laser left
       the sink off, and the loop latched at a rail from power-up.
     - blocking
     - PD drives the non-inverting input and VREF the inverting one, so the
       PD node is the loop's only inversion.
     - track in both states, the sign of the low-frequency loop gain in loop,
       startup from a dead PD node
     - loop gain positive (negative feedback) in all 16 loop runs, tracking
       error at most 0.97 %, lock in 4.2 to 6.1 us
   * - R2
     - With A = 8, Asf = 0.85 and gm_eff = 25 mS the crossover at ss_cold in
       the '0' state was 10.5 MHz, so edges took 33 ns and a '0' after a '1'
       was 7 % high.
     - blocking
     - A Asf gm_eff budgeted at 0.29 S or more (resistor-ratio gain, a
       follower with no body effect, a degenerated wide sink).
     - loop crossover at ss_hot and ss_cold with eta 0.08, edges and track
       there
     - lowest crossover 17.0 MHz (ss_hot and ss_cold, eta 0.08), 6 % under
       the 18 MHz budget. The rows it protects hold: rise 16.2 ns, fall
       15.9 ns, '0' error at most 0.97 %. The budget miss is listed in
       ``signoff/pending``.
   * - R3
     - Spreads of eta, gm_eff and A put the top crossover at 73 to 81 MHz,
       and a 4 mS follower gave a 212 MHz gate pole, for 56 to 59 degrees and
       a 10 % undershoot that reached the laser threshold.
     - blocking
     - A Asf gm_eff held at or below 0.48 S, a follower of at least 6 mS,
       every other pole counted, a bench laser knee of at most 0.1 mA.
     - loop at every corner with eta 0.16 in both states, the gate_ac run
       (gate_driver loaded by the sink), the lowest monitor current after a
       '1' to '0' step in track
     - highest crossover 42.1 MHz (ff_cold, eta 0.16, '1'), phase margin at
       least 73.8 degrees, gain margin at least 6.1 dB. Gate pole 318 to
       507 MHz (``design/results/gate_ac.txt``). Undershoot after the step
       at most 0.12 % of the step.
   * - R4
     - A substrate NMOS follower topped out near 1.56 V at ss_cold, under the
       window's 1.63 V upper threshold, so a weak laser read PASS.
     - blocking
     - follower body tied to its source in an isolated well, overdrive kept
       small
     - testmode with eta 0.03 at every corner, the gate_top run
     - the weak laser reads PASS low with DONE high at every corner. GATE's
       top exceeds the upper threshold by 546 mV at ss_cold and 553 mV at
       ss_hot (``design/results/gate_top.txt``). The follower's overdrive is
       0.17 to 0.21 V, above the 0.1 V of the plan, and is listed in
       ``signoff/pending``.
   * - R5
     - A 100 us supply ramp reaches the loop's 2.5 V minimum only after 76 us,
       so the 20 us start-up row could not be met.
     - blocking
     - the row ramps from 0 V in 5 us and times from the ramp's start, and
       the VREF filter is at most 2 us
     - startup at every corner, startup on 100 us and 1 ms ramps
     - lock at 4.2 to 6.1 us on the 5 us ramp. The bias block starts on the
       slow ramps at every corner, and the loop locks at 68 to 93 us of the
       100 us ramp and 676 to 929 us of the 1 ms ramp, once VDD has passed
       2.4 to 2.8 V (``design/results/startup_100us.txt`` and
       ``design/results/startup_1ms.txt``).
   * - R6
     - With the pins at a PMOS diode voltage and the resistors to ground,
       Iset1 ran from 0.79 mA at 3.0 V to 1.27 mA at 3.6 V.
     - major
     - pins held near 0.3 V by replica-biased common-gate inputs at equal
       current density, resistors from a 2.5 V reference, every bench stops
       if a pin current is more than 2 % off
     - the pin check of every bench
     - every bench run passed its pin check. The pins follow VDD/11, so the
       pin currents move by 1.25 % at the supply ends (1.043 mA at 3.0 V).
   * - R7
     - During a break-before-make dead time the mirror output charged by
       about 2 V and dumped 0.4 pC into PD.
     - minor
     - make-before-break select lines
     - the steering_run, pwd
     - both select lines overlap for 1.3 to 2.8 ns and are never both high.
       The mirror output moves 111 to 128 mV during the overlap
       (``design/results/steering_run.txt``), against the 100 mV of the
       plan, and is listed in ``signoff/pending``. Pulse-width distortion is
       at most 0.32 ns.
   * - R8
     - A gain of 10 on a 3 kOhm load needs a 0.9 mA tail and 0.3 mA of
       output branch, so the amplifier needed 1.4 mA, not 0.95 mA.
     - minor
     - amplifier budgeted at 1.4 mA, 5.12 mA in all
     - supply at tt
     - 4.96 mA in all at tt. loop_amp alone draws 1.46 mA
       (``design/results/loop_amp.txt``).
