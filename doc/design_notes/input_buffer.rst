input_buffer
============

The input buffer compares DIN with half the supply and gives the complementary VDD-level outputs data and data_b.
Because the data bit selects the set current directly, the buffer's crossing point sets the pulse-width distortion of
the whole drive, as "Implementation of a DC-10Mb/s 0.5 um CMOS Laser Diode Driver", Section 3.3 describes. The
buffer is therefore built symmetrically: both outputs come from equal current comparisons, so a rising and a falling
input of the same slope are delayed by the same amount.

Circuit
-------

The threshold is a divider of four equal rppd segments (w 1 um, l 100 um each, about 32 uA at 3.3 V) with equal
MIM capacitors to VDD and VSS, so the threshold follows VDD/2 on supply steps. An sg13_hv NMOS pair (40 uA tail,
mirrored 4:1 from the 10 uA bias) compares DIN with the threshold. Each side has a diode-connected PMOS load copied
twice. One copy sources into an output node, the other feeds an NMOS turnaround mirror that sinks from the opposite
output node. Each output node (compare, compare_b) therefore carries the difference of the two pair currents and
swings from rail to rail. Two equal inverter chains, with PMOS 2.5 times the NMOS, drive data and data_b.

There is no hysteresis. The pair works with DIN anywhere from 0 V to VDD, because the threshold side keeps the
tail in saturation when DIN is low and the tail only gains headroom when DIN is high.

.. list-table:: Ports
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 3.0 V to 3.6 V and ground
   * - din
     - input
     - data from the pad, CMOS or TTL levels
   * - ib
     - bias
     - 10 uA sourced into the block's NMOS diode
   * - data, data_b
     - output
     - VDD-level data and its complement, data high when DIN is high

Performance
-----------

Delays run from the input's own 50% level to the output crossing VDD/2, with 20 ns (10-90%) edges from 50 Ohm,
2 pF on the pin and 30 fF on each output. The current includes the 10 uA bias.

.. list-table:: Design runs
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - supply current (uA)
     - 144
     - 134
     - 134
     - 157
   * - trip point of data against VDD/2 (mV)
     - +15.8
     - +12.8
     - +10.8
     - +19.3
   * - first-stage gain at the trip point
     - 51
     - 50
     - 50
     - 51
   * - rail-to-rail data rise delay (ns)
     - 1.97
     - 2.20
     - 1.85
     - 1.82
   * - rail-to-rail data fall delay (ns)
     - 1.92
     - 2.21
     - 1.85
     - 1.69
   * - rail-to-rail skew, rise less fall (ns)
     - 0.05
     - -0.02
     - 0.00
     - 0.14
   * - TTL skew, rise less fall (ns)
     - 6.57
     - 2.69
     - 2.67
     - 10.47

The trip point of data_b lies the same distance below VDD/2. The data_select block acts on the rising edge of
data (after a rising DIN) and on the rising edge of data_b (after a falling DIN). The second comes 0.23 ns to 0.30 ns
later than the first at every corner (2.24 ns against 1.97 ns at tt), and this is the pulse-width distortion measured
from DIN to the falling select lines through data_select.

Limitations
-----------

TTL inputs do not meet the aim of about 1 ns between rising and falling delays. The threshold sits at VDD/2
(1.5 V to 1.8 V) while a 0.4 V to 2.4 V input crosses its middle at 1.4 V, so a rising TTL edge is seen late and a
falling one early by (VDD/2 - 1.4 V) divided by the input slope. This is a property of the fixed VDD/2 threshold, not
of the comparator. The paper's threshold adjuster, which samples the input's high level, would remove it and is not
built. The specification's pulse-width distortion row uses a rail-to-rail input, where the skew stays under 0.14 ns.

Design notes
------------

With each half of the divider drawn as one rppd of w 1 um and l 200 um, the operating point of the buffer followed
by data_select failed at ff_cold (gmin and source stepping both failed, with NaN on the resistors' thermal nodes),
while ideal resistors converged. The divider was redrawn as four equal segments of half the length, which converges
at all four corners and moved the delays by less than 1 ps.
