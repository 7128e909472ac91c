Sequencer verification
======================

The sequencer logic is verified in Icarus Verilog by two testbenches. The first runs ``rtl/sequencer.sv`` under
cocotb with IN_WINDOW computed by the Python model (``portlase.model.in_window``) at every tester clock, and checks
PASS and DONE for each laser the production test must tell apart. The second is a plain SystemVerilog testbench
that looks for unknown or floating outputs from reset to the end of the sequence. Both are command benches of the
sign-off configuration with no process corner, and ``python3 -m portlase.sequencer_bench`` runs them.

Sequence under test
-------------------

The expected sequence is the production test of the portlase architecture (Production test), at a 10 MHz TCLK.

.. list-table:: Sequence
   :header-rows: 1

   * - step
     - TCLK rising edges after TEST rises
   * - TMODE high, TDATA = 1
     - 2
   * - last '1' sample evaluated, TDATA = 0
     - 39
   * - DONE high, PASS valid
     - 75

The bench requires DONE on exactly the 75th rising edge after TEST rises and at most 20 us after it.

Cases
-----

Every laser is run with the model parameters of each corner (tt, ss_hot, ss_cold and ff_cold), one case after the
other in a single simulation, each starting with TEST low for five cycles. TEST rises 20 ns after a TCLK rising
edge. In the drop cases TEST falls 20 ns after the given rising edge, stays low for five cycles and rises again, and
the case then runs a fresh sequence to the end.

.. list-table:: Cases and expected results
   :header-rows: 1

   * - laser
     - corners
     - TEST dropped after
     - expected result
   * - in_range_0.08, in_range_0.16
     - tt, ss_hot, ss_cold, ff_cold
     - never
     - PASS high with DONE
   * - weak, open_photodiode, dead, open_cathode, high_forward_voltage
     - tt, ss_hot, ss_cold, ff_cold
     - never
     - PASS low with DONE
   * - in_range_0.08
     - tt
     - 20, 50 and 90 cycles
     - PASS high with DONE after the reassertion
   * - weak
     - tt
     - 20, 50 and 90 cycles
     - PASS low with DONE after the reassertion

IN_WINDOW is driven at every falling edge of TCLK with the model's value for the next rising edge, which is the
edge that samples it. The time given to the model runs from the rising edge at which TMODE rose for the first
'1', and from the edge at which TDATA fell for the '0'. IN_WINDOW is low while TMODE is low, since the window is
off outside test mode.

Checks
------

The outputs are recorded at every TCLK edge and at every change of TEST. The checker
(``portlase.sequencer_bench.check_trace``) counts one failure for each check below that fails, in each case.

.. list-table:: Checks
   :header-rows: 1

   * - check
     - applies to
   * - TMODE, DONE and PASS low at every sample
     - each stretch of TEST low, including the instant TEST falls
   * - DONE rises at most 20 us after TEST, on the 75th TCLK rising edge
     - the last stretch of TEST high, and every earlier one that lasts 20 us or reaches DONE
   * - DONE stays high until TEST falls
     - each stretch of TEST high that reaches DONE
   * - PASS equals the expected result at every sample with DONE high
     - each stretch of TEST high that reaches DONE

The bench prints one line for each case and ``failures = N`` with the total. A missing tool, a missing or
unreadable parameter file, a model without ``in_window``, a failed cocotb run or a trace that does not hold every
case ends the bench with a non-zero exit and no figure.

Reset test
----------

``tests/sequencer/reset_tb.sv`` starts with every input floating. TEST is driven low at 130 ns with TCLK still
floating, and TCLK starts 200 ns later. IN_WINDOW is unknown while TMODE is low and during the first 16 cycles of
each level, and high after them, so it is known at every sample. The testbench then runs a whole sequence, pulses
TEST low for 20 ns, drops TEST after 40 cycles of the next sequence with TCLK floating for 500 ns while TEST is low,
runs a fresh sequence, and ends in reset with TCLK floating.

From the moment TEST is driven low, the four outputs are checked at every change of an output and 1 ns after every
TCLK transition, 447 checks in all. ``unknown_outputs`` is the number of outputs (of TMODE, TDATA, PASS and DONE)
found x or z at any check, and the first time of each is printed. The test is void unless both sequences reach
DONE. In reset the outputs are TMODE, PASS and DONE low and TDATA high.

Planted fault
-------------

``tests/faults/sequencer_ignores_one_level.patch`` makes the sequencer ignore IN_WINDOW while TDATA is high, so
only the '0' samples can clear the result. The weak laser leaves the window at '1' alone, and so passes under the
fault. The fault entry expects the sequencer bench's row to fail.

Sample timing
-------------

IN_WINDOW reaches the result through the two-flop synchroniser, so each sample reads the value latched two edges
earlier. The '1' samples read IN_WINDOW at the 32nd to 35th rising edges after TMODE rose, and the '0' samples at
the 31st to 34th after TDATA fell, because the start cycle comes only before the first level. The '0' level thus
settles for 3.1 us against 3.2 us for the '1'. This was found with a scratch Icarus testbench that holds IN_WINDOW
low at one edge at a time, and it is not a check of either bench. The model settles within a few tens of
nanoseconds, so neither this offset nor a window read one edge earlier changes PASS in the sequencer bench. The
exception is the '0' of the high_forward_voltage laser, which reads inside only once PD has come down from VDD,
0.9 us to 2.8 us after TDATA falls. Its '1' fails at every corner, so PASS stays low.

Results
-------

The sequencer bench ran against ``portlase.model`` with the parameter files of all four corners. Every case gave
its expected result, with DONE 7.48 us after TEST (TEST rising 20 ns after a TCLK edge). With the planted fault
applied to a copy of the tree, the bench counted 11 failures, one for each weak-laser sequence that reached DONE
and one for the high_forward_voltage laser at tt, ss_cold and ff_cold, whose '0' reads inside there. Without the
window's PD decision in the model, the open_cathode and high_forward_voltage lasers read inside at '1'
(``tests/test_model.py``), as the transistors did before that decision.

.. list-table:: Present results
   :header-rows: 1

   * - figure
     - limit
     - value
     - command
   * - sequencer.failures
     - at most 0
     - 0, in 34 cases
     - ``signoff sim signoff/portlase.toml sequencer --corner tt``
   * - sequencer.failures under the planted fault
     - more than 0
     - 11
     - ``python3 -m portlase.sequencer_bench cases`` in a patched copy of the tree
   * - sequencer_reset.unknown_outputs
     - at most 0
     - 0, in 447 checks
     - ``signoff sim signoff/portlase.toml sequencer_reset --corner tt``
