data_select
===========

The data select block chooses between the buffered input data and the test sequencer's TDATA, and drives the two
select lines of the steering switches make-before-break. It also gives the VDD-level copy of TMODE used by the
steering and window blocks.

Circuit
-------

TMODE and TDATA arrive at VDDL levels. Each passes a minimum sg13_lv inverter on VDDL and a cross-coupled level
shifter on VDD: two sg13_hv NMOS pull-downs (w 4 um, two fingers) driven by the input and its complement, against
long sg13_hv PMOS keepers (w 0.5 um, l 1 um). The pull-downs see only VDDL on their gates, 1.08 V at the slow
corners, which is why they are made wide and the keepers weak. The level shifters draw no static current.

The selection is made twice, for the true and the complement line, by equal NAND-NAND multiplexers. In normal mode
(tmode low) they pass data and data_b, in test mode tdata and its complement from the level shifter. Both lines
therefore have the same number and kind of stages.

The select lines come from a cross-coupled pair of NOR gates:

* sel_one_b = NOR(selected, late_zero)
* sel_zero_b = NOR(selected_b, late_one)

where late_zero and late_one are the other select line delayed by two long-channel inverters (l 2 um). A rising
selected line pulls its select line low at once through a 2 um NMOS. The other select line can rise only after the
delayed copy of the first has fallen, so both lines are low for the overlap and never both high. Both data edges
reach the steering switches through the same kind of edge (a NOR pull-down triggered by a rising input), which keeps
the rising and falling paths matched.

.. list-table:: Ports
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 3.0 V to 3.6 V and ground
   * - vddl
     - supply
     - 1.08 V to 1.32 V, for the level shifters' input inverters
   * - data, data_b
     - input
     - VDD-level data from input_buffer
   * - tmode_l, tdata_l
     - input
     - VDDL-level test mode and test data from the sequencer
   * - tmode
     - output
     - VDD-level test mode, high in test mode
   * - sel_one_b
     - output
     - low selects Iset1 into PD
   * - sel_zero_b
     - output
     - low selects Iset0 into PD

Performance
-----------

The runs use the real input_buffer in front (DIN at 10 Mb/s with 20 ns edges from 50 Ohm and 2 pF), VDDL-level
inputs with 1 ns edges through 100 Ohm, 50 fF on each select line and 100 fF on tmode. The path delays run from
DIN crossing VDD/2 to the falling select line. The current is the average over 10 Mb/s data.

.. list-table:: Design runs
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - supply current at 10 Mb/s (uA)
     - 5.1
     - 4.5
     - 4.4
     - 5.8
   * - DIN rising to sel_one_b falling (ns)
     - 2.34
     - 2.73
     - 2.25
     - 2.09
   * - DIN falling to sel_zero_b falling (ns)
     - 2.62
     - 3.00
     - 2.48
     - 2.39
   * - pulse-width distortion, DIN to select lines (ns)
     - -0.27
     - -0.26
     - -0.23
     - -0.30
   * - overlap, both lines low (ns)
     - 1.89
     - 2.79
     - 1.81
     - 1.30
   * - highest level of the lower select line (mV)
     - 11
     - 10
     - 12
     - 13
   * - tmode_l to tmode (ns)
     - 0.82
     - 1.23
     - 1.03
     - 0.57
   * - tdata_l to falling select line, rise and fall (ns)
     - 0.83, 0.74
     - 1.17, 1.14
     - 0.98, 0.98
     - 0.59, 0.50

The overlap is the same for both data edges to within 1 ps. The multiplexer was checked in both modes by sampling
the select lines: in normal mode they follow DIN whatever tdata_l does, in test mode they follow tdata_l whatever DIN
does. The level shifters also work in the crossing case of ss_cold with VDD 3.6 V and VDDL 1.08 V (tmode delay
1.07 ns, overlap 1.52 ns).
