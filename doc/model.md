# Real-number model

model/aquel_model.sv is a real-number SystemVerilog model of the driver for Icarus (`iverilog -g2012`). It turns the differential pin voltage and the trim code into the differential voltage across the segment and the optical power of the modulator arm. Its parameters come from block benches at each corner, and it is compared with a separate whole-path transistor run at all 32 codes. Long PRBS records, which are far too long for the transistor benches, run on it.

| port | direction | function |
|---|---|---|
| vin | in, real | differential input at the pins (V) |
| code | in, logic [4:0] | tail trim code |
| vout | out, real | differential voltage across the segment capacitance (V) |
| power | out, real | optical power, in the unit of p_in |

The function `swing_vppd(code)` gives the DC swing at ±300 mV input from the parameters alone and can be called as `u_model.swing_vppd(code)` from 1 ps on.

## Equations

Both stages are degenerated differential pairs. A pair driven by v steers a share s of its tail current to one side, where

v = V_C·atanh(s) + V_D·s

with V_C = 2·n·V_T (the tanh part of the V_BE difference) and V_D the drop across the emitter degeneration at full steering. The model solves this for s by Newton steps on atanh(s), starting from v/(V_C + V_D), which approach the root from one side and need no damping. A plain tanh with the same small-signal gain would steer 93.8% of the output pair's current at the in-circuit drive of code 16 at tt, where the degenerated form gives 99.94%, so the degeneration term is kept.

- Pre-amplifier: v_p = Y_p·s_p(v_in), with V_C = preamp_curvature_v and V_D = preamp_degeneration_v.
- First pole, at the follower inputs: b[n+1] = b[n] + (1 − exp(−2π·f_p·Δt))·(v_p − b[n]).
- Tail current: I(code) = I_floor + I_unit·(c0 + 2·c1 + 4·c2 + 8·c3 + 16·c4) + I_offset. The weights are the designed ones, never the measured bits.
- Output pair: v_o = α·R_L·I(code)·s_o(b), with V_C = output_curvature_v and V_D = R_E·I(code).
- Second pole, at the segment: vout[n+1] = vout[n] + (1 − exp(−2π·f_o·Δt))·(v_o − vout[n]).
- Swing: swing_vppd(code) = v_o(v_p(+0.3 V)) − v_o(v_p(−0.3 V)).
- Optical power: V_drv = vout − V_π/2, so the arm sits at quadrature with no drive, and P = P_in/2·[1 + cos(π·V_drv/V_π)].

The poles are stepped at a fixed Δt = 1 ps (parameter STEP_PS), on multiples of Δt, and each step solves both pairs once. Once both poles sit within 1 nV of their targets, the stepping waits until vin or code changes, so a static stretch such as most of a trim search costs almost nothing. The model keeps its own timescale (1 ps / 100 fs) whatever the bench around it uses. A code bit that is x or z counts as 0.

V_π = 3.0 V and P_in = 1 are assumed values for the segment, not figures of a device. With them the nominal 1.5 Vpp,d gives an extinction ratio near 7.6 dB. A parameter file can set both.

## Parameters

The parameter file has one `name value` pair a line, with comments after `#`. It is read at time 0 from `+model_params=FILE`. Without the plusarg the model keeps its defaults, which are the tt values below. A missing file, an unknown name, a line that does not read as a name and a number, and a value out of range stop the simulation with $fatal. The model bench writes every parameter except vpi_v and p_in into model_params.txt of its run folder.

| name | meaning | block bench | tt | slow_hot | fast_cold |
|---|---|---|---|---|---|
| preamp_full_v | pre-amplifier output at full steering (V) | pre-amplifier | 0.4173 | 0.3923 | 0.4467 |
| preamp_curvature_v | pre-amplifier V_C (V) | pre-amplifier | 0.0658 | 0.0775 | 0.0576 |
| preamp_degeneration_v | pre-amplifier V_D (V) | pre-amplifier | 0.1361 | 0.1295 | 0.1453 |
| preamp_pole_hz | first pole (GHz) | pre-amplifier | 58.5 | 46.0 | 72.9 |
| dac_floor_a | I_floor (mA) | core | 11.861 | 11.862 | 11.868 |
| dac_unit_a | I_unit (µA) | core | 198.7 | 198.7 | 198.8 |
| tail_offset_a | I_offset, mostly the tail bleed (µA) | core | 183 | 210 | 222 |
| output_res_ohm | R_L, back-termination with the sense divider (Ω) | core | 49.78 | 54.99 | 44.91 |
| alpha | α, share of the tail current at the outputs | core | 0.9969 | 0.9888 | 0.9988 |
| output_curvature_v | output pair V_C (V) | core | 0.0560 | 0.0676 | 0.0509 |
| output_degeneration_ohm | R_E (Ω) | core | 12.03 | 13.38 | 10.67 |
| output_pole_hz | second pole (GHz) | core | 31.7 | 27.3 | 34.4 |
| vpi_v | V_π (V) | assumed | 3.0 | 3.0 | 3.0 |
| p_in | P_in | assumed | 1 | 1 | 1 |

The file itself is in SI units (A, Hz). The tt and slow_hot values come from `signoff sim signoff/aquel.toml model --corner tt,slow_hot --out build/eye-long/params` (the first step of `make eye-long`), and the fast_cold values from `signoff sim signoff/aquel.toml model --corner fast_cold`.

## Block benches

The model bench is the command bench `model` in signoff/aquel.toml (benches/model/run.py). It writes its decks into the run folder with the corner's header and the cells from signoff, so driver_core is simulated as extracted from its layout and the other blocks as schematics.

- **Pre-amplifier** (benches/model/preamp.sp). input_term and preamp driven from two 50 Ω halves in antiphase whose common point floats through 1 MΩ, loaded by the extracted core at code 16 and the segment. A DC sweep of ±0.6 V gives the transfer from the pin difference to pp − pn, and Y_p, V_C and V_D are a least-squares fit over ±0.32 V. The largest residual is 1.2 mV at tt. The pole is the −3 dB point of (pp − pn)/(inp − inn). The pre-amplifier's supply current at +300 mV is kept for the core bench.
- **Core** (benches/model/core.sp). The extracted core behind the pre-amplifier's own 68 Ω rppd loads, with that supply current steered between them, loaded by the sense divider in run mode and the segment. The core, the bias source and the divider have supplies and returns of their own.
  - DAC. The tail current is the core's vcc current less the divider's. The DAC mirrors ibias, so its current at a code is ibias times the slope of that current over 190, 200 and 210 µA, which cancels the followers' and the cascode bias's share. I_floor is this at code 0. I_unit is the change of the current from code 0 to code 31 at 200 µA, over 31.
  - Output stage. The steering is swept at codes 0, 16 and 31, and each sweep is fitted like the pre-amplifier (largest residual 0.4 mV at tt). The full outputs against the three DAC currents give α·R_L as the slope and I_offset from the intercept. R_E is the fitted V_D over the tail current, and V_C the mean of the three fits.
  - Output resistance. 100 µA pushed into outp and taken from outn at code 16 and full drive gives R_L, and α is the slope above over R_L.
  - Second pole. The core driven in antiphase as benches/core_ac.sp drives it, at code 16 and balance, with the pole at the −3 dB point of (segp − segn)/(pp − pn).

## Comparison with the transistors

benches/model/path.sp is the whole-path run. It drives the whole aquel subcircuit from its pins as benches/lib/harness.inc instantiates it, at ±300 mV (0.299 V on the pins, as the dac bench drives them), with the sense divider in run mode, over every code. It runs after the parameter file is written and feeds nothing into it. The model's swing comes from the Icarus bench benches/model/swing_tb.sv, which lets the output settle at each code and polarity and checks it against `swing_vppd`. Both columns go to swing.csv in the run folder for the datasheet.

The bench prints `swing_error_pct`, the largest |model − transistor|/transistor over the 32 codes (row model_swing, at most the specification's 3%), and `step_error_lsb`, the largest difference between the model's and the transistors' step from one code to the next in units of the model's mean step (row model_step, at most 0.5 LSB).

All five corners come from the CI run on a clean clone of the tree (`make check`, so `signoff run signoff/aquel.toml`), with the model bench's own parameters at each corner.

| corner | swing_error_pct | at code | step_error_lsb | transistor swing, code 16 | model swing, code 16 |
|---|---|---|---|---|---|
| tt | 0.062 | 0 | 0.0007 | 1.5110 | 1.5102 |
| slow_cold | 0.119 | 31 | 0.0065 | 1.6367 | 1.6357 |
| slow_hot | 0.210 | 30 | 0.0076 | 1.6452 | 1.6431 |
| fast_cold | 0.110 | 0 | 0.0007 | 1.3711 | 1.3699 |
| fast_hot | 0.073 | 12 | 0.0013 | 1.3896 | 1.3886 |

The model sits below the transistors at every code and corner, by 0.017 to 0.21%. The bench takes 21 to 27 CPU-seconds a corner on one thread (the command alone, timed on tt, slow_hot and fast_cold run folders during design), well inside its 3 CPU-minute budget.

The model carries the designed weights, so a DAC bit built with the wrong number of units shows as a step error. In a scratch copy of the tree with one bit-4 unit's emitter resistor left off its switch in the schematic, the bench gave step_error_lsb = 0.90 at the step from code 15 to 16 and swing_error_pct = 0.65 (`signoff sim signoff/aquel.toml model --corner tt --schematic` on that copy). The swing row still passes there, and the step row catches it. The planted fault dac_bit4_unit draws the same slip in the layout (one bit-4 unit drawn as a dummy), and on a copy with its patch applied and the layout drawn again the bench gave step_error_lsb = 1.0014 at tt (`signoff sim signoff/aquel.toml model --corner tt`).

## Long PRBS eyes

    make eye-long

This runs the model bench at tt and slow_hot, then benches/model/eye_long.py on each parameter file. The data is one period of PRBS15 (x^15 + x^14 + 1) and 16 bits more at 25 Gb/s, with 15 ps 0-100% linear edges and ±300 mV at the pins (benches/model/eye_tb.sv). The code is the one that the trim search settles on with the model's own swing (V_od(+) below vref = 0.755 V). The opening is measured by benches/post/eye.py, the same function as the transistor eye bench, as a share of the model's DC swing at that code. The eye bench prints the extinction ratio from the mean optical one and zero levels, sampled at mid-bit delayed by half an edge and the group delay of the two poles. Each corner leaves a picture in doc/ and its figures in build/eye-long/summary.txt.

| corner | code | swing (Vpp,d) | opening | extinction ratio (V_π = 3 V) | picture |
|---|---|---|---|---|---|
| tt | 15 | 1.491 | 1.486 V, 99.7% | 7.53 dB | doc/model_eye_tt.png |
| slow_hot | 9 | 1.499 | 1.485 V, 99.1% | 7.51 dB | doc/model_eye_slow_hot.png |

Both corners ran without a failure (`make eye-long`, 3.5 CPU-minutes in all). At tt the model's swing at code 16 is 1.5102 Vpp,d, so its V_od(+) is 0.1 mV above vref and the emulated search keeps code 15, while the transistors' search settles on 16.

The model's eye is far more open than the transistors'. The eye bench on the transistors gives 89.6% at tt (PRBS7 on the extracted core, `signoff sim signoff/aquel.toml eye --corner tt`), and its first bit after a transition falls 8.6% short of a settled one. The model has no such slow settling, because at ±300 mV the output pair is fully steered and both poles settle within a unit interval. Its eye figures are therefore an upper bound, and the model is not yet fit to predict the eye row.

## What the model leaves out

- The slow settling after a transition seen in the transistor eye. The failure log traces most of it to the sense divider, whose large body (about 46 fF) charges through the 1 kohm segment at each output with a time constant near 50 ps, and the rest to the output pole and the self-heating of the conducting input pair. A third, slow pole for the divider would bring it into the model.
- Self-heating. The fits are DC sweeps, which include it. At 100 MHz the pre-amplifier's gain is 4.5% lower and the core's 2% lower than the DC slopes (the AC and DC results of the same block benches at tt).
- Zeros and peaking. Each stage is one pole at its own −3 dB point, and two such poles give 25.9 GHz at tt and 21.7 GHz at slow_hot, against 27.6 and 23.9 GHz for the product of the two measured block responses (from the AC results of the model bench at those corners). The model's edges are therefore a little slow.
- The input pole. The model's input is the pin voltage, so the 50 Ω source and the pin capacitance are outside it.
- The pre-amplifier's resistor tail. Past full steering its output keeps rising by about 0.13 V per volt of input, while the model's saturates at Y_p. Within ±300 mV the fit holds to 1.2 mV at tt.
- Common mode, supplies, offsets, mismatch and noise. The model is differential and nominal at its corner.
- The trim loop. The sense divider and comparator are only present as the output load, and the code is an input.
- DAC and bias settling. A new code changes the tail current at once, and only the output pole filters the step.
