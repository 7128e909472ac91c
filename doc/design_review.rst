=============
Design review
=============

The plan was reviewed before any circuit was designed, by working concrete
cases through it at the worst corners (headroom, range, stability and start-up
with real loads, the sequencer's timing, the CPU time of the longest run).
Each finding came with its failing case, and the plan was fixed before design
work started. A second reading of the plan added the drive limit and the
set-current pin loops (R9 to R13), and a reading of the first circuit, with
its loop bench, a weak laser and a supply dip run again, added R14 to R17, and a reading of the
drive limit and the bias at power-up added R18 and R19, and a reading of the
production test, the limit-off rows, the supply row and the loop bench added
R20 and R22 to R24.
Two further cases came from reading the plan and the specification alone, P1
and P2 below. The table keeps the result, with the test or run that covers
each finding and what that test gave on the present design. Figures come from
``signoff run signoff/portlase.toml`` with the drawn core (loop_amp and
steering) extracted and the other blocks as schematics, unless a design run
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
       error at most 0.55 % at '1' and 1.55 % at '0', lock in 4.6 to 7.1 us
   * - R2
     - With A = 8, Asf = 0.85 and gm_eff = 25 mS the crossover at ss_cold in
       the '0' state was 10.5 MHz, so edges took 33 ns and a '0' after a '1'
       was 7 % high.
     - blocking
     - A Asf gm_eff budgeted at 0.29 S or more (resistor-ratio gain, a
       follower with no body effect, a degenerated wide sink).
     - loop crossover at ss_hot and ss_cold with eta 0.08, edges and track
       there
     - lowest crossover 16.4 MHz (ff_cold, eta 0.08, '0'), 9 % under the
       18 MHz budget, since the loop amplifier's loads were shortened for
       gain margin. The rows it protects hold: rise 17.2 ns, fall 16.6 ns,
       '0' error at most 1.55 %. The budget miss is listed in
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
     - highest crossover 44.2 MHz (tt, eta 0.16, '1'), phase margin at least
       67.5 degrees, gain margin at least 11.7 dB, both with the sign of R14
       corrected. Gate pole 318 to 507 MHz (``design/results/gate_ac.txt``).
       Undershoot after the step at most 0.16 % of the step.
   * - R4
     - A substrate NMOS follower topped out near 1.56 V at ss_cold, under the
       window's 1.63 V upper threshold, so a weak laser read PASS.
     - blocking
     - follower body tied to its source in an isolated well, overdrive kept
       small
     - testmode with eta 0.03 at every corner, the gate_top run
     - the weak laser reads PASS low with DONE high at every corner. The
       upper decision is now the drive limit's engaged state (R12), so GATE
       only has to reach the limit. With the limit opened, GATE rises
       633 mV (ss_cold) or more above its level at I_max
       (``design/results/gate_top.txt``). The
       follower's overdrive is 0.17 to 0.21 V, above the 0.1 V of the plan,
       and is listed in ``signoff/pending``.
   * - R5
     - A 100 us supply ramp reaches the loop's 2.5 V minimum only after 76 us,
       so the 20 us start-up row could not be met.
     - blocking
     - the row ramps from 0 V in 5 us and times from the ramp's start, and
       the VREF filter is at most 2 us
     - startup at every corner, startup on 100 us and 1 ms ramps
     - lock at 4.6 to 7.1 us on the 5 us ramp. The bias block starts on the
       slow ramps at every corner, and the loop locks at 68 to 93 us of the
       100 us ramp and 676 to 929 us of the 1 ms ramp, once VDD has passed
       2.4 to 2.8 V (``design/results/startup_100us.txt`` and
       ``design/results/startup_1ms.txt``, both run before the drive limit
       was added).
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
     - 5.30 mA in all at tt, the drive limit included. loop_amp alone draws
       1.46 mA (``design/results/loop_amp.txt``), the drive limit 0.29 to
       0.34 mA (``design/results/drive_limit.txt``).
   * - R9
     - A diode-style clamp on the amplifier output, set for 29 mA, already
       conducts at the 26.9 mA that an in-range '1' needs at ss_hot, which
       cuts the loop gain to about a fifth and leaves the '1' 8 % short.
     - blocking
     - an active limit that senses the sink current, with a gain of at least
       10 ahead of its pull-down, so it sinks under 1 uA at 26.9 mA
     - limit_off at every corner and in 30 mismatch samples, track and edges
       at ss_hot with eta 0.08
     - the pull-down sinks 0.02 to 0.13 uA with the sink held at 26.9 mA at
       the four corners and 0.04 to 0.13 uA in 30 mismatch samples at tt. Track and edges are met at ss_hot.
   * - R10
     - A limit voltage from a follower replica biased from Iset1 misses the
       real follower, whose bias comes from the constant-gm reference, by
       1.1 to 1.5 mA of sink current.
     - major
     - the limit senses the voltage across the sink's degeneration, taken at
       PGND, against an Iset1-derived current in matched rppd units
     - peak_weak and limit_imax at every corner
     - a weak laser with DIN high is held at 27.7 to 28.5 mA.
   * - R11
     - A replica-voltage limit at 29 mA reaches about 30.8 mA at ff_cold
       from the spread of its chain and the sink's drain voltage.
     - blocking
     - the sense-based limit of R10, placed near 28.5 mA
     - limit_imax and limit_imax_floor at every corner and in 30 mismatch
       samples, peak_open at every corner
     - I_max is 27.7 to 28.5 mA at the four corners and 27.5 to 28.7 mA in 30 mismatch samples at tt. With
       the photodiode open the drive is held at 27.8 to 28.6 mA.
   * - R12
     - A GATE comparator between 26.9 mA and the limit has some 18 mV on
       each side against 17 mV of mismatch, so about 13 % of weak lasers
       would read as in range.
     - major
     - the window's upper decision is the drive limit's engaged state, and
       its lower comparator stays on GATE at the 2 mA replica
     - testmode with a weak and an in-range laser at every corner, and the
       limit rows in 30 mismatch samples at tt, which bound the engaged state
       from both sides
     - PASS for an in-range laser and PASS low with DONE for a weak laser at
       every corner. The limit rows hold in every mismatch sample. A testmode
       run over mismatch samples at ss_hot and ff_cold is not made.
   * - R13
     - The set-current pin loops ring with board capacitance: about 21
       degrees of margin on ISET0 with 50 pF.
     - major
     - Miller compensation sized for 50 pF, 3 pF on ISET1 and 8 pF on ISET0
     - iset1_loop and iset0_loop with 2 pF and 50 pF on the pin at every
       corner, copy1_loop and copy0_loop, the pin_step design run with 50 pF
     - phase margin 85.5 to 136 degrees on ISET1 and 65.6 to 91.9 degrees on
       ISET0, 118 degrees or more in the copy loops. A 50 mV reference step
       with 50 pF on the pins moves the PD current with at most 0.13 %
       overshoot (``design/results/pin_step.txt``).
   * - R14
     - The loop bench combined its injections with the wrong sign, so its
       loop gain predicted +2.6 dB of closed-loop response at 150 MHz where
       the closed loop gave -6.9 dB, and the margins came out too high.
     - blocking
     - the sign corrected, a known-answer test of the combination that
       fails with the sign swapped, a closed-loop check in the loop bench,
       and the gain margin taken as the smallest beyond -180 degrees
     - tests/test_loop_gain.py, the loop bench's loop_closed_check and
       loop_gain_margin rows
     - the known-answer case gives its phase and gain margins and fails with
       the sign swapped. Prediction and closed-loop run agree within
       0.084 dB up to ten times the crossover in all 16 loop runs, and the
       gain margin is 11.7 to 20.2 dB.
   * - R15
     - The laser current was unbounded at power-up and on supply return: an
       in-range laser at ss_hot whose supply dipped to 1.2 V peaked at
       35.6 mA, and start-up at ff_cold overshot the monitor current by
       32 %.
     - blocking
     - the drive limit holds in start-up and on supply return too, and the
       monitor overshoot is printed beside the peak
     - peak_startup and peak_dip at every corner
     - start-up peaks at 16.8 to 27.0 mA with 0.07 to 18.6 % monitor
       overshoot (ss_cold highest), the supply dip at 17.0 to 29.8 mA with up
       to 21.4 % overshoot (ss_hot), both under 30 mA.
   * - R16
     - The loop bench and the gate_top run repeated the top level's instance
       list, so a change to the top did not reach them.
     - minor
     - one core netlist (portlase_core) with the amplifier output, the
       follower input, each pin loop and the drive limit's outputs on
       separate ports, joined by the top level
     - every loop-gain bench and design run reads portlase_core
     - the loop, pin, copy and limit loop benches and gate_top instantiate
       portlase_core, and no bench repeats the instance list.
   * - R17
     - TTL data meets the input threshold at VDD/2, 0.25 to 0.4 V above its
       midpoint, so each pulse is shortened by several nanoseconds.
     - minor
     - none in the circuit, since the threshold is the specification's. The
       datasheet is to give pulse-width distortion at TTL levels beside the
       rail-to-rail figure.
     - input_buffer design runs at TTL levels
     - rise and fall delays differ by 2.7 to 10.5 ns at TTL levels
       (``design/results/input_buffer.txt``), listed in ``signoff/pending``.
       The datasheet gives pulse-width distortion at TTL levels at every
       corner from the pwd_ttl row (stretch) of the same run.
   * - R18
     - The ceiling at power-up and on supply return was shown only with an
       in-range laser whose anode follows VDD. With the anode on its own
       supply, the drive followed VDD from about 1.0 V while the loop
       amplifier did not yet work, to 33.5 mA at ff_cold on a 5 us ramp, and
       the supply dip peaked at 29.8 mA, 1.3 mA above I_max at ss_hot.
     - major
     - drive_hold: aout held low until bias_good, the ISET1 copy and a
       supply detector are good and a 4 us delay has passed, then PD
       clamped under a level that rises at 0.045 V/us, so the drive rises
       at about 15 mA/us, which the limit follows
     - peak_startup_anode and peak_dip at eta 0, 0.03 and 0.08 at every
       corner, the locked startup row
     - start-up with the anode up peaks at 27.9 to 28.9 mA and the dip at
       17.0 to 28.9 mA, at most 0.5 mA above I_max; lock in 7.6 to 14.0 us
       (``signoff sim signoff/portlase.toml startup startup_anode drive_dip``
       at every corner, extracted core). The monitor overshoot is printed.
   * - R19
     - The bias started only from a supply edge. With the supply up and the
       core stopped, zero current was a DC solution, and a bench that held
       nbias at ground and let go left every output at 2 nA.
     - major
     - a level-sensitive start-up: a trickle into nbias while bias_good is
       low, which a half copy of xdiode against a 2 uA reference turns off,
       and bias_good as an output
     - bias_restart and bias_sweep at every corner, the bias_previous runs
       on the earlier block
     - restart within 1 % in 0.27 to 0.48 us and bias_good in 0.07 to
       0.15 us; the rising and falling supply sweeps agree within 0.0005 %
       above 3.0 V. The earlier block never restarts
       (``design/results/bias_previous_restart.txt``).
   * - R20
     - The production test passed a laser that draws no current. With the
       laser's cathode open, the sink carried nothing, GATE rose to its top,
       sense stayed at zero and the limit never engaged, so both levels read
       in the window and the testmode bench gave PASS high with DONE at tt and
       ss_hot. A laser whose forward voltage leaves the sink out of
       regulation read the same way.
     - blocking
     - an out-of-regulation decision in the window: PD above 4/9 of VDD,
       0.14 VDD above the loop amplifier's VREF, which in_window also
       requires low
     - test_fail_open_cathode and test_fail_forward_voltage at every corner,
       the in-range and weak testmode rows, both lasers in the sequencer's
       bench
     - PASS low with DONE high at every corner for the open cathode and for a
       laser with 2 V more forward voltage, while the in-range and weak rows
       stay met; the sequencer's bench runs 34 cases with no failure.
   * - R22
     - The limit-off rows held the sink at 26.9 mA, but at 3.0 V the pins take
       1.043 mA, so the worst in-range '1' needs about 27.0 mA.
     - minor
     - the limit bench holds the sink at 26.9 mA times the corner's ISET1 pin
       current over 1.03 mA and prints the held current
     - limit_off, limit_imax_floor and their mismatch rows
     - the sink is held at 26.57 to 27.24 mA over the corners, where the
       limit pulls down 0.028 to 0.086 uA, and I_max scaled to the tested
       Iset1 is 28.03 to 28.18 mA (limit_imax_floor). The mismatch rows are
       met in 29 of 30 samples, and sample 28 has no operating point (listed
       in ``signoff/pending``).
   * - R23
     - The supply row counts VDD and VDDL, and did not say that the set
       currents (about 1.13 mA) come from the external reference and leave
       through VSS.
     - minor
     - stated beside the figure in the supply bench, the README and the
       datasheet
     - supply
     - 5.34 mA at tt from VDD and VDDL, the set currents excluded.
   * - R24
     - A loop operating point came from ngspice's transient fallback without
       a check. At ss_cold, eta 0.16, '0' it happened to be locked (96.3 uA).
     - minor
     - the loop bench stops with an error when its operating point's monitor
       current is more than 2 % from the selected pin current
       (``benches/models/op_locked.spice``, known-answer test
       ``tests/test_op_locked.py``)
     - the loop bench's 16 cases
     - the operating point's monitor current is within 0.07 to 1.0 % of the
       selected pin current in all 16 cases.
   * - P2
     - Nothing limited the laser current to 30 mA. A cold weak laser needs
       38.3 mA, so with DIN high the loop held it there, and with the
       photodiode open only the degeneration and the sink's on-resistance
       limited it, to some 60 mA.
     - blocking
     - the drive limit of R9 to R12, with I_max near 28.5 mA
     - peak_weak, peak_weak_edge, peak_test, peak_open, peak_open_edge,
       peak_startup and peak_dip at every corner
     - with DIN high from the start, through a production test, on start-up
       and on supply return the drive stays at 30 mA or less (27.7 to
       29.8 mA). A '0' to '1' edge overshoots the limit, to 31.1 to 33.4 mA
       with a weak laser and 33.1 to 33.9 mA with the photodiode open. Both
       rows are unmet and listed in ``signoff/pending``.
   * - R25
     - Datasheet figures held only under unstated conditions.
     - minor
     - stated: DIN high when TEST rises, TEST after lock, CPD 200 pF,
       track pattern
     - no bench runs them; peak_test, startup, phase_margin and lock
       rows hold as stated
     - figures unchanged.

P1, read from the plan, was that the ISET pins could not take the current that
the external resistors push in, since a common-gate NMOS at the pin conducts
only out of it. It did not hold for the design as built: each pin is the
source of a flipped voltage follower whose pin device sinks the pin current to
VSS, and every bench's pin check finds both pin currents within 1.25 % of their
tested values over supply and temperature.

