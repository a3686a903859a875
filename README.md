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

RESULTS_TABLE

## Running

The main job, the whole driver trimming itself at the typical corner (transistors with the SAR in Icarus through ngspice's d_cosim):

    make trim

The tests, which are also what CI runs: the unit tests of the measurement code, then `signoff run` on every configuration in signoff/, then the open items in signoff/pending:

    make check

## Tools

The project needs these tools, found on PATH or under PDK_ROOT:

| tool | use |
|---|---|
| `signoff` | the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing stands in signoff/pending. |
| ngspice 45 with XSPICE and d_cosim | every bench |
| Icarus Verilog 13 | the trim logic, compiled by `make cosim` and run inside ngspice |
| IHP SG13G2 PDK 0.3.0 | devices and models, under `$PDK_ROOT/ihp-sg13g2` |
| Python 3 with numpy and pytest | measurement scripts and their tests |

`.ci/run` installs the Python packages and make, checks that the rest is present, and calls `make check`.

## Layout of the repository

| folder | contents |
|---|---|
| circuit/ | one SPICE subcircuit per block, aquel.spice on top |
| benches/ | ngspice decks, shared deck fragments in lib/, measurement scripts in post/ |
| rtl/ | trim_sar.sv and its d_cosim wrapper |
| signoff/ | aquel.toml, the specification's limits (aquel.limits.toml, locked), and pending |
| tests/ | unit tests of the measurement scripts, with their inputs in cases/ |
| doc/ | design notes, the design review table and the failure log |
