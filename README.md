# AQUEL

AQUEL is a hard-macro linear driver for one lumped Mach-Zehnder modulator segment in a 25 Gb/s optical transmitter, on IHP SG13G2. It takes a 50 ohm terminated CML input and delivers a trimmed 1.5 Vpp,d swing into 20 ohm + 50 fF per arm through on-chip 50 ohm back-terminations. Bandwidth and linearity come from emitter followers biased by resistors rather than current sources. A 5-bit tail DAC sets the swing, and at production trim a StrongARM comparator and a successive-approximation search set the code so that the DC swing is 1.5 Vpp,d.

```
 inp/inn ─┬─ input_term (2 x 50 ohm to vcm_in)
          └─► preamp (R tail) ─► level_shift (R-biased EF) ─► output_stage ─┬─► outp/outn ─ 20 ohm + 50 fF per arm
                                            cascode_bias (vcc - k*V_BE) ──┘ │   (50 ohm back-terminations to vcc)
 ibias ─────────────────────────────────── tail_dac ◄── code[4:0]          │
                                                                            │
 vref ── sense_divider (1/2, vref leg switched to vss outside trim) ◄──────┘
              └─► comparator ─► comp ─► trim_sar ─► code[4:0], done, busy
 clk, rst_n, start ─────────────────────────┘
```

The analog path runs from vcc = 2.5 V and the comparator, DAC switches and logic from vdd = 1.2 V, each +-5%, over 0 to 85 C.

## Results

Every figure below comes from `signoff run signoff/aquel.toml`, as run by `make check`, on the schematic (no layout is extracted yet) with estimated wire loads. "Worst" is the worst over the five corners (tt, slow_cold, slow_hot, fast_cold, fast_hot), and over 30 fixed-seed mismatch samples where the row has them.

| row | limit | worst | where |
|---|---|---|---|
| differential -3 dB bandwidth | >= 15 GHz | 35.9 GHz | slow_hot |
| swing after trim, comparator offset 0 and +-3 sigma | 1.425-1.575 Vpp,d | 1.463 / 1.550 Vpp,d | slow_cold / fast_cold |
| the same with DAC, divider and termination mismatch | 1.425-1.575 Vpp,d | 1.454 / 1.561 Vpp,d | slow_hot |
| swing before trim, code 16 (reported) | 1.25-1.875 Vpp,d | 1.372-1.626 Vpp,d | fast_cold, slow_cold |
| whole driver trims itself, tt (function_typical) | 1.425-1.575 Vpp,d | 1.509 Vpp,d (code 16) | tt |
| whole driver trims itself, every corner (function) | 1.425-1.575 Vpp,d | 1.503-1.514 Vpp,d | slow_hot, fast_cold |
| THD at 1 GHz, 1.0 Vpp,d | <= 3% | 1.85% | slow_hot |
| THD stretch goal | <= 2% at tt | 1.46% | tt |
| vertical eye opening, 25 Gb/s PRBS7 | >= 70% of swing | 89.3% | fast_cold |
| peak npn13G2 V_CE in the eye, THD, trim and power-up transients | <= 1.5 V | 1.28 V | fast_cold (trim, eye) |
| total power at code 16 | <= 190 mW | 94.3 mW | tt |
| comparator offset sigma, 30 samples | <= 3 mV | 2.48 mV | fast_hot |
| DAC base-current helper, overshoot on a 5% ibias step | <= 20% (project row) | 5.5% | fast_hot |
| follower ringing, overshoot at the output pair's bases | <= 10% (project row) | 3.0% | slow_cold |
| model against transistors, swing per code | <= 3% | not built | |
| SAR testbench, reset test and OpenROAD flow rows | | not built | |

The trim codes found by the SAR in the trim bench are 16 at tt, 10 at the slow corners and 23-24 at the fast corners. Open items, with their reasons, are listed in signoff/pending and printed at the end of every CI run. On this 8-core machine the whole CI run (`.ci/run`) took 23 minutes of wall time and 150 CPU-minutes.

## Running

The main job, the whole driver trimming itself at the typical corner (transistors with the SAR in Icarus through ngspice's d_cosim):

    make trim

The drawn core, its picture and the hand estimates of what extraction leaves out (wire resistance, return potentials, current density):

    make layout
    make layout-png
    make layout-estimates

The tests, which are also what CI runs: the unit tests of the measurement code, then the core's layout, then `signoff run` on every configuration in signoff/ (signoff/aquel.toml for every bench on the extracted core, signoff/driver_core.toml for the core's DRC, LVS, extraction and its own bandwidth row), then the open items in signoff/pending:

    make check

The crossed-corner record, outside CI (doc/corners.md):

    make crossed

## Tools

The project needs these tools, found on PATH or under PDK_ROOT:

| tool | use |
|---|---|
| `signoff` | the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing stands in signoff/pending. |
| ngspice 45 with XSPICE and d_cosim | every bench |
| Icarus Verilog 13 | the trim logic, compiled by `make cosim` and run inside ngspice |
| KLayout 0.30 | the drawn core, from the kit's PCells (`make layout`) |
| Magic 8.3 and netgen 1.5 | extraction and LVS, run by `signoff` |
| IHP SG13G2 PDK 0.3.0 | devices and models, under `$PDK_ROOT/ihp-sg13g2` |
| Python 3 with numpy and pytest | measurement scripts and their tests |

`.ci/run` installs the Python packages and make, checks that the rest is present, and calls `make check`.

## Layout of the repository

| folder | contents |
|---|---|
| circuit/ | one SPICE subcircuit per block, aquel.spice on top |
| benches/ | ngspice decks, shared deck fragments in lib/, measurement scripts in post/ |
| layout/ | driver_core.py (the drawn core), its picture and its estimates |
| rtl/ | trim_sar.sv and its d_cosim wrapper |
| signoff/ | aquel.toml and driver_core.toml, the specification's limits (the locked .limits.toml files), and pending |
| tests/ | unit tests of the measurement scripts, with their inputs in cases/, and the planted faults in faults/ |
| doc/ | design notes, the layout note, the crossed-corner record, the design review table and the failure log |
