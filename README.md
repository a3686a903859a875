# AQUEL

AQUEL is a hard-macro linear driver for one lumped Mach-Zehnder modulator segment in a 25 Gb/s optical transmitter, on IHP SG13G2. It takes a 50 ohm terminated CML input and delivers a trimmed 1.5 Vpp,d swing into 20 ohm + 50 fF per arm through on-chip 50 ohm back-terminations. Bandwidth and linearity come from emitter followers biased by resistors rather than current sources. A 5-bit tail DAC sets the swing, and at production trim a StrongARM comparator and a successive-approximation search set the code so that the DC swing is 1.5 Vpp,d.

```
 inp/inn ─┬─ input_term (2 x 50 ohm to vcm_in)
          └─► preamp (R tail) ─► level_shift (R-biased EF) ─► output_stage ─┬─► outp/outn ─ 20 ohm + 50 fF per arm
                                            cascode_bias (vcc - k*V_BE) ──┘ │   (50 ohm back-terminations to vcc)
 ibias ─────────────────────────────────── tail_dac ◄── code[4:0]          │
                                                                            │
 vref ── sense_divider (1/2, vref leg switched to vss outside trim) ◄──────┘
              └─► comparator ─► comp ─► trim_sar ─► code drivers ─► code[4:0], done, busy
 clk, rst_n, start, load, code_in[4:0] ─────┘
```

The analog path runs from vcc = 2.5 V and the comparator's latch, the DAC switches, the code drivers and the logic from vdd = 1.2 V, each +-5% on its own, over 0 to 85 C. The comparator's preamplifier loads hang from a divider of vcc, so that its headroom follows its input common mode. A code found at production trim is stored off the macro and loaded through code_in and load at power-up (doc/datasheet.md gives both procedures).

## Results

The extracted figures come from `.ci/run` on a clean clone (`make check`, so `signoff run` on each configuration in signoff/), with driver_core simulated as extracted from its layout (capacitance only) and the other blocks as schematics with estimated wire loads. The schematic figures come from `signoff sim signoff/aquel.toml BENCH --corner tt,slow_cold,slow_hot,fast_cold,fast_hot --schematic --samples 0` on the same tree, so they carry no mismatch. "Worst" is the worst over the five corners (tt, slow_cold, slow_hot, fast_cold, fast_hot), and over 30 fixed-seed mismatch samples where the row has them. The margin is that of the extracted figure.

| row | limit | schematic, worst | extracted core, worst | margin |
|---|---|---|---|---|
| differential -3 dB bandwidth | >= 15 GHz | 26.8 GHz, slow_hot | 24.2 GHz, slow_hot | 9.2 GHz |
| core alone, -3 dB bandwidth (core_bandwidth) | >= 15 GHz | not run | 31.2 GHz, slow_hot | 16.2 GHz |
| swing after trim, comparator offset 0 and +-3 sigma, lowest | >= 1.425 Vpp,d | 1.468, slow_cold | 1.458, slow_hot | 33 mV |
| the same, highest | <= 1.575 Vpp,d | 1.552, fast_hot | 1.551, fast_hot | 24 mV |
| the same with vcc and vdd at opposite ends (supplies.toml) | 1.425-1.575 Vpp,d | not run | 1.458 / 1.551 | 33 / 24 mV |
| the same with DAC, divider and termination mismatch, lowest | >= 1.425 Vpp,d | not run | 1.451, slow_hot | 26 mV |
| the same with mismatch, highest | <= 1.575 Vpp,d | not run | 1.561, tt | 14 mV |
| the same at the crossed corner passives_fast_hot_low (project rows) | 1.425-1.575 Vpp,d | not run | 1.456 / 1.575 | 31 / 0.2 mV |
| swing before trim, code 16 (reported) | 1.25-1.875 Vpp,d | 1.372, fast_cold | 1.371-1.645 | 121 mV |
| whole driver trims itself, tt (function_typical) | 1.425-1.575 Vpp,d | 1.512 (code 16) | 1.511 (code 16) | 64 mV |
| whole driver trims itself, every corner (function), also with split supplies | 1.425-1.575 Vpp,d | 1.497-1.512 | 1.496-1.511 | 64 mV |
| THD at 1 GHz, 1.0 Vpp,d | <= 3% | 1.71%, slow_hot | 1.75%, slow_hot | 1.25 points |
| THD stretch goal, tt | <= 2% | 1.35% | 1.38% | 0.62 points |
| vertical eye opening, 25 Gb/s PRBS7 | >= 70% of swing | 88.4%, slow_hot | 86.9%, slow_hot | 16.9 points |
| peak npn13G2 V_CE, eye, THD, trim and power-up transients | <= 1.5 V | 1.319 V, fast_cold | 1.318 V, fast_cold (eye) | 0.18 V |
| total power at code 16, tt | <= 190 mW | 95.2 mW | 95.2 mW | 95 mW |
| comparator offset sigma, 30 samples (comparator schematic in both) | <= 3 mV | | 2.42 mV, fast_hot | 0.58 mV |
| the same with vcc and vdd at opposite ends (supplies.toml) | <= 3 mV | | 2.71 mV, vcc_high_vdd_low_hot | 0.29 mV |
| comparator memory, trip-point shift with the previous decision (project row) | <= 0.5 mV | 0.33 mV, slow_cold | 0.37 mV, vcc_low_vdd_high_cold | 0.13 mV |
| DAC base-current helper, overshoot on a 5% ibias step | <= 10% | 1.9%, fast_hot | 3.8%, fast_hot | 6.2 points |
| start-up, settled vcc current against the DC operating point | <= 1% | 0.008%, slow_cold | 0.008%, slow_cold | 0.99 points |
| follower ringing at the output pair's bases (project row) | <= 10% | 2.9%, slow_cold | 3.5%, slow_cold | 6.5 points |
| collector current per emitter against the kit cell's rating (project rows) | <= 100% | 95.5%, fast_hot | 95.5%, fast_hot (trim) | 4.5 points |
| DAC unit current, V_CE 0.22 V against 0.6 V (project row) | <= 0.5% | 0.33%, fast_hot | 0.33%, fast_hot | 0.17 points |
| resistor current against the kit cell's rating (project row) | <= 100% | 80.2%, fast_hot | 80.2%, fast_hot | 19.8 points |
| loaded code against the static sweep, DC swing (project row) | <= 0.5% | 0.013%, slow_cold | 0.012%, slow_hot | 0.49 points |
| model against transistors, swing per code (model) | <= 3% | not run | 0.21%, slow_hot | 2.79 points |
| model against transistors, code-to-code step (model, project row) | <= 0.5 LSB | not run | 0.0076 LSB, slow_hot | 0.49 LSB |
| SAR testbench around the model, failed checks (RTL) | 0 | | 0 of 1573 | |
| outputs unknown after reset in Icarus (RTL) | 0 | | 0 | |
| setup and hold slack, kit slow and fast corners, 5% derate (gate-level) | >= 0 ns | | 0.009 ns, setup at slow | 0.009 ns |
| code and busy drivers, slew and load violations, driver cells against the trim bench's (gate-level, project rows) | 0 | | 0 | |
| detailed-route violations of the trim logic (gate-level) | 0 | | 0 | |

Rows marked model compare the real-number model (doc/model.md), with parameters from block benches at each corner, against a separate whole-path transistor run on the extracted core at all 32 codes. RTL rows run the trim logic in Icarus, and gate-level rows come from the kit's stock OpenROAD flow. The split-supply rows come from signoff/supplies.toml, at four corners with vcc and vdd at opposite ends of their ranges (fast devices with vcc high and vdd low at 0 and 85 C, slow devices with vcc low and vdd high). The trim codes found by the SAR on the extracted core are 16 at tt, 9-10 at the slow corners and 22-23 at the fast corners, with the DAC's code lines driven through the kit cells that the flow places (the slowest code line crosses 50% 0.82 to 1.05 ns after the clock edge over the five corners). The thinnest margins are the highest swing at the crossed corner (0.2 mV), the setup slack of the code lines at the kit's slow corner (9 ps), the comparator offset with vcc high and vdd low (0.29 mV) and the collector-current rating of the pre-amplifier pair at fast_hot. The highest lv MOS terminal in the trim transient is 1.574 V at fast_cold, against the kit's 1.6 V. driver_core passes the kit's DRC with zero errors and matches its schematic in LVS, and every part of its N+ active lies within 10.5 µm of a substrate tie (the kit's latch-up rule LU.b asks 20 µm of every part, where the kit's deck checks that any part of a device is within reach). All five planted faults are caught: the layout fault by LVS, a DAC bit-4 unit drawn off its switch by the model's step row, follower bias resistors sized for the wrong g_m by the resistor-current row, the SAR clearing its trial bit on the wrong comparator polarity by the logic testbench, and minimum-size code drivers by the flow's setup slack. Open items, with their reasons, are listed in signoff/pending and printed at the end of every CI run. The datasheet, doc/datasheet.md, gives the pins, the conditions, the power-up and trim procedures and every row with its source.

The whole CI run (`.ci/run` on a clean clone of 05b893b with an empty HOME) took 16.2 minutes of wall time and 108.3 CPU-minutes (user time as `time` prints it) on an 8-core machine, which on 2 cores would be about 55 minutes. The tree before the second substrate tie (0a2cf0c), run the same way on the same machine in the same session, took 16.9 minutes and 112.8 CPU-minutes, with every figure the same but helper_stability (3.754 against 3.755 %) and the core's wiring (4782 against 4783 fF). A run of 300c10d, which differs from 0a2cf0c only in this README, took 11.6 minutes and 75.5 CPU-minutes in an earlier session, so the rise is the machine's, not the tree's. The dac bench now solves the swing only at the codes its searches settle on, and the offset bench finds each trip point with about 5 transients instead of 12, both with every figure the same as before on 30 samples at tt (doc/failures.md). The largest costs are the dac bench's 150 mismatch samples, the trim bench at nine corners, the offset bench's 270 samples and the comparator memory bench at nine corners.

## Running

The main job, the whole driver trimming itself at the typical corner (transistors with the SAR in Icarus through ngspice's d_cosim):

    make trim

The drawn core, its picture and the hand estimates of what extraction leaves out (wire resistance, return potentials, current density):

    make layout
    make layout-png
    make layout-estimates

The tests, which are also what CI runs: the unit tests of the measurement code, then the core's layout and the distance from every part of its N+ active to a substrate tie (`make substrate-ties`), then `signoff run` on every configuration in signoff/ (signoff/aquel.toml for every bench on the extracted core, signoff/supplies.toml for the trim path with vcc and vdd at opposite ends of their ranges, signoff/driver_core.toml for the core's DRC, LVS, extraction and its own bandwidth row, signoff/crossing.toml for the DAC bench at the tightest crossed corner), then the open items in signoff/pending, and last the output of any configuration that did not pass, less the lines of its checks that passed (each configuration's whole output is kept in build/NAME.signoff.log):

    make check

The trim logic alone: its self-checking testbench and reset test in Icarus around the model, and its run through the kit's stock OpenROAD flow with slack at the slow and fast corners. The flow's top (flow/trim_sar_top.sv) places the kit buffers that drive the DAC's code lines, and the trim and load benches simulate the same cells from the kit's SPICE netlist (benches/lib/code_drivers.inc). The loads in the flow's constraints come from the charge that each line draws on the extracted core at the slow corner:

    make logic
    make flow
    make code-loads

PRBS15 eyes on the model at tt and slow_hot (doc/model.md), and the datasheet's plots and rows table from the run folders of a whole sign-off (`make plots OUT=path/to/build/signoff`, default build/signoff):

    make eye-long
    make plots

The crossed-corner record, outside CI (doc/corners.md):

    make crossed

## Tools

The project needs these tools, found on PATH or under PDK_ROOT:

| tool | use |
|---|---|
| `signoff` | the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing stands in signoff/pending. |
| ngspice 45 with XSPICE and d_cosim | every bench |
| Icarus Verilog 13 | the trim logic, compiled by `make cosim` and run inside ngspice, its testbenches and the model |
| OpenROAD and its flow scripts (ORFS), Yosys | the trim logic through the kit's stock flow, from `$FLOW_HOME` |
| KLayout 0.30 | the drawn core, from the kit's PCells (`make layout`) |
| Magic 8.3 and netgen 1.5 | extraction and LVS, run by `signoff` |
| IHP SG13G2 PDK 0.3.0 | devices and models, under `$PDK_ROOT/ihp-sg13g2` |
| Python 3 with numpy and pytest | measurement scripts and their tests |
| matplotlib | `make plots` and `make eye-long` only, not CI |

`.ci/run` installs the Python packages and make, checks that the rest is present, and calls `make check`. Where the flow is not at /opt/orfs/flow, set FLOW_HOME.

## Layout of the repository

| folder | contents |
|---|---|
| circuit/ | one SPICE subcircuit per block, aquel.spice on top |
| benches/ | ngspice decks, shared deck fragments in lib/, measurement scripts in post/, the model bench in model/, the logic testbenches in logic/ |
| layout/ | driver_core.py (the drawn core), its picture and its estimates |
| rtl/ | trim_sar.sv and its d_cosim wrapper |
| model/ | aquel_model.sv, the real-number model |
| flow/ | the trim logic's top with the kit cells that drive the code lines, its configuration, constraints and script for the OpenROAD flow, and the script that measures the code lines' loads |
| signoff/ | aquel.toml, supplies.toml, driver_core.toml and crossing.toml, the specification's limits (the locked .limits.toml files, including the breakdown-voltage-doubler sibling's, which no configuration includes yet), and pending |
| tests/ | unit tests of the measurement scripts, with their inputs in cases/, and the planted faults in faults/ |
| doc/ | the datasheet and its plots (doc/plots.py), design notes, the model note, the layout note, the crossed-corner record, the design review table and the failure log |
