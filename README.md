# portlase

portlase is a DC to 10 Mb/s laser diode driver IP for IHP SG13G2 (sg13_hv
devices, 3.0 to 3.6 V, -40 to 105 C). It is meant for an industrial fiber link
that replaces an RS485 copper hop. Its automatic peak-to-peak control loop
forces the back-facet monitor photodiode current to Iset1 or Iset0 within each
bit, so the extinction ratio stays at 10.35 dB with no line coding and no
average-power loop. The technique is the one of "Implementation of a DC-10Mb/s
0.5 um CMOS Laser Diode Driver", Section 2.2, rebuilt on sg13_hv devices.

The data bit selects Iset1 or Iset0, which the steering block sources into the
PD pin. The photodiode pulls the monitor current out of the same node, and the
difference flows in R2 (100 kOhm) and the external CPD (200 pF), which form the
loop's dominant pole. The loop amplifier compares PD with VREF and drives the
sink through a source follower until the monitor current equals the selected
set current. A TEST pin and a tester clock run a production test that checks,
through a window on the sink gate and on PD, that the laser can be served.

## Block diagram

```
 DIN --> input_buffer --> data_select --> steering ==Iset1 or Iset0==> PD --+-- CPD 200 pF, photodiode
                              ^             ^    ^                          |
                  TMODE,TDATA |         ISET1    ISET0                   R2 +--> (+)
                              |                                             |      loop_amp --> gate_driver --> GATE
 TEST,TCLK --> sequencer -----+                                     VREF ---+--> (-)                             |
 PASS,DONE <-- sequencer <-- IN_WINDOW <-- window <------------------------------------------------------------- +
                                                                              GATE --> sink --> LDK (laser cathode)
```

bias feeds every analog block from one constant-gm reference, and drive_hold keeps
the drive off at power-up and after a brown-out until the bias, the ISET1 copy and
the supply are good, then lets it rise at a rate that the drive limit follows.

| pin | domain | function |
|---|---|---|
| VDD, VSS | 3.0 to 3.6 V | analog supply and ground |
| PGND | | sink return |
| VDDL | 1.08 to 1.32 V | sequencer and level shifters |
| DIN | VDD | data, CMOS or TTL levels |
| ISET1, ISET0 | about 0.3 V | set currents from external resistors to a reference |
| PD | VDD | photodiode cathode and CPD |
| LDK | VDD | laser cathode, up to 30 mA |
| TEST, TCLK | VDDL | production test enable and 10 MHz tester clock |
| PASS, DONE | VDDL | test result, valid while DONE is high |

## Results

Every figure below comes from `signoff run signoff/portlase.toml` as
`bash .ci/run` ran it on a clean clone of commit 1051b2a, with the
drawn core (loop_amp and steering) extracted for capacitance from its layout
and the other blocks as schematics with estimated wire loads, at the corners
tt, ss_hot, ss_cold and ff_cold, at eta 0.08 and 0.16 where the row asks. The
worst value over all runs of the row is given. The same run writes the full
table to `build/signoff/portlase/spec/table.md`. The last two rows come from
the drawn blocks alone, `signoff run signoff/loop_amp.toml` and
`signoff run signoff/steering.toml`, on their extracted layouts.

| figure | limit | worst | where | source |
|---|---|---|---|---|
| settled '1' error at tt | at most 5 % | 0.444 % | tt, track pattern | signoff run, extracted core |
| settled '0' error at tt | at most 5 % | 0.704 % | tt, track pattern | signoff run, extracted core |
| settled '1' error, every corner | at most 5 % | 0.546 % | ff_cold, eta 0.08, track pattern | signoff run, extracted core |
| settled '0' error, every corner | at most 5 % | 1.55 % | ss_hot, eta 0.08, track pattern | signoff run, extracted core |
| settled '1' error, 30 mismatch samples | at most 5 % | 1.28 % | tt, eta 0.08, track pattern | signoff run, extracted core |
| settled '0' error, 30 mismatch samples | at most 5 % | 1.44 % | tt, eta 0.08, track pattern | signoff run, extracted core |
| extinction ratio, PRBS7, lowest | at least 9.85 dB | 10.30 dB | ff_cold, eta 0.08 | signoff run, extracted core |
| extinction ratio, PRBS7, highest | at most 10.85 dB | 10.43 dB | ss_hot, eta 0.08 | signoff run, extracted core |
| extinction ratio, 1000000000, lowest | at least 9.85 dB | 10.31 dB | ff_cold, eta 0.08 | signoff run, extracted core |
| extinction ratio, 1000000000, highest | at most 10.85 dB | 10.42 dB | ss_hot, eta 0.08 | signoff run, extracted core |
| loop phase margin | at least 60 deg | 67.2 deg | tt, eta 0.16, '1' | signoff run, extracted core |
| loop gain margin (project row) | at least 10 dB | 11.5 dB | tt, eta 0.16, '1' | signoff run, extracted core |
| loop gain against the closed-loop response (project row) | at most 0.5 dB | 0.084 dB | ss_cold, eta 0.16, '1' | signoff run, extracted core |
| ISET1 pin loop phase margin, 2 and 50 pF (project row) | at least 60 deg | 85.5 deg | ff_cold, 50 pF | signoff run, extracted core |
| ISET0 pin loop phase margin, 2 and 50 pF (project row) | at least 60 deg | 65.6 deg | ff_cold, 50 pF | signoff run, extracted core |
| start-up from a 5 us supply ramp | at most 20 us | 14.0 us | ss_hot | signoff run, extracted core |
| bias restart with the supply up, outputs within 1 % (project row) | at most 1 us | 0.48 us | ss_hot | signoff run, bias schematic |
| bias currents, VDD swept up from 0 V against down from 3.6 V, above 3.0 V (project row) | at most 1 % | 0.0005 % | ff_cold | signoff run, bias schematic |
| drive current rise, 10-90 % | at most 25 ns | 17.2 ns | ss_hot, eta 0.08 | signoff run, extracted core |
| drive current fall, 90-10 % | at most 25 ns | 16.6 ns | ss_hot, eta 0.08 | signoff run, extracted core |
| pulse-width distortion | at most 6 ns | 0.68 ns | ff_cold, eta 0.08 | signoff run, extracted core |
| PASS for an in-range laser | 1 | 1 | every corner, eta 0.08 and 0.16 | signoff run, extracted core |
| PASS low with DONE for a weak laser | 1 | 1 | every corner, eta 0.03 | signoff run, extracted core |
| PASS low with DONE, laser cathode open or 2 V more forward voltage (project rows) | 1 | 1 | every corner, eta 0.08 | signoff run, extracted core |
| TEST to DONE | at most 20 us | 7.45 us | ss_cold | signoff run, extracted core |
| supply current into VDD and VDDL, laser drive and the set currents (about 1.13 mA from the reference into VSS) excluded | at most 6 mA | 5.34 mA | tt | signoff run, extracted core |
| drive limit I_max (project rows) | 26.9 to 30 mA | 27.69 to 28.53 mA | ff_cold, ss_hot | signoff run, extracted core |
| drive limit I_max, 30 mismatch samples (project rows) | 26.9 to 30 mA | 27.50 to 28.76 mA in 29 samples, sample 28 without an operating point, listed in `signoff/pending` | tt | signoff run, extracted core |
| drive limit I_max referred to the tested Iset1 (project row) | at least 26.9 mA | 28.03 mA | ff_cold | signoff run, extracted core |
| drive limit pull-down with the sink at 26.9 mA x I(ISET1) / 1.03 mA (project rows) | at most 1 uA | 0.086 uA, 0.11 uA in 29 mismatch samples | ff_cold, tt | signoff run, extracted core |
| drive limit loop phase margin (project row) | at least 60 deg | 63.8 deg | ff_cold, photodiode open | signoff run, extracted core |
| peak drive, weak laser, open photodiode, test (test mode, DIN high when TEST rises), start-up, supply dip (project rows) | at most 30 mA | 28.9 mA | ss_hot, eta 0, start-up with the anode up and supply dip | signoff run, extracted core |
| peak drive after a '0' to '1' edge, weak laser (project row) | at most 30 mA | 33.4 mA, unmet | ss_hot | signoff run, extracted core |
| peak drive after a '0' to '1' edge, open photodiode (project row) | at most 30 mA | 33.9 mA, unmet | tt | signoff run, extracted core |
| model against transistors, settled '1' | at most 1 % | 0.267 % | ff_cold, eta 0.08 | signoff run, model bench on the extracted core |
| model, extinction ratio over PRBS15 (project rows) | 9.85 to 10.85 dB | 10.312 to 10.367 dB | ff_cold, ss_hot | signoff run, model |
| model, loop error at '0' (project row) | at most 2 % | 0.91 % | ff_cold, eta 0.16 | signoff run, model |
| sequencer bench around the model, failures | 0 | 0 | 34 cases, every corner's parameters | signoff run, RTL in Icarus |
| sequencer outputs unknown after reset | 0 | 0 | | signoff run, RTL in Icarus |
| sequencer route violations | 0 | 0 | | signoff run, stock ORFS flow |
| sequencer setup and hold slack, 5 % derate | at least 0 ns | 9.65 ns, 0.126 ns | slow, fast | signoff run, stock ORFS flow |
| pulse-width distortion, TTL input (stretch, printed only) | at most 6 ns | 10.8 ns, 2.4 ns to 10.8 ns | ff_cold (3.6 V) | signoff run, extracted core |
| RMS jitter, estimate from .noise (stretch) | at most 400 ps | 60.0 ps | ss_hot | signoff run, extracted core |
| loop_amp bandwidth, loaded by gate_driver and the sink | at least 177 MHz | 209.0 MHz | ss_hot | signoff run signoff/loop_amp.toml, extracted |
| steering ratio into PD, 30 mismatch samples | 9.85 to 10.85 dB | 10.304 to 10.401 dB | tt | signoff run signoff/steering.toml, extracted |

In the loop bench of the same run the loop crosses over at 16.4 to 43.9 MHz,
and the low-frequency loop gain is negative feedback in every case. Both drawn
blocks pass KLayout DRC and netgen LVS in their own configurations. Items not
built yet, the two unmet edge rows with their best figures, and the three drive
limit mismatch rows whose sample 28 has no operating point are listed in
`signoff/pending`.

## Running

On a machine with the tools below, the whole loop at tt on PRBS7, with its
extinction ratio printed and the drive and monitor currents plotted to
`build/main/prbs7_tt.png`, is

    make main

and the tests, which run the unit tests and `signoff run` on every
configuration in `signoff/`, are

    make test

`bash .ci/run` installs the system and Python packages first and then runs
`make test`, as CI does. The Python environment is `build/venv`, made by
`make venv` from the machine's Python 3.11.7. The Makefile puts `build/venv/bin`
first on PATH, so a `signoff` command run by hand needs the same, because the
sequencer bench imports cocotb from that environment.

Other targets record design runs in `design/results` or write the datasheet's
plots: `make design`, `make crossings`, `make cpd_min`, `make model_parameters`,
`make model_prbs`, `make limit_edge_attempts`, `make ceiling_attempts`,
`make window_regulation`, `make bias_previous`, `make plots`, `make pictures` and
`make sequencer_flow`. The datasheet is `doc/datasheet.rst`, and
`doc/design_notes.rst` and `doc/design_review.rst` hold the design notes and the
review.

The plot below is the one `make main` writes (schematic, tt, eta 0.08), which
`make plots` copies to `doc/`.

![drive and monitor current on PRBS7 at tt](doc/prbs7_tt.png)

## Tools

The project needs ngspice 45 with XSPICE and `vlnggen`, Verilator, KLayout,
Magic and Netgen (which `signoff` runs for DRC, extraction and LVS), Python 3.11
with the packages of `requirements.txt` (gdstk draws the layout, cocotb runs the
sequencer bench), Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's
sign-off command. Only a verdict of SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which is the present state. In the clean-clone run of commit
1051b2a, `signoff run` gave SIGNOFF PASS for loop_amp and steering, and SIGNOFF
OPEN for portlase, where 55 of 60 items are met and the three planted faults
are caught. The two '0' to '1' edge rows stay unmet with six recorded designs
(three of the drive limit's loop and three of a ceiling on the follower input),
and the three drive limit mismatch rows miss sample 28, whose operating point
is not found. That run took 2986 s on 8 cores (`design/results/bench_times_1051b2a.txt`).

## Contents

| folder | contents |
|---|---|
| spice | one subcircuit per block and the top level `portlase.spice` |
| rtl | the test sequencer and its d_cosim wrapper |
| flow | the stock ORFS flow settings and script for the sequencer |
| model | the loop model's parameter files, one per corner |
| benches | the sign-off decks, the laser and board models and the data patterns |
| design | gm/ID tables, design decks, corner headers and recorded design runs |
| portlase | Python measurements, data patterns and plots |
| layout | the gdstk script of the drawn core, its extraction settings and the layout pictures |
| tests | unit tests, their cases and the planted faults |
| doc | design notes, design review and plots |
| signoff | the sign-off configuration, the locked limits and the pending list |
