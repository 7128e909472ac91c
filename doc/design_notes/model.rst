Loop model
==========

The loop model (``portlase/model.py``) describes the peak-to-peak control loop by its equations, with every
parameter taken from short block runs at the same corner. It predicts the settled '1' and '0' levels, the loop
gain, the bit-by-bit response over long PRBS records, the drive edges, the drive noise and the production test's
window. The model bench (``portlase/model_bench.py``) fits it from the block runs, runs one short whole-loop
transient on transistors at the same corner and compares the two.

Equations
---------

Settled levels
~~~~~~~~~~~~~~

At a settled level the PD node balances. The current that steering sources into PD equals the monitor current
plus the current in R2 and the drive limit's PD copy:

.. math::

   I_{pd}(V_{PD}) = \eta \, \mathrm{softplus}(I - I_{th}) + \frac{V_{PD} - V_{REF}}{R_2} + I_{copy}(I),
   \qquad V_{PD} = V_{REF} + v_{in}(I)

I is the sink current, and the softplus has the bench laser's 20 uA knee. v_in(I) is the amplifier input at which
the sink carries I. It is the inverse of the amplifier, follower and sink transfers in turn, so it contains the
loop amplifier's offset. R2 here is the resistance that PD sees through R2 and its return divider. The balance is solved for I by 80 bisection steps between 0 and I_max. A
balance without a root below I_max (a weak laser at '1', an open photodiode) is held by the drive limit at
I_max. The loop's own static error is the steered current less the monitor current, over the steered current
(``loop_error``).

Loop gain
~~~~~~~~~

.. math::

   L(s) = \frac{A \, A_{sf} \, g_{m,eff} \, \eta'}{(1 + s/\omega_{fold})(1 + s/\omega_{out})(1 + s/\omega_{gate})}
          \cdot \frac{1}{1/R_2 - g_{pd} + s \, C_{PD}}

A, Asf and gm_eff are taken at the level's sink current, eta' is the slope of the monitor current against the
drive (eta above the knee), and g_pd is the output conductance of the steered current. Above the R2 CPD pole the
crossover is fc = A Asf gm_eff eta / (2 pi CPD). The phase margin is read from L on a logarithmic grid from 1 kHz
to 10 GHz. CPD is the sum of the board's 200 pF and 2 pF pin, the photodiode's 5 pF, the 60 fF wire load of PD
and the capacitance that loop_amp, the drive limit and steering put on the node.

Bit-by-bit response
~~~~~~~~~~~~~~~~~~~

Within a bit the set current is constant, so the loop is linearised about the settled point of that bit's level.
The four states are the PD voltage, the folding node, the amplifier output and the gate, and each bit advances
them in closed form, x(t) = x* + exp(M t) (x0 - x*), where M is the level's state matrix and x* its settled
point. The matrix exponentials for 80% of a bit and for a whole bit are computed once per level, by scaling and
squaring of a Taylor series, so a PRBS of 2^15 - 1 bits takes about 0.2 s. The set current switches at each bit
boundary, so the model leaves out the data path's delay.

Edges
~~~~~

For the edges the large-signal loop is integrated with a fixed 0.1 ns step. The PD node is stepped forward,
each pole is advanced by its exact exponential for the step, and the static transfers are the tabulated
amplifier, follower and sink curves. The drive limit is a clamp at I_max. Rise and fall are read on the pattern
and at the instants of the edges bench.

Noise and jitter
~~~~~~~~~~~~~~~~

The drive noise is

.. math::

   \sigma_I^2 = \int_{10\,kHz}^{1\,GHz} \left| \frac{G}{1 + L} \right|^2 S_v
              + \left| \frac{G Z}{1 + L} \right|^2 S_i \, df

where G = A Asf gm_eff with its poles, Z is the PD node impedance, S_v the input-referred voltage noise of the
loop_amp deck's chain (loop_amp, gate_driver, the sink, the drive limit and the bias block), and S_i the current noise into PD
of steering with set_inputs, R2 and its return. The RMS jitter is sigma_I over the slower mid-level slope of the
model's own edges, taken over +-1 ns as the jitter bench takes it. It is an estimate, because ngspice has no
periodic noise analysis, the densities come from .noise runs at fixed operating points, interpolated to the
level's sink current, and the laser model's monitor source is noiseless.

Production test window
~~~~~~~~~~~~~~~~~~~~~~

``in_window(parameters, laser, level, time_s)`` gives IN_WINDOW time_s after TDATA took the level. The drive
follows a first-order loop, dI/dt = k (Iset - eta (I - I_th)) with k = A Asf gm_eff / CPD, from the other level's
settled drive towards the level's need, and the drive limit holds it at I_max. IN_WINDOW is high when the drive
lies above the window's lower threshold, the limit is not engaged and PD is regulated, one window response after
the drive. At the first '1', which starts as TMODE rises, it is low for that response time, because the window
leaves its parked state.

Two lasers have a headroom, the most drive they let the sink carry: none for an open cathode, and 10 mA for a
laser whose forward voltage leaves the sink out of regulation. The headroom lies below every corner's '1' need at
eta 0.08 (16.7 to 27.0 mA) and above the '0' needs except that of ss_hot (15.2 mA). GATE follows the loop beyond
the headroom, so the lower decision reads the loop's drive, while the limit sees the drive held at the headroom
and never engages. ``out_of_regulation`` gives the PD decision. A level whose need exceeds the headroom is out of
regulation once PD, starting at VREF plus the amplifier input at the headroom, has climbed to the window's PD
threshold by the monitor deficit over CPD, after the drive has reached the headroom. When the other level was out
of reach PD starts at VDD, so a level out of reach is out of regulation at once, and a level in reach stays out
until its monitor excess over the set current has brought PD down to the threshold.

==================== ====== ===========================================================
laser                eta    IN_WINDOW once settled
==================== ====== ===========================================================
in_range_0.08        0.08   high at '1' and '0'
in_range_0.16        0.16   high at '1' and '0'
weak                 0.03   low at '1', where the limit engages, high at '0'
open_photodiode      0      low at both levels, as the loop drives the sink to I_max
dead                 0      low at both levels; the laser conducts but gives no light
open_cathode         0.08   low at both levels, as PD stays at VDD
high_forward_voltage 0.08   low at '1'; at '0' high, but low at ss_hot, where it needs 15 mA
==================== ====== ===========================================================

The drive limit's release after a limited '1' (20 to 56 ns in the drive_weak bench) is not modelled, so a weak
laser's '0' reads inside one window response after TDATA falls. The sequencer samples after 3.2 us, long after
either.

Parameters
----------

Every circuit parameter comes from the decks in ``benches/model``, each a few seconds of op, dc, ac and noise. The decks
bias their blocks from the bias block and load them with their next stage and the top level's wire loads.
``portlase/model_blocks.py`` puts the corner's header and the cells in front of each deck and fits the
parameters from the files the decks write.

================ =============== ==========================================================================
symbol           deck            measurement
================ =============== ==========================================================================
I_pd, g_pd       set_inputs      current into PD held from 0.6 to 1.4 V in both states, with the board's set
                                 resistors; its capacitance at 1 MHz and its noise
Iset1, Iset0     set_inputs      the pin currents, against which the levels are judged
v_in, A          loop_amp        loop_amp loaded by gate_driver, the sink and the drive limit; dc sweep of
                                 PD, and the gain at 10 kHz at sink currents of 4.6, 10, 15, 20 and 27 mA
f_out, f_fold    loop_amp        -3 dB point of the output impedance, and -45 degrees of the gain over the
                                 output impedance
R2, VREF         loop_amp        straight-line fit of the PD current from 0.5 to 15 mA of sink current
S_v              loop_amp        input-referred noise of the drive current against the PD source
Asf, f_gate      gate_driver     follower with the sink, gain at 10 kHz and -3 dB point at the same currents
gm_eff           sink            slope of the sink current against its gate, ldk at 1.5 V, 2 to 28 mA
I_max, I_copy    drive_limit     sink current at which the pull-down on aout reaches 50 uA, and the PD
                                 copy's current, with steering and set_inputs supplying the reference
I_window         window          lower threshold voltage by op, as sink current through the sink's curve
PD threshold     window          tap of the PD threshold string by op
window response  window          tmode rising to in_window rising, GATE and PD inside
I_th             (laser model)   4 mA exp((T + 40)/116 K) from the bench laser's netlist
================ =============== ==========================================================================

The drive limit in the loop_amp deck takes its reference from a 1.4 mA copy of the ISET1 pin device, which puts
its own I_max near 38 mA, so that it stays off over the whole transfer while it loads aout, PD and sense as in
the IP. ``make model_parameters`` runs the decks at the four corners, with loop_amp and steering from their
merged extraction, and writes ``model/parameters/CORNER.json``, which ``load_parameters(corner)`` reads. A
missing or damaged file, or one of another corner, raises ``ParameterError``.

The figures below are from ``make model_parameters`` (``design/results/model_parameters.txt``).

======== ======= ======= ======= ======= =========== ============
corner   R2      CPD     I_max   window  window      threshold
         (kOhm)  (pF)    (mA)    (mA)    resp. (ns)  I_th (mA)
======== ======= ======= ======= ======= =========== ============
tt       141.9   207.60  28.107  2.507   26.1        7.13
ss_hot   149.9   207.65  28.492  2.399   28.0        13.96
ss_cold  192.2   207.62  28.407  2.415   28.1        4.00
ff_cold  126.0   207.56  27.704  2.648   23.7        4.00
======== ======= ======= ======= ======= =========== ============

======== ========= ===== ===== ======= ======== ====== ====== ======
corner   sink (mA) A     Asf   gm_eff  pd-vref  fold   out    gate
                               (mS)    (mV)     (MHz)  (MHz)  (MHz)
======== ========= ===== ===== ======= ======== ====== ====== ======
tt       4.6       9.10  0.969 31.1    -48.7    615    252    373
tt       27        9.56  0.971 45.9    11.2     675    265    442
ss_hot   4.6       8.78  0.969 26.8    24.5     631    226    324
ss_hot   27        7.40  0.971 40.4    103.3    915    236    378
ss_cold  4.6       9.11  0.970 31.4    -28.5    596    235    358
ss_cold  27        8.93  0.971 43.9    34.8     688    247    427
ff_cold  4.6       7.42  0.967 35.6    -112.3   600    279    427
ff_cold  27        9.77  0.971 51.9    -54.9    688    296    512
======== ========= ===== ===== ======= ======== ====== ====== ======

The folding pole is lower than in the loop_amp design runs, since these runs have the extracted layout and the
bias block. The window threshold is higher than the window notes give (2.14 to 2.34 mA), because it is read on
the sink's curve with ldk at 1.5 V rather than 1 V.

Against the transistors
-----------------------

The model bench (``[[bench]] model`` in ``signoff/portlase.toml``) runs the six block decks, fits the model and
runs ``benches/model/loop.sp``, the whole IP with the drawn core extracted, with DIN low for 1 us and high for
1 us. It compares the settled monitor currents at 80% of each bit and prints one_error_pct, which the
model_agreement row holds to 1%. A run takes about 45 s of one core. The figures are from
``signoff sim signoff/portlase.toml model --corner CORNER --samples 0 --at monitor_gain=0.08,0.16`` at each corner
(``design/results/model_bench.txt``).

======== ===== ============ ========= ========== ============ ========= ==========
corner   eta   '1' on       '1' in    difference '0' on       '0' in    difference
               transistors  the model (%)        transistors  the model (%)
               (uA)         (uA)                 (uA)         (uA)
======== ===== ============ ========= ========== ============ ========= ==========
tt       0.08  1032.5       1030.3    0.206      95.283       95.271    0.013
tt       0.16  1032.6       1030.5    0.204      95.296       95.284    0.013
ss_hot   0.08  1043.4       1041.6    0.171      95.755       95.748    0.007
ss_hot   0.16  1043.8       1042.0    0.171      95.770       95.762    0.008
ss_cold  0.08  1044.0       1042.3    0.156      96.329       96.324    0.005
ss_cold  0.16  1044.0       1042.4    0.154      96.340       96.335    0.005
ff_cold  0.08  1021.0       1018.3    0.267      94.744       94.710    0.037
ff_cold  0.16  1021.1       1018.4    0.264      94.763       94.728    0.038
======== ===== ============ ========= ========== ============ ========= ==========

The model's '1' lies 0.15 to 0.27% below the transistors' at every corner, while its '0' agrees within 0.04%.
At tt the set_inputs deck steers 1030.4 uA into PD at the '1', and the whole IP settles at 1032.5 uA with the
same pin current, so the difference is in the steered current itself. Its cause was not isolated.

Edges and jitter are compared with ``signoff sim signoff/portlase.toml edges --corner CORNER --samples 0
--at monitor_gain=0.08,0.16`` and ``signoff sim signoff/portlase.toml jitter --corner CORNER --samples 0``
(``design/results/model_transistor_edges.txt``). The model's figures are from ``make model_prbs``
(``design/results/model_prbs.txt``). The jitter bench runs at eta 0.08 only.

======== ===== ========== ========== ========== ========== ============ ============
corner   eta   rise (ns)  rise (ns)  fall (ns)  fall (ns)  jitter (ps)  jitter (ps)
               model      edges      model      edges      model        jitter bench
======== ===== ========== ========== ========== ========== ============ ============
tt       0.08  12.00      12.32      12.90      13.19      50.0         47.0
tt       0.16  5.19       4.93       5.53       5.06       42.5
ss_hot   0.08  16.36      17.20      16.40      16.61      67.5         60.7
ss_hot   0.16  6.62       7.08       6.75       6.58       53.5
ss_cold  0.08  13.24      13.65      14.43      14.64      48.1         45.4
ss_cold  0.16  5.83       5.50       6.39       5.70       40.7
ff_cold  0.08  12.63      12.95      14.58      14.80      56.3         57.3
ff_cold  0.16  6.23       5.64       7.09       6.52       49.0
======== ===== ========== ========== ========== ========== ============ ============

The edges agree within 12.1%. At eta 0.08 every model edge is 1 to 5% faster than the transistors', and at eta
0.16 seven of the eight are 2.5 to 12.1% slower. The jitter estimates lie between 1.8% below and 11.2% above the
jitter bench's.

Long-run predictions
--------------------

The model bench prints the extinction ratio over PRBS15 (32767 bits, samples at 80% of each bit), which the
project rows model_extinction_low and model_extinction_high hold to the specification's 9.85 to 10.85 dB, and
the loop's static error at '0' (model_zero_loop_error, at most 2%) and the low-frequency loop gain
(model_loop_gain, at least 60 dB). The 2% is the loop's share of the specification's 5% tracking error, beside
the 1.7% of the mirror mismatch at '0' (30 samples at tt) and the 1.25% that the pin currents move over supply.
From ``make model_prbs``:

======== ===== ========= ========= ============= =========== ========== ==========
corner   eta   ER lowest ER        error at '0'  loop gain   lowest fc  phase
               (dB)      highest   (%)           (dB)        (MHz)      margin
                         (dB)                                           (deg)
======== ===== ========= ========= ============= =========== ========== ==========
tt       0.08  10.340    10.340    0.24          71.5        20.3       79.1
tt       0.16  10.340    10.340    0.25          77.3        39.8       69.8
ss_hot   0.08  10.365    10.366    0.49          70.6        17.8       81.2
ss_hot   0.16  10.367    10.367    0.47          76.8        36.1       72.8
ss_cold  0.08  10.342    10.343    0.13          72.9        17.6       79.5
ss_cold  0.16  10.343    10.343    0.14          78.6        34.0       70.4
ff_cold  0.08  10.312    10.315    0.89          68.6        16.5       79.7
ff_cold  0.16  10.315    10.315    0.91          74.2        31.4       72.3
======== ===== ========= ========= ============= =========== ========== ==========

The ratio hardly moves over the pattern, because the loop settles within about 7 time constants (at most about
70 ns) and the model holds no slower effect. The transistors' own slow effects, such as the vref filter and the bias
nodes' recovery after a bit change, are therefore not in the PRBS15 figures, and the PRBS7 and sparse benches
remain the transistor-level check. At tt, eta 0.16, '1' the model's phase margin is 69.8 degrees against the
67.5 degrees of the loop bench in ``signoff run signoff/portlase.toml`` (as the README reports), since the model
leaves out the laser node and the poles inside the drive limit and steering.

Planted fault
-------------

``tests/faults/r2_tenth.patch`` draws and netlists R2 at a tenth of its length. The loop still locks and the
settled '1' still agrees with the model, but the PD node's resistance falls from 126 kOhm to 46 kOhm at ff_cold,
so the amplifier's 110 mV input offset at the '0' takes 2.5% of the steered current, against the 2% of
model_zero_loop_error. The [[fault]] entry rebuilds the layout and its extraction (``make layout extracted``). In
a copy of the tree with the patch applied, ``signoff sim signoff/portlase.toml model --corner ff_cold --samples 0
--at monitor_gain=0.08,0.16`` gave 2.49% and 2.54% (``design/results/model_fault_r2_tenth.txt``).
