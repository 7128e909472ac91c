Sequencer layout
================

The test sequencer (``rtl/sequencer.sv``) is placed and routed in sg13g2 standard cells by the stock
OpenROAD-flow-scripts flow of the ihp-sg13g2 platform, from synthesis to a routed layout with filler cells and
metal fill. ``flow/run.sh NAME`` runs ``make finish`` in ``$FLOW_HOME`` with the design settings of
``flow/config.mk`` and the flow's work folders in ``build/flow/NAME``, and exits non-zero when a step fails. The
flow log is ``build/flow/NAME/flow.log``. ``make lvs`` of the stock flow fails as installed and is never called.
Synthesis reads the SystemVerilog through Yosys's built-in read_slang.

``python3 -m portlase.flow_report build/flow/NAME`` prints the three figures of the sign-off rows. The bench
``sequencer_flow`` runs both (``flow/run.sh signoff``), and ``make sequencer_flow`` does the same in
``build/flow/run``. The flow runs once, with no process corner of the analog benches, and times its own slow and
fast Liberty corners.

Constraints
-----------

``flow/sequencer.sdc`` holds the constraints. TCLK is a 100 ns clock on the clk port. The inputs are driven by
sg13g2_buf_4 and the outputs carry 10 fF.

.. list-table:: Port constraints
   :header-rows: 1

   * - port
     - constraint
     - reason
   * - clk
     - TCLK, 100 ns, uncertainty 0.2 ns (setup) and 0.05 ns (hold)
     - 10 MHz tester clock
   * - test, in_window
     - at most 10 ns to the first register, clock latency ignored, no hold check
     - both are asynchronous to TCLK and each meets a two-flop synchroniser
   * - tmode, tdata, pass, done
     - output delay 20 ns (max) and 0 ns (min) from the mean clock arrival at the registers
     - the tester and the level shifters sample them on TCLK

The output delays are referred to the register nearest the mean clock arrival (``at_mean_arrival`` of the sign-off
SDC helpers), so they are written as ``-clock TCLK`` before the clock tree exists and as a reference pin after it.
Every cell and net delay is derated by 5% (0.95 early, 1.05 late).

Flow settings
-------------

.. list-table:: Settings in flow/config.mk
   :header-rows: 1

   * - variable
     - value
     - reason
   * - CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
     - the stock flow repairs one corner unless both are given; they bound VDDL
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - hold is repaired with margin at the fast corner
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, ``flow/post_cts.tcl``
     - the output budgets move with the tree, so the SDC is read again after it and timing is repaired then
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - the Liberty fanout limit of 8 binds the clock tree too
   * - MAKE_TRACKS
     - ``flow/make_tracks.tcl``, 0.48 um in x and 0.42 um in y on Metal1 to Metal5
     - the platform's tracks miss the cells' grid
   * - FASTROUTE_TCL
     - ``flow/fastroute.tcl``, layer adjustment 0.3
     - used with the tracks above
   * - FILL_CELLS, USE_FILL
     - sg13g2_fill_1, 2, 4 and 8, no decap cells; metal fill on
     -
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 30%, 0.60
     -
   * - POST_FINAL_REPORT_TCL
     - ``flow/corner_slack.tcl``
     - worst slack at each corner after extraction
   * - SYNTH_HDL_FRONTEND
     - slang
     - the RTL is SystemVerilog

The POST_CTS_TCL script reads the SDC from SEQUENCER_SDC, because the flow has unset SDC_FILE by then.

Figures
-------

The route figure is the violation count of the last detailed-route iteration in ``5_2_route.log``, and it must
equal the number of violations listed in ``5_route_drc.rpt``. The slacks come from ``6_corner_slack.rpt``, which
``flow/corner_slack.tcl`` writes in the final report step, after OpenRCX extraction, with setup and hold for each
of the slow and fast corners. The worst of the two corners is printed. The final SDC must carry the 0.95 and 1.05
derates. A missing report, a missing corner, a corner with no constrained path or an unread line stops the parser
with a non-zero exit and no figure. ``tests/test_flow_report.py`` holds its known-answer test.

Every figure below comes from one run of ``signoff sim signoff/portlase.toml sequencer_flow --corner tt`` (work
folder ``build/flow/signoff``), with NUM_CORES=2. It took 61 s of wall time.

.. list-table:: Flow results
   :header-rows: 1

   * - figure
     - slow
     - fast
     - printed
   * - detailed-route violations
     -
     -
     - 0
   * - worst setup slack
     - 9.6465 ns
     - 9.8582 ns
     - 9.6465 ns
   * - worst hold slack
     - 0.3811 ns
     - 0.1258 ns
     - 0.1258 ns

.. list-table:: Layout
   :header-rows: 1

   * - item
     - value
   * - standard cells
     - 63 (15 flip-flops, 30 multi-input gates, 3 inverters, 5 clock buffers, 10 timing repair buffers)
   * - standard-cell area
     - 1227 um2, 37% of the core
   * - core
     - 59.0 um by 56.7 um, 3348 um2
   * - die
     - 94.7 um by 94.7 um
   * - filler cells
     - 196
   * - cells after synthesis
     - 46, 1069 um2, of which the flip-flops take 735 um2

The worst setup path is the 10 ns bound from test to the reset synchroniser. Register paths, recovery checks and
output paths keep more than 79 ns. The worst hold paths are state to done at the fast corner (0.13 ns, against the
0 ns minimum output delay) and the removal check of the released reset at count (0.20 ns at fast). The paths of each
corner are in ``6_corner_paths.rpt``.

Detailed routing needed 27 iterations. One Metal3 spacing violation between VDD and clk, near the clk pin at the die
edge, stayed from the third iteration until the last one cleared it. A change of floorplan or pin placement can
bring it back, so a new violation count there is the first thing to look at.

Not run
-------

The stock flow's ``make drc`` and ``make lvs`` were not run, and the layout was not judged by sign-off's own block
checks, since the sequencer is a bench of the analog configuration. Synthesis found no problem in the RTL
(``synth_check.txt``).
