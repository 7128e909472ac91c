drive_hold
==========

drive_hold keeps the laser dark at power-up and after a brown-out until the bias, the ISET1 copy and the supply
are good, and then lets the drive rise at a rate that the drive limit follows. With the laser anode already on its
own supply, the drive otherwise follows VDD from about 1.0 V, because the loop amplifier's loads pull aout to VDD
before the amplifier works, and at ff_cold it reached 33.5 mA on a 5 us ramp. The block acts on aout while it
holds and on PD while it lets go, and draws no current from either once released.

Design
------

Conditions
~~~~~~~~~~

Three conditions must all hold before the release starts:

- bias_good from the bias block is high.
- The supply is above 2.2 V at tt (2.1 to 2.4 V over the corners). detect, 4/11 of VDD from a divider of eleven
  rppd units, drives a 2u/2u NMOS against 2 uA, and supply_low falls once that NMOS wins.
- The ISET1 copy carries more than about a third of its value at the tested Iset1. A 1/68 copy of set_inputs'
  xpin1, driven from pin_gate1, carries 15 uA at 1.03 mA against a 5 uA PMOS source, and iset_low falls once the
  copy wins. An open ISET1 pin, which leaves 2.5 uA in xpin1, keeps the drive held.

The block's PMOS currents are mirrored from its own 10 uA bias input, so while the bias carries no current nothing
is released, whatever bias_good reads.

Delay and hold
~~~~~~~~~~~~~~

Any low condition discharges the delay node (2.5 pF) through one of three NMOS devices. When all are good, 1 uA
charges it, and hold falls once it passes half of VDD, about 4 us later. The delay lets the loop amplifier's
filtered VREF (0.8 us) follow VDD before the clamp below lets go, since a release against a lagging VREF stepped
the drive. Once hold is low, a PMOS keeps the delay node at VDD.

While hold is high, a 10u/0.45u NMOS pulls aout to about 0.1 V, below the follower's and the sink's thresholds.
The hold node is valid from about 0.8 V of VDD, since the delay node starts at ground.

PD clamp
~~~~~~~~

Steering keeps sourcing Iset1 into PD while the drive is held, so PD would run to its rail and the loop would
slam the drive to the limit when the hold lets go. The clamp keeps PD at the clamp level instead. The level is
reset to clamp_base, 3/11 of VDD (2.7 % of VDD under VREF), while held and rises at 0.045 V/us once released
(0.5u/3u PMOS into 5 pF and the pair's gates).

A 200 uA PMOS pair (400u/1u, gm/ID about 13) compares PD with the clamp level. The clamp side, less 40 uA,
flows in an NMOS diode that is mirrored 20 times into a sink on PD, so the pair balances near Iset1 and the
sink stops altogether 80 mV above balance rather than fading along the pair's exponential tail. With an in-range
laser the loop takes PD over as the monitor current rises, and with a weak laser or an open photodiode the drive
limit takes it over at I_max. In both cases the drive follows the clamp at about 15 mA/us, which the limit
follows within 0.7 mA.

Once the clamp level passes half of VDD, late turns the pair's tail off and a PMOS takes the level to VDD, which
ends the inverter's crossing current. Released, the block draws 29.5 uA from VDD plus its 10 uA bias input.

.. list-table:: Ports
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 3.0 V to 3.6 V and ground
   * - ib
     - bias
     - 10 uA from the bias block (ib_hold)
   * - bias_good
     - input
     - VDD level from the bias block
   * - pin_gate1
     - input
     - gate of set_inputs' xpin1
   * - aout
     - output
     - pull-down on the loop amplifier output while held
   * - pd
     - output
     - clamp sink on PD during the release

The hold node is ``xcore.xhold.hold`` (high while held) and the clamp level ``xcore.xhold.clamp``.

Figures
-------

The block alone (``make drive_hold``, ``design/results/drive_hold.txt``) runs with an ideal 10 uA bias, xpin1 as a
diode at the pin current, the loop amplifier's load resistor on aout, and PD fed by about Iset1 into 200 pF and
100 kOhm.

.. list-table:: drive_hold alone
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - aout while held (V)
     - 0.103
     - 0.121
     - 0.075
     - 0.090
   * - supply detector trips at VDD (V)
     - 2.18
     - 2.18
     - 2.40
     - 2.14
   * - ISET1 copy good above, share of the tested Iset1 (%)
     - 35.9
     - 34.9
     - 35.2
     - 37.1
   * - delay from all good to release (us)
     - 2.93
     - 3.30
     - 2.95
     - 2.54
   * - clamp level's rise (V/us)
     - 0.046
     - 0.039
     - 0.044
     - 0.056
   * - clamp_base less its own share of VDD, clamp offset (mV)
     - 5.0
     - 14.6
     - 9.6
     - -1.0
   * - current from VDD once released (uA)
     - 39.5
     - 36.9
     - 37.4
     - 42.8

The whole chip, extracted core (``signoff sim signoff/portlase.toml startup startup_anode drive_dip --corner
tt,ss_hot,ss_cold,ff_cold --at monitor_gain=0,0.03,0.08 -j 2``; startup at eta 0.08 only):

.. list-table:: Peak drive (mA) and monitor overshoot, whole chip
   :header-rows: 1

   * - bench
     - eta
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - startup_anode
     - 0
     - 28.62
     - 28.87
     - 28.86
     - 27.89
   * - startup_anode
     - 0.03
     - 28.45
     - 28.79
     - 28.69
     - 27.98
   * - startup_anode
     - 0.08
     - 20.03 (0.2 %)
     - 27.01 (0.1 %)
     - 17.05 (0.1 %)
     - 19.61 (22.8 %)
   * - drive_dip
     - 0
     - 28.60
     - 28.87
     - 28.86
     - 28.37
   * - drive_dip
     - 0.03
     - 28.45
     - 28.79
     - 28.69
     - 28.31
   * - drive_dip
     - 0.08
     - 20.03 (0.2 %)
     - 27.01 (0.1 %)
     - 17.05 (0.1 %)
     - 22.85 (48.2 %)
   * - startup, anode with VDD
     - 0.08
     - 20.03, lock 10.2 us
     - 27.01, lock 14.0 us
     - 17.05, lock 12.6 us
     - 19.33, lock 7.6 us

With the photodiode open or a weak laser the drive stops at the corner's I_max, and the monitor current stays
under Iset1. The monitor overshoot of the in-range laser is given in parentheses. It is largest at ff_cold, where
the return from the dip overshoots Iset1 by 48 % while the drive stays under 23 mA.

Limitations
-----------

The hold does not act in a dip to 1.2 V unless one of its conditions drops. There the supply detector drops, the
clamp is reset and the return is a new soft start, so the dip peaks at I_max of the corner rather than above it.
The delay is fixed in time. A supply ramp that ends well after the supply detector trips (some 10 us) releases
the clamp while VREF still lags by up to about 20 mV, which the 2.7 % margin of clamp_base covers. The release
adds about 7 us to the start-up, and the locked start-up row is met with 6 us to spare at ss_hot.

Design failures met
-------------------

The designs tried are recorded in ``design/results/drive_hold_attempts.txt``.

- A hold keyed on bias_good and the ISET1 copy alone would not have acted, because the bias runs from about
  1.0 V and the ISET1 copy is good from about 1.2 V, while the loop amplifier works only above some 1.9 V. The
  supply detector was added.
- The first clamp pair (20u/1u at 100 uA) ran at gm/ID 5, so PD sat 0.17 V above the clamp level and above VREF,
  and the drive stepped to 35.6 mA at tt when the hold let go. The pair is wide enough for gm/ID 13.
- With the sink fading along the pair's exponential tail, the clamp held the monitor current under Iset1 for
  about 10 us, and the locked start-up row read 23.0 us at ss_hot. Turning the tail off once the sink fell under
  0.2 mA removed that current in one step and gave 29.1 mA at tt. The subtracted 40 uA ends the sink within
  80 mV of clamp travel instead.
- A clamp_base at 2/7 of VDD (1.4 % under VREF), or a 1.5 pF delay, let the clamp go at ff_cold while VREF was
  still 26 mV low, and the drive stepped to 34.8 to 36.1 mA. The level is 3/11 of VDD and the delay 2.5 pF.
